* acrosync_hv__spff_diff_1 -- differential self-precharging level-converting
* flip-flop (after Mahmoodi/Roy SPFF, Fig. 2) with the balanced modified SR
* latch of the Nikolic sense-amplifier flip-flop.  Q <= D on the rising CLK edge.
* D, DN and CLK swing 0..VDDL and drive NMOS gates only.  DN = !D is a pin,
* driven by the 1.8 V core next to D (no VDDL inside this cell; an internal
* NMOS-only DB would be ratioed and burn static current while D=1).
* Topology (node -> node):
*   CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 --> N5 --> N6
*   GS = NOR(Q, N6), GR = NOR(QN, N6): window (CKD..N6) AND conditional capture
*   SB - D - GS -+                     (D/DN nearest the dynamic nodes)
*   RB - DN - GR -+- F - CKD - VGND     (shared foot, 2 fingers)
*   PR = !SB.Q + !RB.QN (OAI22) --> PD1 --> PD2 --> PRB --> MP1/MP2 precharge SB/RB
*   S = !SB, R = !RB (also drive the weak SB/RB keepers)
*   Q : pull-up PMOS(SB), pull-down NMOS(R), keeper P(QN).P(R) / N(QN).N(SB)
*   QN: pull-up PMOS(RB), pull-down NMOS(S), keeper P(Q).P(S)  / N(Q).N(RB)
* Transistors: 63 logical (paper: 48), 70 X cards (fingers).
.SUBCKT acrosync_hv__spff_diff_1 D DN CLK Q QN VPWR VGND
*.PININFO D:I DN:I CLK:I Q:O QN:O VPWR:B VGND:B
*.LOWSWING D DN CLK
* -- clock inverter without VDDL (as spff_se_1): CLK on one NMOS gate (0.60),
*    weak always-on pull-up 2 x L=4, half-latch keeper gated by CKD (L=2)
XMCKN CKB CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.60 L=0.5
XMCKP1 CKB VGND ckm VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XMCKP2 ckm VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XMCKK CKB CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- CKD = !CKB; its pull-up is gated off by N4 during the slow CKB rise of
*    the CLK-low phase (no crowbar), a weak P(N3) keeps CKD high meanwhile
XMI1N CKD CKB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI1P1 ck1 CKB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMI1P2 CKD N4 ck1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMI1K CKD N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- delay chain CKD->N3->N4->N5->N6 (N5, N6 at L=1 stretch the window)
XMI2N N3 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI2P N3 CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI3N N4 N3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI3P N4 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI4N N5 N4 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XMI4P N5 N4 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
XMI5N N6 N5 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XMI5P N6 N5 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
* -- conditional-capture NORs (Q/QN feedback), 0.85 N / 1.26 P series
XMGSN1 GS Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMGSN2 GS N6 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMGSP1 gsa Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMGSP2 GS N6 gsa VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMGRN1 GR QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMGRN2 GR N6 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMGRP1 gra QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMGRP2 GR N6 gra VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
* -- sampling stacks: D/DN (VDDL gates) 2 x 0.85 nearest SB/RB; shared foot CKD
XMSD1 SB D sa VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMSD2 SB D sa VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMSG sa GS F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMRD1 RB DN ra VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMRD2 RB DN ra VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMRG ra GR F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMCF1 F CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMCF2 F CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
* -- self-precharge: PR = OAI22 = !((SB+QN).(RB+Q)) = !SB.Q + !RB.QN -- high once
*    a discharged node has been latched into Q/QN -- then 3 minimum inverters
XMP1 SB PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMP2 RB PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMNR1 PR SB prn VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMNR2 PR QN prn VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMNR3 prn RB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMNR4 prn Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMPR1 prs SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMPR2 PR QN prs VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMPR3 prr RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMPR4 PR Q prr VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMD1N PD1 PR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMD1P PD1 PR VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMD2N PD2 PD1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMD2P PD2 PD1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMD3N PRB PD2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMD3P PRB PD2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- S = !SB, R = !RB (drive the latch pull-downs: 0.85/1.50) and weak keepers
XMSIN S SB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMSIP S SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMRIN R RB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMRIP R RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMKS SB S VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMKR RB R VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- modified SR latch, Q side: drivers 2 x 1.50 P / 2 x 0.85 N for 30 fF;
*    keepers (0.42) are switched off by R / SB while Q is being driven
XMQP1 Q SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMQP2 Q SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMQN1 Q R VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMQN2 Q R VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMQKP1 qkp QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMQKP2 Q R qkp VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMQKN1 Q QN qkn VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMQKN2 qkn SB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
* -- QN side (mirror)
XMNP1 QN RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMNP2 QN RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMNN1 QN S VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMNN2 QN S VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMNKP1 nkp Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMNKP2 QN S nkp VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMNKN1 QN Q nkn VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMNKN2 nkn RB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
.ENDS
