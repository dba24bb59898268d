# Yosys maps a small design onto our tt Liberty only (abc -liberty).
#   tclsh tests/views/run_yosys.tcl VIEWS BUILD
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv views build
set lib [lindex [glob [file join $views acrosync_hv__tt_*.lib]] 0]
set d [file join $root tests cases views map_design.v]
set env(TMPDIR) /tmp
set scr "read_verilog $d; synth -top map_design; hilomap -hicell acrosync_hv__tieh HI -locell acrosync_hv__tiel LO; dfflibmap -liberty $lib; abc -liberty $lib; opt_clean; stat -liberty $lib"
if {[catch {exec yosys -q -p $scr -p "tee -o [file join $build views yosys_stat.txt] stat" 2>@1} log]} { puts "yosys failed: $log"; exit 1 }
file mkdir [file join $build views]
set st [read [set ch [open [file join $build views yosys_stat.txt]]]]; close $ch
set used [regexp -all -inline {acrosync_hv__\w+} $st]
set other [regexp -all -inline {\$_\w+_|\$\w+} $st]
if {$used eq {} || $other ne {}} { puts "yosys mapping incomplete: ours [lsort -unique $used], other [lsort -unique $other]"; exit 1 }
puts "yosys: map_design mapped onto [llength [lsort -unique $used]] of our cells ([join [lsort -unique $used] { }])"
