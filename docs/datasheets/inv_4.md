# acrosync_hv__inv_4

inverter, 4x: Y = !A four fingers NMOS W=0.75 L=0.5 and PMOS W=1.50 L=0.5 (drawn as fingers, listed one per finger)

| | |
|---|---|
| size | 4.80 × 4.07 µm (10 sites), 19.54 µm² |
| transistors | 8 (thick oxide, g5v0d10v5) |
| function | Y = !A |
| pins | A (input, signal), Y (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd inv_4 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 17.69 | 17.14 | 18.22 | 9.00 |
| A→Y rise (ps) | 92 | 110 | 80 | 97 |
| A→Y fall (ps) | 73 | 89 | 61 | 52 |
| A→Y energy per output edge (fJ) | 117.5 | 90.4 | 156.9 | – |
| leakage, average (nW) | 0.067 | 0.042 | 0.144 | 0.004 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 19.54 µm²; hd inv_4 4.60 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/inv_4.png)

