# OpenSTA reads every corner's Liberty and times a path through our cells;
# the report (numbers scrubbed) must equal tests/cases/views/sta_chain.ok.
#   tclsh tests/views/run_sta.tcl VIEWS BUILD
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv views build
set cases [file join $root tests cases views]
set out {}
foreach lib [lsort [glob [file join $views acrosync_hv__*.lib]]] {
    set env(ACRO_LIB) $lib; set env(ACRO_CASES) $cases
    if {[catch {exec sta -no_init -no_splash -exit [file join $cases sta_chain.tcl] 2>@1} log]} { puts "sta failed on $lib: $log"; exit 1 }
    if {[regexp -nocase {error|warning} $log]} { puts "sta complained on [file tail $lib]: $log"; exit 1 }
    if {![regexp {([0-9.]+)\s+data arrival time} $log -> arr] || $arr <= 0} { puts "no path a->y in [file tail $lib]"; exit 1 }
    # scrub numbers and paths: the golden log holds the path's structure
    set k [string first Startpoint $log]
    set s [regsub -all {[-0-9]+\.[0-9]+} [string range $log $k end] #]
    append out "== [file tail $lib]\n$s\n"
    lappend arrs "[file tail $lib]=${arr}ns"
}
set gold [file join $cases sta_chain.ok]
file mkdir [file join $build views]
set f [open [file join $build views sta_chain.log] w]; puts -nonewline $f $out; close $f
if {[info exists env(ACRO_BLESS)]} { set f [open $gold w]; puts -nonewline $f $out; close $f }
set g [read [set ch [open $gold]]]; close $ch
if {$g ne $out} { puts "sta report differs from $gold (see $build/views/sta_chain.log)"; exit 1 }
puts "sta: path a->y timed at every corner ([join $arrs {, }])"
