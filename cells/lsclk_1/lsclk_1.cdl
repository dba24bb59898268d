* acrosync_hv__lsclk_1 -- clock level shifter: X = A, A swings 0..VDDL and
* drives NMOS gates plus the VDDL-sourced input inverter; X swings 0..VPWR.
* Cross-coupled PMOS loads (W=0.42, weak) against NMOS pull-downs (2 x 0.75)
* so the 1.6 V gate drive wins at ss; output inverter 0.75 / 1.335.
* Transistors: 10.  Drawn in split-gate columns (NMOS W <= 0.75, PMOS W <= 1.335).
.SUBCKT acrosync_hv__lsclk_1 A X VPWR VGND VDDL
*.PININFO A:I X:O VPWR:B VGND:B VDDL:B
*.LOWSWING A
* input inverter on VDDL (its PMOS source is VDDL; bulk on the VPWR nwell)
XMIN AB A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMIP AB A VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.00 L=0.5
* pull-downs: N1 by A, N2 by AB (two fingers each)
XMN1A N1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN1B N1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN2A N2 AB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN2B N2 AB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
* cross-coupled loads
XMP1 N1 N2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMP2 N2 N1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
* output inverter (N1 is !A at full swing)
XMON X N1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMOP X N1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
.ENDS
