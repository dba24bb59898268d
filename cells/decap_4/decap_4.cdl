* acrosync_hv__decap_4 -- decoupling: NMOS gate capacitor, gate on VPWR,
* source and drain on VGND; W=0.85 L=1.00 (long gate for area)
.SUBCKT acrosync_hv__decap_4 VPWR VGND
*.PININFO VPWR:B VGND:B
XMC VGND VPWR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=1.0
.ENDS
