* acrosync_hv__buf_8 -- buffer, 8x: X = A
* stage 1 (A -> n1): two fingers NMOS W=0.75, PMOS W=1.50 (fan-out 4)
* stage 2 (n1 -> X): eight fingers NMOS W=0.75, PMOS W=1.50; all L=0.5
.SUBCKT acrosync_hv__buf_8 A X VPWR VGND
*.PININFO A:I X:O VPWR:B VGND:B
XMA0 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMB0 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMA1 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMB1 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN0 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP0 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN1 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP1 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN2 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP2 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN3 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP3 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN4 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP4 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN5 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP5 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN6 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP6 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMN7 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP7 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
.ENDS
