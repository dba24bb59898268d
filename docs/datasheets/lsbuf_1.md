# acrosync_hv__lsbuf_1

data level shifter 0..VDDL -> 0..VPWR, X = A, for 30 fF.  Cross-coupled PMOS-load shifter; the complement AB of the input comes from a VDDL inverter (so the cell has a VDDL pin: without it the only NMOS-gate-only options are ratioed and burn static current while A=1).  A drives NMOS gates and the VDDL-sourced inverter PMOS only. Topology: A -> AB (VDDL inv); N1 <- N(A), N2 <- N(AB); P1(gate N2) on N1, P2(gate N1) on N2; XB = inverter(N2), X = inverter(XB).  PMOS bulks on VPWR (shared nwell).  Drawn in split-gate columns: NMOS W <= 0.75, PMOS W <= 1.335. Transistors: 10 logical, 15 X cards.

| | |
|---|---|
| size | 9.60 × 4.07 µm (20 sites), 39.07 µm² |
| transistors | 15 (thick oxide, g5v0d10v5) |
| function | X = A |
| pins | A (input, signal), X (output, signal), VPWR (inout, power), VGND (inout, ground), VDDL (inout, power) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd lpflow_lsbuf_lh_isowell_4 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 10.51 | 10.06 | 10.91 | 6.01 |
| A→X rise (ps) | 706 | 937 | 573 | 292 |
| A→X fall (ps) | 843 | 1553 | 619 | 286 |
| A→X energy per output edge (fJ) | 291.5 | 249.7 | 352.1 | – |
| leakage, average (nW) | 0.128 | 0.081 | 0.271 | 0.011 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 39.07 µm²; hd lpflow_lsbuf_lh_isowell_4 36.80 µm² (1.8 V thin oxide).
Quoted for comparison: hvl lsbuflv2hv_1: 86 µm² (double height), 1.50 ns rise / 0.64 ns fall at 30 fF.

![layout](img/lsbuf_1.png)

