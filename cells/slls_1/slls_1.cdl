* acrosync_hv__slls_1 -- slave-latch level-shifting flip-flop (SLLS, paper
* Fig. 1a).  Q <= D on the rising CLK edge.
* Master latch in the VDDL domain (its PMOS sources are VDDL -- the one allowed
* use of D/CLK on PMOS gates), transparent while CLK is low.  Slave on VPWR:
* a latch (SQ/SQB) written through NMOS stacks gated by the master outputs and
* CLK (level shifting by ratio), transparent while CLK is high.
* PMOS bulks are all VPWR (one shared nwell); the VDDL PMOS therefore see
* Vsb = VDDL - VPWR (body effect), accepted and simulated.
* Topology: CLK -> CKN (VDDL inv); D -> clocked inv (CLK low) -> MB -> inv -> M,
* clocked feedback M -> MB (CLK high); SQB <- N(M).N(CLK), SQ <- N(MB).N(CLK);
* SQ/SQB cross-coupled (weak, L=1); Q = inverter(SQB) for 30 fF.
* Drawn in split-gate columns: NMOS W <= 0.75 (>= 0.47), PMOS W <= 1.335;
* wider devices are fingers.
* Transistors: 22 logical (paper: 26), 28 X cards.
.SUBCKT acrosync_hv__slls_1 D CLK Q VPWR VGND VDDL
*.PININFO D:I CLK:I Q:O VPWR:B VGND:B VDDL:B
*.LOWSWING D CLK
* -- VDDL domain: clock inverter and master latch (NMOS 0.50; PMOS 0.84, input
* stack 1.335 and feedback 0.84 so MB rises in time at ss: VDDL PMOS are body-biased)
XMCIN CKN CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMCIP CKN CLK VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMTP1 mt1 D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMTP2 MB CLK mt1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMTN2 MB CKN mt2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMTN1 mt2 D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMMN M MB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMMP M MB VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMFP1 mf1 M VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMFP2 MB CKN mf1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMFN2 MB CLK mf2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
XMFN1 mf2 M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=0.5
* -- slave write stacks (VDDL gates): 2 x 0.75 per device to beat the latch
XMWS1 SQB M ws VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWS2 SQB M ws VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWC1 ws CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWC2 ws CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWR1 SQ MB wr VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWR2 SQ MB wr VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWD1 wr CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMWD2 wr CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
* -- slave latch (VPWR), weak so the VDDL-gated stacks win at 1.6 V ss
XMSP1 SQ SQB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMSN1 SQ SQB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=1
XMSP2 SQB SQ VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMSN2 SQB SQ VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.50 L=1
* -- output inverter for 30 fF (2 x 0.75 / 2 x 1.335)
XMON1 Q SQB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMON2 Q SQB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMOP1 Q SQB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMOP2 Q SQB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
.ENDS
