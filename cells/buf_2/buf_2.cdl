* acrosync_hv__buf_2 -- buffer, 2x: X = A
* stage 1 (A -> n1): NMOS W=0.50, PMOS W=1.00 (small input load; NMOS >= 0.47 keeps the generated HVI whole)
* stage 2 (n1 -> X): two fingers NMOS W=0.75, PMOS W=1.50; all L=0.5
.SUBCKT acrosync_hv__buf_2 A X VPWR VGND
*.PININFO A:I X:O VPWR:B VGND:B
XMN1 n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMP1 n1 A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.00 L=0.5
XMN2 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN3 X n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP2 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMP3 X n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
.ENDS
