# acrosync_x8 with D and CLK swapped on the SPFF stage of every sync2_1 lane:
# a damaged sync2_1 generated at run time from cells/sync2_1/layout.tcl by
# exchanging the two net names (gates, wires, pins), so each lane's clock
# front end hangs on the D pin and its sampling stack on CLK.  The macro is
# tiled from the damaged cell by the same procedure.  LVS against the good
# macro CDL must fail; the simulation must show Q mismatches.
cell    sync2_1
swap    {D CLK}
cycles  12
expect  {lvs {FAIL netgen: final '?*'* mismatch *} sim mismatch}
