# acrosync_hv__clkbuf_4

clock buffer, 4x: X = A, balanced rise/fall PMOS/NMOS = 1.70/0.75 (wider P than the logic cells, for equal edges) stage 1 (A -> n1): NMOS W=0.75, PMOS W=1.70; stage 2 (n1 -> X): four fingers; all L=0.5

| | |
|---|---|
| size | 5.28 × 4.07 µm (11 sites), 21.49 µm² |
| transistors | 10 (thick oxide, g5v0d10v5) |
| function | X = A |
| pins | A (input, signal), X (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (input slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd clkbuf_4 (tt 1.80 V) |
|---|---|---|---|---|
| A capacitance (fF) | 4.83 | 4.68 | 4.98 | 2.11 |
| A→X rise (ps) | 258 | 308 | 225 | 175 |
| A→X fall (ps) | 276 | 331 | 239 | 194 |
| A→X energy per output edge (fJ) | 247.8 | 192.4 | 319.1 | – |
| leakage, average (nW) | 0.084 | 0.053 | 0.181 | 0.005 |

Energy = (rise_power + fall_power)/2 + ½·C·VPWR² at the quoted point. hd figures are the kit's
thin-oxide 1.8 V cell from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 21.49 µm²; hd clkbuf_4 5.52 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/clkbuf_4.png)

