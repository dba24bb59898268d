* acrosync_hv__clkbuf_4 -- clock buffer, 4x: X = A, balanced rise/fall
* PMOS/NMOS = 1.70/0.75 (wider P than the logic cells, for equal edges)
* stage 1 (A -> n1): NMOS W=0.75, PMOS W=1.70; stage 2 (n1 -> X): four fingers; all L=0.5
.SUBCKT acrosync_hv__clkbuf_4 A X VPWR VGND
*.PININFO A:I X:O VPWR:B VGND:B
XMA n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMB n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
XMN0 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP0 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
XMN1 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP1 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
XMN2 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP2 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
XMN3 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP3 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.70 L=0.5
.ENDS
