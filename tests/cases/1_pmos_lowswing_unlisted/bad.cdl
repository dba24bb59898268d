* acrosync_hv__spff_se_1 -- single-ended self-precharging level-converting
* flip-flop (after the SPFF of the paper, Fig. 3), Q <= D on the rising CLK edge.
* D and CLK swing 0..VDDL (1.65..3.3 V) and drive NMOS gates only; every PMOS
* is sourced from VPWR and gated by a full-swing internal node.  No VDDL pin.
* Topology (node -> node):
*   CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 --> N5 --> N6
*   implicit pulse window = CKD & !N6 (~0.5 ns at tt), gated by the output
*   through two NOR2 (conditional capture): WS = NOR(N6, QI), WR = NOR(N6, QB)
*   set:   X discharges through X-D-CKD-WS (D nearest X) only while Q=0; with
*          Q already 1 a calm D=1 leaves X charged; X low --PMOS--> QI high
*   reset: QI-DB-CKD-WR only while Q=1; DB = !D from a ratioed NMOS-input
*          inverter whose pull-up is clocked (on only while CKD is low, so it
*          draws current only in the CLK-low phase with D=1)
*   QI --> QB --> Q (30 fF driver);  weak inverter QB --> QI keeps QI
*   self-precharge: PR = NOR2(X, QB) --> 3 inverters --> PRB --> MP1
*   recharges X once the window is shut and the 1 is in the latch; with QB
*   low the sampling path is already off, so precharge draws no crowbar current.
* Transistors: 52 logical (paper: 32), 59 X cards (fingers).
.SUBCKT acrosync_hv__spff_se_1 D CLK Q VPWR VGND
*.PININFO D:I CLK:I Q:O VPWR:B VGND:B
* -- clock inverter without VDDL: CLK on an NMOS gate only; the pull-up is a
*    weak always-on PMOS (L=2) plus a half-latch keeper gated by CKD
XMCKN CKB CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.60 L=0.5
XMCKP CKB VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XMCKK CKB CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- CKD = !CKB (pull-up, two chains, gated off by N4 during the slow CKB
*    rise; CKD is the window's opening edge and a long net), delay chain
XMI1N CKD CKB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMI1P1 ck1 CKB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMI1P2 CKD N4 ck1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMI1P3 ck2 CKB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMI1P4 CKD N4 ck2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMI1K CKD N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
XMI2N N3 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMI2P N3 CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI3N N4 N3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMI3P N4 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMI4N N5 N4 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMI4P N5 N4 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
XMI5N N6 N5 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMI5P N6 N5 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1
* -- window ends: the two NOR2 of the conditional capture (the output feedback
*    reaches the lowest NMOS of each path through a NOR, as in the paper)
*    WS = NOR(N6, QI) = window & Q=0 (set allowed);  WR = NOR(N6, QB) = window & Q=1
XMWSN1 WS N6 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMWSN2 WS QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMWSP1 wsp N6 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMWSP2 WS QI wsp VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMWRN1 WR N6 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMWRN2 WR QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMWRP1 wrp N6 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMWRP2 WR QB wrp VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
* -- sampling stack X-D-CKD-WS, two parallel chains of 0.75
XMXD1 X D xa1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXC1 xa1 CKD xa2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXW1 xa2 WS VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXD2 X D xb1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXC2 xb1 CKD xb2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMXW2 xb2 WS VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
* -- self-precharge PMOS MP1 and the weak X keeper (XN = !X)
XMP1 X PRB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XMXIN XN X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMXIP XN X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5
XMXK X CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
* -- PR = NOR2(X, QB): X discharged and the 1 already in the latch; then 3
*    inverters (two at L=1) of delay to MP1
XMNR1 PR X VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMNR2 PR QB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMPR1 pra X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMPR2 PR QB pra VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.26 L=0.5
XMD1N PD1 PR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMD1P PD1 PR VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMD2N PD2 PD1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=1
XMD2P PD2 PD1 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
XMD3N PRB PD2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XMD3P PRB PD2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
* -- DB = !D: NMOS on D against a clocked pull-up (gate CKD)
XMDBN DB D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMDBP DB CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- output latch: set PMOS gated by X, reset stack DB & CKD & WR
XMS QI X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMRD QI DB rs1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRC rs1 CKD rs2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMRW rs2 WR VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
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
