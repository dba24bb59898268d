# acrosync_hv__fill_1

no devices

| | |
|---|---|
| size | 0.48 × 4.07 µm (1 sites), 1.95 µm² |
| transistors | 0 (thick oxide, g5v0d10v5) |
| pins | VPWR (inout, power), VGND (inout, ground) |

## Electrical

Rails and nwell only; keeps rows continuous.

Area beside the kit: ours 1.95 µm²; hd fill_1 0.92 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/fill_1.png)

