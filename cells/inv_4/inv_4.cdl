* acrosync_hv__inv_4 -- inverter, 4x: Y = !A
* four fingers NMOS W=0.75 L=0.5 and PMOS W=1.50 L=0.5 (drawn as fingers, listed one per finger)
.SUBCKT acrosync_hv__inv_4 A Y VPWR VGND
*.PININFO A:I Y:O VPWR:B VGND:B
XMN0 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN1 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN2 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN3 Y A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP0 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMP1 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMP2 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMP3 Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
.ENDS
