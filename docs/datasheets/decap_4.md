# acrosync_hv__decap_4

decoupling: NMOS gate capacitor, gate on VPWR, source and drain on VGND; W=0.85 L=1.00 (long gate for area)

| | |
|---|---|
| size | 2.88 × 4.07 µm (6 sites), 11.72 µm² |
| transistors | 1 (thick oxide, g5v0d10v5) |
| pins | VPWR (inout, power), VGND (inout, ground) |

## Electrical

NMOS gate capacitor between VPWR and VGND; the post-layout AC test requires at least 1 fF (see build/decap_4/res/sim_tt.res).

Area beside the kit: ours 11.72 µm²; hd decap_4 3.68 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/decap_4.png)

