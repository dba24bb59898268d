# Pre-layout (schematic) benches for the level-converting cells

Each cell has a folder with one Tcl driver; it writes the ngspice decks, runs
them as parallel ngspice processes (one per deck, several measurements each)
and prints a PASS/FAIL table (exit 1 on any FAIL):

    tclsh tests/prelayout/spff_se_1/run.tcl     # ~4 min (5 processes)
    tclsh tests/prelayout/spff_diff_1/run.tcl   # ~4 min
    tclsh tests/prelayout/cssa_1/run.tcl        # with an lsclk_1 making CKH
    tclsh tests/prelayout/slls_1/run.tcl
    tclsh tests/prelayout/lsbuf_1/run.tcl
    tclsh tests/prelayout/lsclk_1/run.tcl

`NOSIM=1` re-measures the waveforms already in the folder.  Decks, logs and
waveforms (`*.sp *.log *.txt`) are generated; only `run.tcl` and the shared
`lib.tcl`, `ffbench.tcl`, `lsbench.tcl` are sources.

Conditions: models `sky130.lib.spice` tt / ss, 25 C; VPWR 3.3 / 3.0 V,
VDDL 1.8 / 1.6 V; 100 MHz clock (0..VDDL, 50 ps edges); D (0..VDDL) changes
mid-cycle from a seeded LCG; 30 fF on every output.  Q is sampled 0.3 ns
before the next edge and must be >= 95 % VPWR / <= 5 %.  CLK-to-Q is CLK 50 %
VDDL to Q 50 % VPWR.

spff_se_1 / spff_diff_1 also measure: precharge margin (time the precharge
gate PRB falls below VPWR-0.8 V minus time Q (or QN) reaches 90 %), the
dynamic-node minimum and PRB minimum over 50 calm D=1 and 50 calm D=0 cycles,
Q glitches in those cycles, CLK pin capacitance (charge through a 0 V meter
on a calm rising edge / VDDL), minimum D-to-Q (17 copies with D arriving
0.5 ns before to 0.3 ns after the edge), energy per cycle from VPWR (0 %
activity, random ~50 %), and a VDDL sweep 3.3 ... 1.65 V at tt (one process,
`alter`).  The level shifters: delay both edges, levels, static current,
energy per transition, at VDDL = 1.8 / 1.65 V (tt) and 1.6 / 1.65 V (ss).
