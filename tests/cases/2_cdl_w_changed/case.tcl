# inv_1's CDL NMOS width changed from 0.75 to 0.80 um.
level 2
cell inv_1
map inv_1.cdl {{XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75} {XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.80}}
expect {lvs {FAIL netgen: *property errors (see *}}
