* acrosync_hv__nor2_1 -- Y = !(A | B)
* NMOS parallel W=0.75, PMOS series stack W=1.70 (widest the template allows); L=0.5
.SUBCKT acrosync_hv__nor2_1 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:B VGND:B
XMNA Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMNB Y B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMPA p1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
XMPB Y B p1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
.ENDS
