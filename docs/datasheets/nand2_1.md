# acrosync_hv__nand2_1

Y = !(A & B) NMOS series stack W=0.85 (widest the template allows), PMOS parallel W=1.50; L=0.5

| | |
|---|---|
| size | 2.88 × 4.07 µm (6 sites), 11.72 µm² |
| transistors | 4 (thick oxide, g5v0d10v5) |
| function | Y = !(A&B) |
| pins | A (input, signal), B (input, signal), Y (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd nand2_1 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 4.50 | 4.35 | 4.64 | 2.31 |
| B capacitance (fF) | 4.62 | 4.48 | 4.76 | 2.32 |
| A→Y rise (ps) | 186 | 222 | 161 | 158 |
| A→Y fall (ps) | 185 | 229 | 155 | 126 |
| A→Y energy per output edge (fJ) | 91.3 | 75.0 | 110.3 | – |
| B→Y rise (ps) | 176 | 209 | 152 | 165 |
| B→Y fall (ps) | 188 | 227 | 162 | 127 |
| B→Y energy per output edge (fJ) | 85.6 | 70.3 | 103.5 | – |
| leakage, average (nW) | 0.024 | 0.016 | 0.044 | 0.002 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 11.72 µm²; hd nand2_1 2.76 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/nand2_1.png)

