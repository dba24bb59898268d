# acrosync_x8 -- 8-lane 1.8 V to 3.3 V synchroniser bank

![layout](img/acrosync_x8.png)

Eight lanes of `acrosync_hv__sync2_1` (two-stage level-converting synchroniser:
an SPFF first stage sampling D and CLK at 0..VDDL on NMOS gates, one static
master-slave stage on VPWR): **Q[i] = D[i] two rising CLK edges later**, Q at 0..VPWR.
Tiled by `acro::macro::tile` (flow/macro/x8.tcl, Magic batch) from the built cells;
its lane parameter selects `sync3_1` (`acrosync_x8_s3`, checked by DRC and LVS).

## Floorplan

| | |
|---|---|
| size | 62.880 x 32.560 um = **2047.4 um^2** |
| rows | 8, each `tap | sync2_1 | tap`, odd rows mirrored (MX), rails shared |
| taps | a tap cell at both ends of every row, plus the lanes' own tap columns; farthest diffusion from a tap <= 9.00 um (LU.2/LU.3: 15 um) |
| CLK | met2 spine 0.26 um wide over the lanes' CLK pins (via1 on each), from the bottom edge |
| D[i], Q[i] | met3 from the left edge (D) / to the right edge (Q), via1+via2 onto the lane's met1 pin |
| VPWR, VGND | met2 straps at both ends, via1 on every rail of their net |
| VDDL | **none**: no cell of the design needs VDDL (sync2_1 has no VDDL pin; each lane level-shifts its clock internally, CKD/N3 at 0..VPWR from its own front end), so the macro has no VDDL pin or strap |

Area against the kit's thick-oxide way of doing it, 8 x (hvl `lsbuflv2hv_1` 86.0 um^2 +
2 x hvl `dfxtp_1` 48.8 um^2) = 1468.8 um^2 (kit areas as quoted in issue 4; the hvl library is
not installed here, so they are numbers only): this macro is 2047.4 um^2, 1.39 x.
Per lane 255.9 um^2 against 183.6 um^2.

## Pins

| pin | direction | layer | swing | capacitance tt / ss / ff (fF) |
|---|---|---|---|---|
| CLK | input | met2 | 0..VDDL | 20.0 / 19.7 / 20.4 |
| D[0..7] | input | met3 | 0..VDDL | 8.0-9.4 / 7.8-9.1 / 8.1-9.4 |
| Q[0..7] | output | met3 | 0..VPWR | - |
| VPWR, VGND | supply | met2 | 3.3 V nominal | - |

