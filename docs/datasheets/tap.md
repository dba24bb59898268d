# acrosync_hv__tap

no devices; ptap to VGND, ntap (row nwell) to VPWR

| | |
|---|---|
| size | 0.96 × 4.07 µm (2 sites), 3.91 µm² |
| transistors | 0 (thick oxide, g5v0d10v5) |
| pins | VPWR (inout, power), VGND (inout, ground) |

## Electrical

ptap to VGND and ntap (row nwell) to VPWR. Place one at least every 12 µm in each row (LU.2/LU.3: diffusion within 15 µm of a tap).

Area beside the kit: ours 3.91 µm²; hd tapvpwrvgnd_1 0.92 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/tap.png)

