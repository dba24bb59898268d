# acrosync_hv__spff_diff_1

differential self-precharging level-converting flip-flop (after Mahmoodi/Roy SPFF, Fig. 2) with a balanced SR latch in the spirit of the Nikolic sense-amplifier flip-flop.  Q <= D on the rising CLK edge. D, DN and CLK swing 0..VDDL and drive NMOS gates only.  DN = !D is a pin, driven by the 1.8 V core next to D (no VDDL inside this cell; an internal NMOS-only DB would be ratioed and burn static current while D=1). Topology (node -> node): CLK --ratioed NMOS-input inverter--> CKB --> CKD --> N3 --> N4 (L=2) PUL = NOR(CKB, N4): implicit pulse window on the rising CLK edge; the weak CKB pull-up is gated by PUL (off during the window, on otherwise) GS = !Q, GR = !QN (high-gain inverters: conditional capture, and a metastable power-up latch Q = QN ~ VPWR/2 still enables both paths) SB - D - GS -+                       (D nearest the dynamic nodes) RB - DN - GR -+- F - PUL - VGND      (shared foot, 2 fingers) PR = !SB.Q + !RB.QN (OAI22) --> PRB (one inverter) --> MP1/MP2 precharge SB/RB S = !SB, R = !RB (also drive the weak SB/RB keepers) Q : pull-up PMOS(SB) x2, pull-down NMOS(R), weak keeper inverter from QN QN: pull-up PMOS(RB) x2, pull-down NMOS(S), weak keeper inverter from Q Transistors: 47 logical (parallel fingers and the 3-device series pull-up counted once; paper: 48), 54 X cards.

| | |
|---|---|
| size | 28.80 × 4.07 µm (60 sites), 117.22 µm² |
| transistors | 54 (thick oxide, g5v0d10v5) |
| pins | D (input, signal), DN (input, signal), CLK (input, clock), Q (output, signal), QN (output, signal), VPWR (inout, power), VGND (inout, ground) |

## Timing and energy (CLK and D slew 0.15 ns, load 12.0 fF)

| | tt_025C_3v30_lv1v80 | ss_025C_3v00_lv1v60 | ff_025C_3v60_lv1v95 | hd dfxtp_1 (tt 1.80 V) |
|---|---|---|---|---|
| D capacitance (fF) | 2.10 | 2.11 | 2.08 | 1.68 |
| DN capacitance (fF) | 2.14 | 2.21 | 2.12 | – |
| CLK capacitance (fF) | 2.02 | 1.95 | 2.09 | 1.79 |
| CLK→Q rise (ps) | 1793 | 2715 | 1387 | 397 |
| CLK→Q fall (ps) | 1956 | 2922 | 1524 | 364 |
| CLK→QN rise (ps) | 1927 | 2920 | 1486 | – |
| CLK→QN fall (ps) | 1805 | 2695 | 1410 | – |
| setup, D rise (ps) | -867 | -1289 | -674 | 63 |
| setup, D fall (ps) | -887 | -1330 | -674 | 132 |
| hold, D rise (ps) | 1641 | 2505 | 1313 | -39 |
| hold, D fall (ps) | 1559 | 2391 | 1239 | -74 |
| setup, DN rise (ps) | -887 | -1330 | -674 | – |
| setup, DN fall (ps) | -867 | -1289 | -674 | – |
| hold, DN rise (ps) | 1559 | 2391 | 1239 | – |
| hold, DN fall (ps) | 1641 | 2505 | 1313 | – |
| minimum CLK pulse, high (ps) | 611 | 903 | 499 | 359 |
| minimum CLK pulse, low (ps) | 1060 | 1375 | 836 | 387 |
| CLK energy per cycle, no output change, !D (fJ) | 940.1 | 607.3 | 1362.6 | – |
| CLK energy per cycle, no output change, D (fJ) | 940.2 | 607.7 | 1362.7 | – |
| leakage, average (nW) | 37550.510 | 23050.651 | 57502.448 | 0.008 |

Setup and hold: the D edge (50 % of its swing) before / after the CLK edge (50 %) at which
CLK→Q is pushed out by 10 %; negative values are allowed. Leakage includes any static current
of the design (ratioed stages) in each CLK / D / Q state. hd figures are the kit's thin-oxide
1.8 V dfxtp_1 from its own Liberty, for scale only (different supply and oxide).
Area beside the kit: ours 117.22 µm²; hd dfxtp_1 14.72 µm² (1.8 V thin oxide).
sky130_fd_sc_hvl (the kit's 3.3 V library) is not installed under PDK_ROOT; no hvl figure is quoted for this cell.

![layout](img/spff_diff_1.png)

