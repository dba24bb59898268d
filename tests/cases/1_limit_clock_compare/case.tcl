# flow/macro/sim.tcl failing a run that took longer than 600 s of wall
# time: a clock reading compared decides the result.
level 1
check clock
input flow/macro/sim.tcl
map x {{set cpu [expr {([clock milliseconds] - $wall0) / 1000.0}]} {set cpu [expr {([clock milliseconds] - $wall0) / 1000.0}]
if {$cpu > 600} { finish 0 "ngspice took too long" }}}
expect {FAIL line *: 'cpu' (a clock reading) compared}
