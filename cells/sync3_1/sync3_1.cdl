* acrosync_hv__sync3_1 -- three-stage level-converting synchroniser: an SPFF first
* stage and two static master-slave thick-oxide stages.  Q is D delayed by three
* rising CLK edges.
* D and CLK swing 0..VDDL (1.65..3.3 V) and drive NMOS gates only (in stage 1);
* no VDDL pin, no second clock pin.
* Stage 1 = the spff_se_1 devices (single-ended self-precharging conditional-
* capture flip-flop, see cells/spff_se_1/spff_se_1.cdl) without its 30 fF
* output inverter: its latch output QB (= !D sampled at the edge) feeds
* stage 2 directly.
* Full-swing clock for the static stages: internal level shifting at no extra
* pin.  The SPFF clock front end already makes CKD (~CLK, 0..VPWR) and
* N3 = !CKD (~!CLK, 0..VPWR); the static stages take that pair.  Their clock
* energy is the extra charge of CKD and N3 (gates of 4 NMOS + 4 PMOS per
* stage: CKD 2.81 um, N3 4.48 um of gate width),
* measured by the pre-layout bench as E(syncN, 0 % activity) - E(spff_se_1,
* 0 % activity).
* Static stage k (k = 2..N), input A (QB for stage 2, SB(k-1) after):
*   TG1  A -> Mk      open while CLK low (NMOS gate N3, PMOS gate CKD)
*   Mk -> MBk         forward inverter 0.75/1.335
*   MBk -> Mk         clocked (C2MOS) inverter, 2 fingers 0.75/1.335, on
*                     while CLK high: the master loop that resolves a
*                     metastable sample (pre-layout tau 49 ps tt, 59 ps ss)
*   TG2  MBk -> Sk    open while CLK high (NMOS gate CKD 0.47, PMOS gate N3 1.335)
*   Sk -> SBk         slave inverter 0.47/0.84; SBk -> Sk weak unclocked
*                     keeper (0.47/0.42, L=2) that TG2 overrides (jam latch:
*                     less clock load, and CKD/N3 never need to cross in a
*                     gate column the other way round).  No input inverter:
*                     the master node sees only TG1, and Sk carries no
*                     output load (the next stage and Q hang on SBk).
*   Polarity: A = !x  ->  Mk = !x, MBk = x, Sk = x, SBk = !x: every stage
*   takes and gives the complement; Q = inverter(SBN) (2 x 0.75/1.335, 30 fF).
.SUBCKT acrosync_hv__sync3_1 D CLK Q VPWR VGND
*.PININFO D:I CLK:I Q:O VPWR:B VGND:B
*.LOWSWING D CLK
* ==== stage 1: the spff_se_1 devices (its output inverter left out: QB feeds stage 2)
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
XMXK X XN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1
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
* -- stage 2: static master-slave on VPWR, clocked by CKD (~CLK) / N3 (~!CLK)
*    TG1 (open while CLK low) A2=QB -> M2
XS2TN QB N3 M2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XS2TP QB CKD M2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
*    master loop (resolves while CLK high): M2 -> MB2, C2MOS MB2 -> M2 on with CKD high
XS2MN1 MB2 M2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS2MP1 MB2 M2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS2FN1 M2 MB2 mfn2_1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS2FC1 mfn2_1 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS2FP1 M2 MB2 mfp2_1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS2FD1 mfp2_1 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS2FN2 M2 MB2 mfn2_2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS2FC2 mfn2_2 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS2FP2 M2 MB2 mfp2_2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS2FD2 mfp2_2 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
*    TG2 (open while CLK high) MB2 -> S2; slave S2 -> SB2, weak unclocked keeper SB2 -> S2 (L=2, TG2 overrides it)
XS2UN MB2 CKD S2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XS2UP MB2 N3 S2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS2SN SB2 S2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XS2SP SB2 S2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XS2KN S2 SB2 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=2
XS2KP S2 SB2 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- stage 3: static master-slave on VPWR, clocked by CKD (~CLK) / N3 (~!CLK)
*    TG1 (open while CLK low) A3=SB2 -> M3
XS3TN SB2 N3 M3 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XS3TP SB2 CKD M3 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
*    master loop (resolves while CLK high): M3 -> MB3, C2MOS MB3 -> M3 on with CKD high
XS3MN1 MB3 M3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS3MP1 MB3 M3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS3FN1 M3 MB3 mfn3_1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS3FC1 mfn3_1 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS3FP1 M3 MB3 mfp3_1 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS3FD1 mfp3_1 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS3FN2 M3 MB3 mfn3_2 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS3FC2 mfn3_2 CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XS3FP2 M3 MB3 mfp3_2 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS3FD2 mfp3_2 N3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
*    TG2 (open while CLK high) MB3 -> S3; slave S3 -> SB3, weak unclocked keeper SB3 -> S3 (L=2, TG2 overrides it)
XS3UN MB3 CKD S3 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XS3UP MB3 N3 S3 VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XS3SN SB3 S3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=0.5
XS3SP SB3 S3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=0.5
XS3KN S3 SB3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.47 L=2
XS3KP S3 SB3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2
* -- output inverter for 30 fF from SB3: 2 x 0.75 NMOS, 2 x 1.335 PMOS
XMON1 Q SB3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMON2 Q SB3 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=0.5
XMOP1 Q SB3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
XMOP2 Q SB3 VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.335 L=0.5
.ENDS
