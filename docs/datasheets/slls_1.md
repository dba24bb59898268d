# acrosync_hv__slls_1

slave-latch level-shifting flip-flop (SLLS, paper Fig. 1a).  Q <= D on the rising CLK edge. Master latch in the VDDL domain (its PMOS sources are VDDL -- the one allowed use of D/CLK on PMOS gates), transparent while CLK is low.  Slave on VPWR: a latch (SQ/SQB) written through NMOS stacks gated by the master outputs and CLK (level shifting by ratio), transparent while CLK is high. PMOS bulks are all VPWR (one shared nwell); the VDDL PMOS therefore see Vsb = VDDL - VPWR (body effect), accepted and simulated. Topology: CLK -> CKN (VDDL inv); D -> clocked inv (CLK low) -> MB -> inv -> M, clocked feedback M -> MB (CLK high); SQB <- N(M).N(CLK), SQ <- N(MB).N(CLK); SQ/SQB cross-coupled (weak, L=1); Q = inverter(SQB) for 30 fF. Drawn in split-gate columns: NMOS W <= 0.75 (>= 0.47), PMOS W <= 1.335; wider devices are fingers. Transistors: 22 logical (paper: 26), 28 X cards.

| | |
|---|---|
| size | 17.28 × 4.07 µm (36 sites), 70.33 µm² |
| transistors | 28 (thick oxide, g5v0d10v5) |
| function | Q = D sampled at the rising CLK edge |
| pins | D (input, signal), CLK (input, signal), Q (output, signal), VPWR (inout, power), VGND (inout, ground), VDDL (inout, power) |

## Timing and energy (CLK and D slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd dfxtp_1 (tt 1.80 V) |
|---|---|---|---|---|
| D capacitance (fF) | 2.91 | 2.68 | 3.08 | 1.68 |
| CLK capacitance (fF) | 16.25 | 15.64 | 16.68 | 1.79 |
| CLK→Q rise (ps) | 830 | 1478 | 605 | 397 |
| CLK→Q fall (ps) | 1689 | 2703 | 1288 | 364 |
| setup, D rise (ps) | 1623 | 3305 | 1069 | 63 |
| setup, D fall (ps) | 2335 | 5678 | 1471 | 132 |
| hold, D rise (ps) | 26 | 55 | -15 | -39 |
| hold, D fall (ps) | -1143 | -2666 | -732 | -74 |
| minimum CLK pulse, high (ps) | 1015 | 1824 | 746 | 359 |
| minimum CLK pulse, low (ps) | 2183 | 5326 | 1442 | 387 |
| CLK energy per cycle, no output change, !D (fJ) | 18.1 | 14.3 | 20.8 | – |
| CLK energy per cycle, no output change, D (fJ) | 18.1 | 14.0 | 20.7 | – |
| CLK→Q energy per capturing edge, internal (fJ) | 340.4 | 291.5 | 432.5 | 19.3 |
| leakage, average (nW) | 5.019 | 5.579 | 5.024 | 0.008 |

Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which
CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current
of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide
1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 70.33 µm²; hd dfxtp_1 14.72 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/slls_1.png)

