# acrosync_hv__tiel

constant 0: LO driven by an NMOS (W=0.75, L=0.5) whose gate n1 is held high by a PMOS (W=0.75, L=0.5) gated by LO; no gate sees a rail.

| | |
|---|---|
| size | 2.88 × 4.07 µm (6 sites), 11.72 µm² |
| transistors | 2 (thick oxide, g5v0d10v5) |
| function | LO = 0 |
| pins | LO (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Electrical

Holds its output within 20 mV of its rail at 1 µA DC load (tt and ss, post-layout); no gate is tied to a rail.

Area beside the kit: ours 11.72 µm²; hd conb_1 2.76 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/tiel.png)

