* acrosync_hv__tiel -- constant 0: LO driven by an NMOS (W=0.75, L=0.5) whose
* gate n1 is held high by a PMOS (W=0.75, L=0.5) gated by LO; no gate sees a rail.
.SUBCKT acrosync_hv__tiel LO VPWR VGND
*.PININFO LO:O VPWR:B VGND:B
XMP n1 LO VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.75 L=0.5
XMN LO n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
.ENDS
