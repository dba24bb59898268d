# acrosync_hv__cssa_1

clock-level-shifted sense-amplifier flip-flop (CSSA, paper Fig. 1b, after Montanaro's SAFF).  Q <= D on the rising CLK edge. D, DN, CLK swing 0..VDDL and drive NMOS gates only; CKH (0..VPWR, in phase with CLK) comes from acrosync_hv__lsclk_1 and drives the precharge PMOS. DN = !D is a pin driven by the 1.8 V core (the sense amplifier is differential; the port list of the brief had no DN -- deviation, see report). Topology: SB/RB precharged by P(CKH); cross-coupled inverters SB<->RB whose NMOS sources n1/n2 sit on the input pair N(D)/N(DN), shorted by an always-on NMOS (static SAFF behaviour), common foot N(CLK).  SR latch of two NAND2: Q = NAND(SB, QN), QN = NAND(RB, Q) (unbalanced, as the paper notes). Transistors: 18 logical (paper: 21 incl. its clock level shifter), 21 X cards.

| | |
|---|---|
| size | 12.96 × 4.07 µm (27 sites), 52.75 µm² |
| transistors | 21 (thick oxide, g5v0d10v5) |
| function | Q = D sampled at the rising CLK edge; QN = !D sampled at the rising CLK edge |
| pins | D (input, signal), DN (input, signal), CLK (input, clock), CKH (input, clock), Q (output, signal), QN (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (CLK and D slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd dfxtp_1 (tt 1.80 V) |
|---|---|---|---|---|
| D capacitance (fF) | 3.80 | 3.81 | 3.80 | 1.68 |
| DN capacitance (fF) | 3.61 | 3.62 | 3.63 | – |
| CLK capacitance (fF) | 4.21 | 4.01 | 4.37 | 1.79 |
| CKH capacitance (fF) | 6.19 | 6.08 | 6.28 | – |
| CLK→Q rise (ps) | 737 | 1071 | 582 | 397 |
| CLK→Q fall (ps) | 878 | 1235 | 698 | 364 |
| CLK→QN rise (ps) | 623 | 909 | 488 | – |
| CLK→QN fall (ps) | 992 | 1396 | 791 | – |
| setup, D rise (ps) | -7 | -71 | 8 | 63 |
| setup, D fall (ps) | -68 | -141 | -27 | 132 |
| hold, D rise (ps) | 442 | 507 | 369 | -39 |
| hold, D fall (ps) | 478 | 606 | 381 | -74 |
| setup, DN rise (ps) | -68 | -141 | -27 | – |
| setup, DN fall (ps) | -7 | -71 | 8 | – |
| hold, DN rise (ps) | 478 | 606 | 381 | – |
| hold, DN fall (ps) | 442 | 507 | 369 | – |
| minimum CLK pulse, high (ps) | 679 | 993 | 521 | 359 |
| minimum CLK pulse, low (ps) | 589 | 701 | 499 | 387 |
| CLK energy per cycle, no output change, !D (fJ) | 161.4 | 130.3 | 195.0 | – |
| CLK energy per cycle, no output change, D (fJ) | 189.8 | 152.7 | 230.4 | – |
| CLK→Q energy per capturing edge, internal (fJ) | 56.8 | 44.4 | 71.8 | 19.3 |
| CLK→QN energy per capturing edge, internal (fJ) | 56.8 | 44.4 | 71.8 | – |
| leakage, average (nW) | 8.190 | 7.060 | 7.900 | 0.008 |

Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which
CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current
of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide
1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 52.75 µm²; hd dfxtp_1 14.72 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/cssa_1.png)

