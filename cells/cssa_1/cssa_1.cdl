* acrosync_hv__cssa_1 -- clock-level-shifted sense-amplifier flip-flop (CSSA,
* paper Fig. 1b, after Montanaro's SAFF).  Q <= D on the rising CLK edge.
* D, DN, CLK swing 0..VDDL and drive NMOS gates only; CKH (0..VPWR, in phase
* with CLK) comes from acrosync_hv__lsclk_1 and drives the precharge PMOS.
* DN = !D is a pin driven by the 1.8 V core (the sense amplifier is
* differential; the port list of the brief had no DN -- deviation, see report).
* Topology: SB/RB precharged by P(CKH); cross-coupled inverters SB<->RB whose
* NMOS sources n1/n2 sit on the input pair N(D)/N(DN), shorted by an always-on
* NMOS (static SAFF behaviour), common foot N(CLK).  SR latch of two NAND2:
* Q = NAND(SB, QN), QN = NAND(RB, Q) (unbalanced, as the paper notes).
* Transistors: 18 logical (paper: 21 incl. its clock level shifter), 21 X cards.
.SUBCKT acrosync_hv__cssa_1 D DN CLK CKH Q QN VPWR VGND
*.PININFO D:I DN:I CLK:I CKH:I Q:O QN:O VPWR:B VGND:B
*.LOWSWING D DN CLK
* -- precharge (CKH low = precharge), 0.84 each
XMPS SB CKH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMPR RB CKH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- cross-coupled sense inverters
XMLPS SB RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMLNS SB RB n1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMLPR RB SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMLNR RB SB n2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
* -- input pair (VDDL gates, 2 x 0.85), shorting NMOS (0.47, the kit's NMOS
*    minimum), foot on CLK (2 x 0.85)
XMID1 n1 D F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMID2 n1 D F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMIN1 n2 DN F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMIN2 n2 DN F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMSH n1 VPWR n2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMF1 F CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMF2 F CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
* -- NAND SR latch driving 30 fF: P 1.50, N series 0.85 per input
XMQP1 Q SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMQP2 Q QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMQN1 Q SB qa VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMQN2 qa QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMNP1 QN RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMNP2 QN Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMNN1 QN RB na VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMNN2 na Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
.ENDS
