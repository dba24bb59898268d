# acrosync_hv__nor2_1

Y = !(A | B) NMOS parallel W=0.75, PMOS series stack W=1.70 (widest the template allows); L=0.5

| | |
|---|---|
| size | 2.88 × 4.07 µm (6 sites), 11.72 µm² |
| transistors | 4 (thick oxide, g5v0d10v5) |
| function | Y = !(A|B) |
| pins | A (input, signal), B (input, signal), Y (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd nor2_1 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 4.51 | 4.35 | 4.67 | 2.37 |
| B capacitance (fF) | 4.74 | 4.59 | 4.88 | 2.35 |
| A→Y rise (ps) | 261 | 325 | 216 | 248 |
| A→Y fall (ps) | 169 | 198 | 147 | 107 |
| A→Y energy per output edge (fJ) | 95.8 | 78.6 | 115.4 | – |
| B→Y rise (ps) | 250 | 307 | 213 | 235 |
| B→Y fall (ps) | 153 | 180 | 134 | 101 |
| B→Y energy per output edge (fJ) | 85.5 | 70.2 | 103.4 | – |
| leakage, average (nW) | 0.023 | 0.016 | 0.044 | 0.002 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 11.72 µm²; hd nor2_1 2.76 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/nor2_1.png)

