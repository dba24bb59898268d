* acrosync_hv__spff_se_1 -- single-ended self-precharging level-converting
* flip-flop (after the SPFF of the paper, Fig. 3), Q <= D on the rising CLK edge.
* D and CLK swing 0..VDDL (1.65..3.3 V) and drive NMOS gates only; every PMOS
* is sourced from VPWR and gated by a full-swing node (P, PN, CKW, X, XN, QI,
* QB, PR, PD1, PD2, PRB or a rail).  No VDDL pin.
* Topology (node -> node):
*   P   = !CLK: one CLK NMOS (0.60) against a weak always-on bleeder (0.42/4)
*         and a half-latch keeper (0.42/0.5 gated by PN, in series with
*         0.42/2).  P is the only node CLK touches.
*   PN  = !P through a slow-rising inverter (PMOS 0.42/1.5): the delayed
*         inverted clock.
*   CKW = NOR2(P, PN) = CLK & delayed !CLK: the implicit pulse window (~0.4 ns
*         at tt), one full-swing node.
*   set:   X - D - CKW - QB (D nearest X; two fingers of 0.75 around one X
*          contact): X discharges only in the window and only while Q = 0
*          (conditional capture: the Q feedback QB on the lowest NMOS; the
*          window NOR is CKW = NOR(P, PN)).  X low --PMOS--> QI high.
*   reset: QI - DB - CKW: with Q already 0 it pulls a node that is already low.
*          DB = !D from an NMOS on D against a pull-up made of a PN-gated PMOS
*          in series with 0.42/3: it conducts only while CLK is low (and until
*          the window closes), so D = 1 costs current only in that phase.
*   QI --> QB --> Q (30 fF driver, 2 fingers);  weak inverter QB --> QI keeps QI.
*   self-precharge: PR = NOR2(X, QB) --> 3 inverters (two at L=1) --> PRB -->
*          MP1 recharges X once the 1 is in the latch; the X keeper is XN = !X
*          and a 0.42/1 PMOS.
* Per calm cycle only P, PN and CKW toggle at VPWR; the ratioed fights are the
* P bleeder while CLK is high and DB's pull-up while CLK is low with D = 1.
* Split-gate layout: NMOS W <= 0.75 (the PN pull-down and the set fingers 0.75).
* Transistors: 44 X cards, 39 logical.
.SUBCKT acrosync_hv__spff_se_1 D CLK Q VPWR VGND
*.PININFO D:I CLK:I Q:O VPWR:B VGND:B
*.LOWSWING D CLK
* -- P = !CLK: the CLK NMOS, the always-on L=4 bleeder, the PN-gated keeper
XMCK P CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.60 L=0.5
XMPB P VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4
XMPK pk PN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMPKL P VGND pk VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- PN = !P, slow rise (PMOS L=1.5)
XMPNN PN P VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMPNP PN P VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1.5
* -- window CKW = NOR2(P, PN)
XMWN1 CKW P VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMWN2 CKW PN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMWP1 wp PN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMWP2 CKW P wp VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- sampling stack X-D-CKW-QB, two fingers of 0.75
XMXD X D xs VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXC xs CKW xw VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXW xw QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXD2 X D xs2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXC2 xs2 CKW xw2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXW2 xw2 QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
* -- self-precharge PMOS MP1 and the weak X keeper (XN = !X)
XMP1 X PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMXIN XN X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMXIP XN X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMXK X XN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- PR = NOR2(X, QB), then 3 inverters (two at L=1) to MP1
XMNR1 PR X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMNR2 PR QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMPR1 pra X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMPR2 PR QB pra VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMD1N PD1 PR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMD1P PD1 PR VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMD2N PD2 PD1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMD2P PD2 PD1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMD3N PRB PD2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMD3P PRB PD2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- DB = !D: NMOS on D against a PN-gated pull-up in series with 0.42/3
XMDBN DB D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMDBP dbp PN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMDBL DB VGND dbp VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=3
* -- output latch: set PMOS gated by X, reset stack QI-DB-CKW
XMS QI X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMRD QI DB rs VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRC rs CKW VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMQIN QB QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMQIP QB QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMKN QI QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMKP QI QB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- output inverter for 30 fF: 2 x 0.75 NMOS, 2 x 1.335 PMOS
XMON1 Q QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMON2 Q QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMOP1 Q QB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMOP2 Q QB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
.ENDS
