# acrosync_hv__buf_8

buffer, 8x: X = A stage 1 (A -> n1): two fingers NMOS W=0.75, PMOS W=1.50 (fan-out 4) stage 2 (n1 -> X): eight fingers NMOS W=0.75, PMOS W=1.50; all L=0.5

| | |
|---|---|
| size | 9.12 × 4.07 µm (19 sites), 37.12 µm² |
| transistors | 20 (thick oxide, g5v0d10v5) |
| function | X = A |
| pins | A (input, signal), X (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd buf_8 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 8.99 | 8.72 | 9.26 | 7.01 |
| A→X rise (ps) | 231 | 273 | 202 | 120 |
| A→X fall (ps) | 259 | 310 | 224 | 166 |
| A→X energy per output edge (fJ) | 405.5 | 307.5 | 535.4 | – |
| leakage, average (nW) | 0.168 | 0.105 | 0.361 | 0.007 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 37.12 µm²; hd buf_8 11.04 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/buf_8.png)

