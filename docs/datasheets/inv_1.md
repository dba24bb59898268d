# acrosync_hv__inv_1

inverter, Y = !A NMOS W=0.75 L=0.5 ; PMOS W=1.50 L=0.5 (PMOS 2x for the thick-oxide mobility ratio)

| | |
|---|---|
| size | 2.40 × 4.07 µm (5 sites), 9.77 µm² |
| transistors | 2 (thick oxide, g5v0d10v5) |
| function | Y = !A |
| pins | A (input, signal), Y (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd inv_1 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 4.37 | 4.23 | 4.50 | 2.30 |
| A→Y rise (ps) | 168 | 200 | 146 | 147 |
| A→Y fall (ps) | 145 | 170 | 127 | 103 |
| A→Y energy per output edge (fJ) | 81.2 | 66.6 | 98.7 | – |
| leakage, average (nW) | 0.017 | 0.011 | 0.036 | 0.005 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 9.77 µm²; hd inv_1 2.76 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/inv_1.png)

