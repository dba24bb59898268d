# Icarus with -gspecify: the library file's specify delay takes effect.
#   tclsh tests/views/run_specify.tcl VIEWS BUILD
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv views build
set v [file join $views acrosync_hv.v]
set tb [file join $root tests cases views specify_tb.v]
file mkdir [file join $build views]
set o [file join $build views specify.vvp]
if {[catch {exec iverilog -gspecify -o $o $tb $v 2>@1} e]} { puts "iverilog: $e"; exit 1 }
set log [exec vvp -n $o]
if {![regexp {DELAY ([0-9.]+)} $log -> d]} { puts "no delay printed: $log"; exit 1 }
set txt [read [set ch [open $v]]]; close $ch
regexp {module acrosync_hv__inv_1 .*?\(A -=> Y\) = \(([0-9.]+), ([0-9.]+)\)} $txt -> r f
if {abs($d - $f) > 0.0015} { puts "inv_1 A->Y fall took $d ns, specify says $f ns"; exit 1 }
puts "specify: inv_1 A->Y fall delay $d ns as specified"
