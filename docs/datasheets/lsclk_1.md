# acrosync_hv__lsclk_1

clock level shifter: X = A, A swings 0..VDDL and drives NMOS gates plus the VDDL-sourced input inverter; X swings 0..VPWR. Cross-coupled PMOS loads (W=0.42, weak) against NMOS pull-downs (2 x 0.75) so the 1.6 V gate drive wins at ss; output inverter 0.75 / 1.335. Transistors: 10.  Drawn in split-gate columns (NMOS W <= 0.75, PMOS W <= 1.335).

| | |
|---|---|
| size | 5.28 × 4.07 µm (11 sites), 21.49 µm² |
| transistors | 10 (thick oxide, g5v0d10v5) |
| function | X = A |
| pins | A (input, signal), X (output, signal), VPWR (inout, power), VGND (inout, ground), VDDL (inout, power) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | kit: no counterpart |
|---|---|---|---|---|
| A capacitance (fF) | 7.28 | 7.01 | 7.54 | – |
| A→X rise (ps) | 360 | 514 | 291 | – |
| A→X fall (ps) | 1216 | 2379 | 856 | – |
| A→X energy per output edge (fJ) | 210.9 | 191.4 | 248.4 | – |
| leakage, average (nW) | 0.085 | 0.053 | 0.187 | – |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Quoted for comparison: hvl lsbuflv2hv_1: 86 µm² (double height), 1.50 ns rise / 0.64 ns fall.

![layout](img/lsclk_1.png)

