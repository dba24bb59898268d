# flow/sim.tcl running ngspice under `timeout 600`: a limit in seconds
# would decide the result.
level 1
check clock
input flow/sim.tcl
map x {{exec ngspice -b} {exec timeout 600 ngspice -b}}
expect {FAIL line *: a time-out decides when a run stops}
