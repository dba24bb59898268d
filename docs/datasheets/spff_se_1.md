# acrosync_hv__spff_se_1

single-ended self-precharging level-converting flip-flop (after the SPFF of the paper, Fig. 3), Q <= D on the rising CLK edge. D and CLK swing 0..VDDL (1.65..3.3 V) and drive NMOS gates only; every PMOS is sourced from VPWR and gated by a full-swing internal node.  No VDDL pin. Topology (node -> node): CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 --> N5 --> N6 implicit pulse window = CKD & !N6 (~0.5 ns at tt), gated by the output through two NOR2 (conditional capture): WS = NOR(N6, QI), WR = NOR(N6, QB) set:   X discharges through X-D-CKD-WS (D nearest X) only while Q=0; with Q already 1 a calm D=1 leaves X charged; X low --PMOS--> QI high reset: QI-DB-CKD-WR only while Q=1; DB = !D from a ratioed NMOS-input inverter whose pull-up is clocked (on only while CKD is low, so it draws current only in the CLK-low phase with D=1) QI --> QB --> Q (30 fF driver);  weak inverter QB --> QI keeps QI self-precharge: PR = NOR2(X, QB) --> 3 inverters --> PRB --> MP1 recharges X once the window is shut and the 1 is in the latch; with QB low the sampling path is already off, so precharge draws no crowbar current. Transistors: 52 logical (paper: 32), 59 X cards (fingers).

| | |
|---|---|
| size | 48.48 × 4.07 µm (101 sites), 197.31 µm² |
| transistors | 59 (thick oxide, g5v0d10v5) |
| function | Q = D sampled at the rising CLK edge |
| pins | D (input, signal), CLK (input, clock), Q (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (CLK and D slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd dfxtp_1 (tt 1.80 V) |
|---|---|---|---|---|
| D capacitance (fF) | 5.77 | 5.79 | 5.83 | 1.68 |
| CLK capacitance (fF) | 1.80 | 1.72 | 1.89 | 1.79 |
| CLK→Q rise (ps) | 2202 | 3292 | 1725 | 397 |
| CLK→Q fall (ps) | 1773 | 2514 | 1424 | 364 |
| setup, D rise (ps) | -1010 | -1617 | -744 | 63 |
| setup, D fall (ps) | -240 | -469 | -208 | 132 |
| hold, D rise (ps) | 1699 | 1863 | 1383 | -39 |
| hold, D fall (ps) | 1641 | 2555 | 1271 | -74 |
| minimum CLK pulse, high (ps) | 881 | 1464 | 701 | 359 |
| minimum CLK pulse, low (ps) | 1779 | 2318 | 1375 | 387 |
| CLK energy per cycle, no output change, !D (fJ) | 1183.9 | 766.4 | 1751.0 | – |
| CLK energy per cycle, no output change, D (fJ) | 1305.9 | 842.1 | 1953.9 | – |
| CLK→Q energy per capturing edge, internal (fJ) | 762.4 | 571.6 | 962.3 | 19.3 |
| leakage, average (nW) | 42472.429 | 26006.507 | 65385.503 | 0.008 |

Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which
CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current
of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide
1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 197.31 µm²; hd dfxtp_1 14.72 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/spff_se_1.png)

