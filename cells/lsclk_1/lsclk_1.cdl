* acrosync_hv__lsclk_1 -- clock level shifter 0..VDDL -> 0..VPWR, X = A, for
* ~10 fF of clock load (CKH of cssa_1).  Cross-coupled PMOS-load shifter; the complement AB of the input
* comes from a VDDL inverter (so the cell has a VDDL pin: without it the only
* NMOS-gate-only options are ratioed and burn static current while A=1).  A
* drives NMOS gates and the VDDL-sourced inverter PMOS only.
* Topology: A -> AB (VDDL inv); N1 <- N(A), N2 <- N(AB); P1(gate N2) on N1,
* P2(gate N1) on N2; XB = inverter(N2), X = inverter(XB).  PMOS bulks on VPWR
* (shared nwell).  Drawn in split-gate columns: NMOS W <= 0.75, PMOS W <= 1.335.
* Transistors: 10 logical, 13 X cards.
.SUBCKT acrosync_hv__lsclk_1 A X VPWR VGND VDDL
*.PININFO A:I X:O VPWR:B VGND:B VDDL:B
*.LOWSWING A
* -- VDDL input inverter (PMOS 2 x 1.335 against the body effect of the VPWR nwell)
XMIN AB A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMIP1 AB A VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMIP2 AB A VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
* -- pull-downs 2 x 0.75 (gates at VDDL) against 0.42 pull-ups
XMN1A N1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN1B N1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN2A N2 AB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMN2B N2 AB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMP1 N1 N2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMP2 N2 N1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
* -- output buffer from N2 (= A): a small inverter keeps N2 light, then the driver
XMBN XB N2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMBP XB N2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMON X XB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMOP X XB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
.ENDS
