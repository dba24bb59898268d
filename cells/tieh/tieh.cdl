* acrosync_hv__tieh -- constant 1: HI driven by a PMOS (W=0.75, L=0.5) whose
* gate n1 is held low by an NMOS (W=0.75, L=0.5) gated by HI; no gate sees a rail.
.SUBCKT acrosync_hv__tieh HI VPWR VGND
*.PININFO HI:O VPWR:B VGND:B
XMP HI n1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN n1 HI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
.ENDS