D[i] includes its met3 wire (and the coupling to its neighbours' wires, charged alike in the measurement).

## Timing (Liberty: views/acrosync_x8__<corner>.lib)

CLK and D at 0..VDDL with 0.15 ns slew; CLK->Q at 12 fF, worst lane; setup and hold of a rising / falling D, worst lane.

| corner | VPWR / VDDL | CLK->Q rise / fall | Q slew rise / fall | setup rise / fall | hold rise / fall | lanes' CLK->Q spread |
|---|---|---|---|---|---|---|
| tt | 3.30 / 1.80 V | 2.101 / 1.574 ns | 0.377 / 0.283 ns | -2.293 / -0.311 ns | 2.322 / 1.653 ns | 17 ps |
| ss | 3.00 / 1.60 V | 2.838 / 2.144 ns | 0.599 / 0.415 ns | -2.876 / -0.532 ns | 3.079 / 2.498 ns | 51 ps |
| ff | 3.60 / 1.95 V | 1.648 / 1.332 ns | 0.234 / 0.330 ns | -1.850 / -0.252 ns | 1.916 / 1.302 ns | 13 ps |

Criterion for setup and hold: the edge captures the new value over the complement stored before it (seen at Q one edge later). A synchroniser's Q does not move with a late first-stage decision, so no CLK->Q pushout criterion applies, and a rising D's setup and hold bound one capture instant: the end of the SPFF's sampling window, after the CLK edge (negative setup, setup + hold about zero). A falling D is captured through the reset path, whose instant lies between its setup and hold. Data that change at those instants are what the second stage resolves; the Verilog model's $setuphold takes the larger of rise and fall.

## Clock: a low-swing spine straight to the lanes

The lanes' CLK pins drive NMOS gates only (sync2_1 makes its full-swing CKD/N3 inside), so the
macro takes CLK at 0..VDDL and runs it on one met2 spine to the 8 CLK pins, unbuffered. Numbers:

- CLK pin capacitance 20.0 / 19.7 / 20.4 fF (tt / ss / ff, by charge on the extracted macro): a light load for a 1.8 V core clock driver; the energy of the spine and gates is C x VDDL^2 = 65 fJ per cycle at tt.
- spine 31.8 um x 0.26 um of met2: 122 squares, about 15 ohm at the kit's 0.125 ohm/sq, so R x C = 0.31 ps: every lane sees the pin's edge (the extraction is capacitive only; this bounds what it leaves out).
- the lanes' CLK->Q agree within the spread column above (and in the post-layout run below), so the lanes are clocked alike.
- the buffered alternative, our lsclk_1 (VDDL -> VPWR) into clkbuf_4 driving the same pins, would add 0.640 + 0.277 ns of insertion delay at tt (clkbuf_4 output slew 0.095 ns), a VDDL pin with met2/met3 straps, and charge the spine at VPWR: 218 fJ per cycle for the spine alone (C x VPWR^2) before the two cells' own energy.
- so: no buffer and no level shifter on the clock; the macro has no VDDL pin.

## Post-layout simulation (reports/macro_x8.txt, make test compares it)

```
acrosync_x8 post-layout simulation (flow/macro/sim.tcl): extracted macro, C to ground and
coupling (cthresh 0), tests/cases/macro_vectors/vectors.txt, 100 MHz, 30 fF on every Q,
Q sampled 0.2 ns before the next rising edge against the Verilog model (views/acrosync_x8.v).
tt: VPWR 3.30 V, CLK/D 0..1.80 V, 200 cycles compared x 8 lanes, 0 mismatches
tt: worst Q high 3.300 V (100.0 %), worst Q low 0.000 V (0.0 %)
tt: worst CLK-to-Q per lane (ps, 30 fF): 2166 2155 2171 2162 2171 2185 2171 2167
tt: redundant X discharges (conditional capture) 0, lanes without X found 0
ss: VPWR 3.00 V, CLK/D 0..1.60 V, 200 cycles compared x 8 lanes, 0 mismatches
ss: worst Q high 3.000 V (100.0 %), worst Q low 0.000 V (0.0 %)
ss: worst CLK-to-Q per lane (ps, 30 fF): 3048 3031 3050 3050 3050 3045 3047 3043
ss: redundant X discharges (conditional capture) 0, lanes without X found 0
```

## Checks (make stage-macro)

- Magic drc(full): PASS magic drc(full) 0 errors
- KLayout sky130A_mr.drc (feol, beol, offgrid): PASS klayout sky130A_mr.drc (feol beol offgrid) 0 items
- netgen LVS against macro/acrosync_x8.cdl: PASS netgen: circuits match uniquely, no property errors
- latch-up tap distance: PASS latch-up: every diffusion within 15.00 um of a tap (224 diffusion, 96 tap shapes; farthest <= 9.00 um)
- sync3_1 variant: Magic drc(full): PASS magic drc(full) 0 errors
- sync3_1 variant: KLayout: PASS klayout sky130A_mr.drc (feol beol offgrid) 0 items
- sync3_1 variant: LVS: PASS netgen: circuits match uniquely, no property errors

Damaged copies that must fail LVS and the simulation: tests/cases/macro_swap_d_clk (D and CLK swapped on every lane's SPFF stage), tests/cases/macro_feedback_cut (the Q-to-NOR conditional-capture feedback cut).
