# acrosync_hv__buf_2

buffer, 2x: X = A stage 1 (A -> n1): NMOS W=0.50, PMOS W=1.00 (small input load; NMOS >= 0.47 keeps the generated HVI whole) stage 2 (n1 -> X): two fingers NMOS W=0.75, PMOS W=1.50; all L=0.5

| | |
|---|---|
| size | 3.84 × 4.07 µm (8 sites), 15.63 µm² |
| transistors | 6 (thick oxide, g5v0d10v5) |
| function | X = A |
| pins | A (input, signal), X (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd buf_2 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 3.43 | 3.34 | 3.52 | 1.73 |
| A→X rise (ps) | 249 | 303 | 213 | 161 |
| A→X fall (ps) | 276 | 334 | 236 | 186 |
| A→X energy per output edge (fJ) | 151.3 | 121.6 | 187.7 | – |
| leakage, average (nW) | 0.050 | 0.031 | 0.109 | 0.004 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 15.63 µm²; hd buf_2 3.68 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/buf_2.png)

