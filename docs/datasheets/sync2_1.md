# acrosync_hv__sync2_1

two-stage level-converting synchroniser: an SPFF first stage and one static master-slave thick-oxide stage.  Q is D delayed by two rising CLK edges. D and CLK swing 0..VDDL (1.65..3.3 V) and drive NMOS gates only (in stage 1); no VDDL pin, no second clock pin. Stage 1 = the spff_se_1 devices (single-ended self-precharging conditional- capture flip-flop, see cells/spff_se_1/spff_se_1.cdl) without its 30 fF output inverter: its latch output QB (= !D sampled at the edge) feeds stage 2 directly. Full-swing clock for the static stages: internal level shifting at no extra pin.  The SPFF clock front end already makes CKD (~CLK, 0..VPWR) and N3 = !CKD (~!CLK, 0..VPWR); the static stages take that pair.  Their clock energy is the extra charge of CKD and N3 (gates of 4 NMOS + 4 PMOS per stage: CKD 2.81 um, N3 4.48 um of gate width), measured by the pre-layout bench as E(syncN, 0 % activity) - E(spff_se_1, 0 % activity). Static stage k (k = 2..N), input A (QB for stage 2, SB(k-1) after): TG1  A -> Mk      open while CLK low (NMOS gate N3, PMOS gate CKD) Mk -> MBk         forward inverter 0.75/1.335 MBk -> Mk         clocked (C2MOS) inverter, 2 fingers 0.75/1.335, on while CLK high: the master loop that resolves a metastable sample (pre-layout tau 49 ps tt, 59 ps ss) TG2  MBk -> Sk    open while CLK high (NMOS gate CKD 0.47, PMOS gate N3 1.335) Sk -> SBk         slave inverter 0.47/0.84; SBk -> Sk weak unclocked keeper (0.47/0.42, L=2) that TG2 overrides (jam latch: less clock load, and CKD/N3 never need to cross in a gate column the other way round).  No input inverter: the master node sees only TG1, and Sk carries no output load (the next stage and Q hang on SBk). Polarity: A = !x  ->  Mk = !x, MBk = x, Sk = x, SBk = !x: every stage takes and gives the complement; Q = inverter(SBN) (2 x 0.75/1.335, 30 fF).

| | |
|---|---|
| size | 60.96 × 4.07 µm (127 sites), 248.11 µm² |
| transistors | 77 (thick oxide, g5v0d10v5) |
| function | Q = D sampled at the rising CLK edge, 2 edges late (synchroniser) |
| pins | D (input, signal), CLK (input, clock), Q (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (CLK and D slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd dfxtp_1 (tt 1.80 V) |
|---|---|---|---|---|
| D capacitance (fF) | 5.80 | 5.67 | 5.85 | 1.68 |
| CLK capacitance (fF) | 1.79 | 1.71 | 1.88 | 1.79 |
| CLK→Q rise (ps) | 2038 | 2886 | 1611 | 397 |
| CLK→Q fall (ps) | 1521 | 2207 | 1200 | 364 |
| setup, D rise (ps) | -2260 | -2952 | -1834 | 63 |
| setup, D fall (ps) | -312 | -501 | -259 | 132 |
| hold, D rise (ps) | 2277 | 2933 | 1834 | -39 |
| hold, D fall (ps) | 1600 | 2502 | 1251 | -74 |
| minimum CLK pulse, high (ps) | 903 | 1420 | 724 | 359 |
| minimum CLK pulse, low (ps) | 1846 | 2318 | 1330 | 387 |
| CLK energy per cycle, no output change, !D (fJ) | 1358.0 | 905.3 | 1982.7 | – |
| CLK energy per cycle, no output change, D (fJ) | 1526.2 | 1029.1 | 2211.3 | – |
| CLK→Q energy per capturing edge, internal (fJ) | 1041.8 | 789.8 | 1312.2 | 19.3 |
| leakage, average (nW) | 42467.547 | 26001.568 | 65378.737 | 0.008 |

Synchroniser: Q is D delayed by 2 rising CLK edges. CLK→Q is measured at the edge where Q changes
(edge 2, counting the edge that samples D as edge 1); setup and hold on edge 1, judged on Q after edge 2;
the Liberty models it as 2 chained ff groups. Metastability (tau, MTBF) and minimum D-to-Q:
reports/meta.txt. The hd column is the kit's single dfxtp_1 (the kit has no synchroniser).

Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which
CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current
of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide
1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 248.11 µm²; hd dfxtp_1 14.72 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/sync2_1.png)

