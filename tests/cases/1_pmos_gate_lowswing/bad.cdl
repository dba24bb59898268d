* acrosync_hv__spff_se_1 -- single-ended self-precharging level-converting
* flip-flop (after Mahmoodi/Roy SPFF, Fig. 3), Q <= D on the rising CLK edge.
* D and CLK swing 0..VDDL (1.65..3.3 V) and drive NMOS gates only; every PMOS
* is sourced from VPWR and gated by a full-swing internal node.
* Topology (node -> node):
*   CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 --> N5 --> N6 --> CLKBD
*   sampling stack X-D-CKD-CLKBD (window CKD & CLKBD, D nearest X): D=1 discharges X
*   X low --PMOS--> QI high (set);  X high & window N4 & CLKBD --NMOS stack--> QI low (reset)
*   QI --> QB --> Q (30 fF driver);  weak inverter QB --> QI keeps QI
*   self-precharge: PR = NOR3(X, CLKBD, QB) --> PRB --> MP1 recharges X once
*   the window is shut and the 1 is in the latch;  XN = !X drives the X keeper.
* Transistors: 43 logical (paper: 32), 46 X cards (fingers).
.SUBCKT acrosync_hv__spff_se_1 D CLK Q VPWR VGND
*.PININFO D:I CLK:I Q:O VPWR:B VGND:B
*.LOWSWING D CLK
* -- clock inverter without VDDL: CLK on an NMOS gate only (W=0.60 for a fast
*    CKB fall at VDDL=1.6 V ss, and ~1 fF of pin load); the pull-up is a weak
*    always-on PMOS (2 x L=4 in series, ~3 uA) plus a half-latch keeper gated
*    by CKD (L=2, weak enough for the CLK NMOS to win at 1.6 V).
XMCKN CKB CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.60 L=0.5
XMCKP1 CKB VGND ckm VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XMCKP2 ckm VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XMCKK CKB CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- delay chain CKB->CKD->N3->N4->N5->N6->CLKBD (odd nodes are inverted
*    clock).  Sampling window = CKD & CLKBD (stages 2..7), reset window
*    N4 & CLKBD (stages 4..7).  N5/N6 use L=1 to stretch the window.
XMI1N CKD CKB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI1P1 ck1 CKB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMI1P2 CKD N4 ck1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMI1K CKD N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XMI2N N3 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI2P N3 CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI3N N4 N3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI3P N4 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI4N N5 N4 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XMI4P N5 N4 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
XMI5N N6 N5 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XMI5P N6 N5 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
XMI6N CLKBD N6 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMI6P CLKBD N6 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- sampling stack: D (latest signal, low swing) nearest X, 2 fingers of 0.85
*    because its gate sees only VDDL; CKD and CLKBD are full swing.
XMXD1 X D xs1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMXD2 X D xs1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMXC1 xs1 CKD xs2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMXC2 xs1 CKD xs2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMXW1 xs2 CLKBD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMXW2 xs2 CLKBD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
* -- self-precharge PMOS MP1 and the weak X keeper (XN = !X)
XMP1 X PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMXIN XN X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMXIP XN X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMXK X CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- PR = NOR3(X, CLKBD, QB): minimum size (slow on purpose), then one inverter
XMNR1 PR X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMNR2 PR CLKBD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMNR3 PR QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMPR1 pra X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMPR2 prb2 CLKBD pra VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMPR3 PR QB prb2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMD1N PD1 PR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMD1P PD1 PR VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMD2N PD2 PD1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMD2P PD2 PD1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMD3N PRB PD2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMD3P PRB PD2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- output latch: set PMOS gated by X, reset stack X & N4 & CLKBD (starts two
*    stages after the sampling window so a discharging X has already shut it)
XMS QI X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMRX QI X rs1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMRC rs1 CKD rs2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMRW rs2 CLKBD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5
XMQIN QB QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMQIP QB QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMKN QI QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1
XMKP QI QB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- output inverter for 30 fF: 2 x 0.85 NMOS, 2 x 1.50 PMOS
XMON1 Q QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMON2 Q QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMOP1 Q QB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMOP2 Q QB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
.ENDS
