* acrosync_hv__spff_diff_1 -- differential self-precharging level-converting
* flip-flop (after Mahmoodi/Roy SPFF, Fig. 2) with a balanced SR latch in the
* spirit of the Nikolic sense-amplifier flip-flop.  Q <= D on the rising CLK edge.
* D, DN and CLK swing 0..VDDL and drive NMOS gates only.  DN = !D is a pin,
* driven by the 1.8 V core next to D (no VDDL inside this cell; an internal
* NMOS-only DB would be ratioed and burn static current while D=1).
* Topology (node -> node):
*   CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 (L=3: a window wide enough at VDDL = 1.65 V after extraction)
*   PUL = NOR(CKB, N4): implicit pulse window on the rising CLK edge; the weak
*   CKB pull-up is gated by PUL (off during the window, on otherwise)
*   GS = !Q, GR = !QN (high-gain inverters: conditional capture, and a
*   metastable power-up latch Q = QN ~ VPWR/2 still enables both paths)
*   SB - D - GS -+                       (D nearest the dynamic nodes)
*   RB - DN - GR -+- F - PUL - VGND      (shared foot, 2 fingers)
*   PR = !SB.Q + !RB.QN (OAI22) --> PRB (one inverter) --> MP1/MP2 precharge SB/RB
*   S = !SB, R = !RB (also drive the weak SB/RB keepers)
*   Q : pull-up PMOS(SB) x2, pull-down NMOS(R), weak keeper inverter from QN
*   QN: pull-up PMOS(RB) x2, pull-down NMOS(S), weak keeper inverter from Q
* Transistors: 47 logical (parallel fingers and the 3-device series pull-up
* counted once; paper: 48), 54 X cards.
.SUBCKT acrosync_hv__spff_diff_1 D DN CLK Q QN VPWR VGND
*.PININFO D:I DN:I CLK:I Q:O QN:O VPWR:B VGND:B
*.LOWSWING D DN CLK
* -- clock inverter without VDDL: CLK on one NMOS gate (0.65); weak pull-up of
*    three 0.42/0.5 PMOS in series gated by PUL (off while the window is open)
XMCKN CKB CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.65 L=0.5
XMCKP1 CKB PUL ck1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMCKP2 ck1 PUL ck2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMCKP3 ck2 PUL VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
* -- CKD = !CKB, delay N3 = !CKD, N4 = !N3
XMI1N CKD CKB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMI1P CKD CKB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMI2N N3 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMI2P N3 CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI3N N4 N3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=3
XMI3P N4 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=3
* -- PUL = NOR(CKB, N4): high from the CLK rise until N4 rises
XMPUN1 PUL CKB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMPUN2 PUL N4 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMPUP1 pua N4 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMPUP2 PUL CKB pua VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
* -- GS = !Q, GR = !QN: NMOS L=1 against a 1.335 PMOS puts the trip point high
XMGSN GS Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMGSP GS Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMGRN GR QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMGRP GR QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
* -- sampling stacks: D/DN (VDDL gates) 2 x 0.75 nearest SB/RB, then the
*    output feedback GS/GR, shared foot PUL (2 x 0.75)
XMSD1 SB D sa VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMSD2 SB D sa VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMSG sa GS F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRD1 RB DN ra VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRD2 RB DN ra VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRG ra GR F VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMCF1 F PUL VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMCF2 F PUL VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
* -- self-precharge: PR = OAI22 = !((SB+QN).(RB+Q)) = !SB.Q + !RB.QN -- high once
*    a discharged node has been latched into Q/QN -- then one inverter (PMOS
*    1.335 against NMOS 0.47: PRB falls late) to the precharge PMOS
XMP1 SB PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMP2 RB PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMNR1 PR SB prn VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMNR2 PR QN prn VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMNR3 prn RB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMNR4 prn Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMPR1 prs SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMPR2 PR QN prs VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMPR3 prr RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMPR4 PR Q prr VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMD3N PRB PR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMD3P PRB PR VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
* -- S = !SB, R = !RB (drive the latch pull-downs) and weak SB/RB keepers
XMSIN S SB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMSIP S SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMRIN R RB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRIP R RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMKS SB S VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMKR RB R VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- SR latch, Q side: drivers 2 x 1.335 P / 0.75 N for 30 fF; weak keeper
*    inverter QN -> Q (0.47 N / 0.42 P)
XMQP1 Q SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMQP2 Q SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMQN Q R VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMQKP Q QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMQKN Q QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
* -- QN side (mirror)
XMNP1 QN RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMNP2 QN RB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMNN QN S VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMNKP QN Q VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMNKN QN Q VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
.ENDS
