# acrosync_hv__spff_diff_1

differential self-precharging level-converting flip-flop (after Mahmoodi/Roy SPFF, Fig. 2) with a balanced SR latch in the spirit of the Nikolic sense-amplifier flip-flop.  Q <= D on the rising CLK edge. D, DN and CLK swing 0..VDDL and drive NMOS gates only.  DN = !D is a pin, driven by the 1.8 V core next to D (no VDDL inside this cell; an internal NMOS-only DB would be ratioed and burn static current while D=1). Topology (node -> node): CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 (L=3: a window wide enough at VDDL = 1.65 V after extraction) PUL = NOR(CKB, N4): implicit pulse window on the rising CLK edge; the weak CKB pull-up is gated by PUL (off during the window, on otherwise) GS = !Q, GR = !QN (high-gain inverters: conditional capture, and a metastable power-up latch Q = QN ~ VPWR/2 still enables both paths) SB - D - GS -+                       (D nearest the dynamic nodes) RB - DN - GR -+- F - PUL - VGND      (shared foot, 2 fingers) PR = !SB.Q + !RB.QN (OAI22) --> PRB (one inverter) --> MP1/MP2 precharge SB/RB S = !SB, R = !RB (also drive the weak SB/RB keepers) Q : pull-up PMOS(SB) x2, pull-down NMOS(R), weak keeper inverter from QN QN: pull-up PMOS(RB) x2, pull-down NMOS(S), weak keeper inverter from Q Transistors: 47 logical (parallel fingers and the 3-device series pull-up counted once; paper: 48), 54 X cards.

| | |
|---|---|
| size | 33.12 × 4.07 µm (69 sites), 134.80 µm² |
| transistors | 54 (thick oxide, g5v0d10v5) |
| function | Q = D sampled at the rising CLK edge; QN = !D sampled at the rising CLK edge |
| pins | D (input, signal), DN (input, signal), CLK (input, clock), Q (output, signal), QN (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (CLK and D slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd dfxtp_1 (tt 1.80 V) |
|---|---|---|---|---|
| D capacitance (fF) | 2.09 | 2.11 | 2.08 | 1.68 |
| DN capacitance (fF) | 2.60 | 2.67 | 2.57 | – |
| CLK capacitance (fF) | 1.87 | 1.80 | 1.94 | 1.79 |
| CLK→Q rise (ps) | 1820 | 2757 | 1407 | 397 |
| CLK→Q fall (ps) | 1976 | 2956 | 1538 | 364 |
| CLK→QN rise (ps) | 1947 | 2954 | 1502 | – |
| CLK→QN fall (ps) | 1832 | 2737 | 1430 | – |
| setup, D rise (ps) | -908 | -1363 | -711 | 63 |
| setup, D fall (ps) | -912 | -1371 | -703 | 132 |
| hold, D rise (ps) | 1682 | 2543 | 1313 | -39 |
| hold, D fall (ps) | 1600 | 2402 | 1263 | -74 |
| setup, DN rise (ps) | -912 | -1371 | -703 | – |
| setup, DN fall (ps) | -908 | -1363 | -711 | – |
| hold, DN rise (ps) | 1600 | 2402 | 1263 | – |
| hold, DN fall (ps) | 1682 | 2543 | 1313 | – |
| minimum CLK pulse, high (ps) | 634 | 926 | 499 | 359 |
| minimum CLK pulse, low (ps) | 1083 | 1420 | 881 | 387 |
| CLK energy per cycle, no output change, !D (fJ) | 950.5 | 612.5 | 1380.0 | – |
| CLK energy per cycle, no output change, D (fJ) | 950.4 | 613.1 | 1379.9 | – |
| CLK→Q energy per capturing edge, internal (fJ) | 523.1 | 419.7 | 652.4 | 19.3 |
| CLK→QN energy per capturing edge, internal (fJ) | 523.1 | 419.7 | 652.4 | – |
| leakage, average (nW) | 37577.747 | 23057.331 | 57527.663 | 0.008 |

Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which
CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current
of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide
1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 134.80 µm²; hd dfxtp_1 14.72 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/spff_diff_1.png)

