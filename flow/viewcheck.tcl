# The views checks of make test (tclsh).  Writes BUILD/views.count.
#   tclsh flow/viewcheck.tcl BUILD V VIEWS SHEETS CELL... -- LIBCHECK.res...
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
set lib [acro::t lib]
set i [lsearch $argv --]
lassign $argv build v views sheets
set cells [lrange $argv 4 [expr {$i-1}]]
set libchecks [lrange $argv [expr {$i+1}] end]
set pass 0; set fail 0
proc ok {name good msg} {
    global pass fail
    if {$good} { incr pass } else { incr fail }
    puts [format "%-34s %s %s" $name [expr {$good ? "PASS" : "FAIL"}] $msg]
}
proc same {a b} {
    if {![file exists $a] || ![file exists $b]} { return 0 }
    set x [read [set ch [open $a rb]]]; close $ch
    set y [read [set ch [open $b rb]]]; close $ch
    return [expr {$x eq $y}]
}
# 1. committed views equal the regenerated ones
foreach f [glob -nocomplain -tails -directory $v *.lib *.lef *.tlef *.v] {
    ok "committed $f" [same [file join $v $f] [file join $views $f]] "(regenerated in $v; run make views after a change)"
}
foreach c $cells {
    ok "datasheet $c.md" [same [file join $v datasheets $c.md] [file join $sheets $c.md]] ""
    set png [file join $sheets img $c.png]
    ok "picture $c.png" [expr {[file exists $png] && [file size $png] < 100000}] "(< 100 KB)"
}
# 2. LEF pins on their layout shapes and tracks, SIZE on the site grid
set r [catch {exec tclsh [file join $root flow views.tcl] lefcheck [file join $views $lib.lef] $build {*}$cells} msg]
ok "lefcheck $lib.lef" [expr {$r == 0}] [lindex [split $msg \n] end]
# 3. one arc per cell and corner re-simulated off the grid
foreach f $libchecks {
    if {[file exists $f]} { set l [gets [set ch [open $f]]]; close $ch } else { set l "MISSING" }
    ok "libcheck [file tail [file dirname [file dirname $f]]] [file rootname [file tail $f]]" [string match PASS* $l] [lrange $l 1 2]
}
# 4. tools read the views: OpenSTA, Yosys abc, Icarus -gspecify
foreach t {sta yosys specify} {
    set r [catch {exec tclsh [file join $root tests views run_$t.tcl] $views $build} msg]
    ok "views $t" [expr {$r == 0}] [lindex [split [string trim $msg] \n] end]
}
set ch [open [file join $build views.count] w]; puts $ch "$pass $fail"; close $ch
puts "views: $pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
