* acrosync_hv__inv_1 -- inverter, Y = !A
* NMOS W=0.75 L=0.5 ; PMOS W=1.50 L=0.5 (PMOS 2x for the thick-oxide mobility ratio)
.SUBCKT acrosync_hv__inv_1 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
XMN Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
.ENDS
