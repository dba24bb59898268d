# The views checks of make test (tclsh).  Writes BUILD/views.count.
#   tclsh flow/viewcheck.tcl BUILD V VIEWS SHEETS CELL... -- LIBCHECK.res...
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root flow result.tcl]
set lib [acro::t lib]
set i [lsearch $argv --]
lassign $argv build v views sheets
set cells [lrange $argv 4 [expr {$i-1}]]
set libchecks [lrange $argv [expr {$i+1}] end]
set pass 0; set fail 0
# percell: per cell, {passed failed} of its own view checks (datasheet,
# picture, libcheck per corner) -> BUILD/CELL/res/views.res for the summary
set percell {}
proc ok {name good msg {cell {}}} {
    global pass fail percell
    if {$good} { incr pass } else { incr fail }
    if {$cell ne {}} {
        if {![dict exists $percell $cell]} { dict set percell $cell {0 0} }
        lassign [dict get $percell $cell] a b
        dict set percell $cell [expr {$good ? [list [incr a] $b] : [list $a [incr b]]}]
    }
    puts [format "%-34s %s %s" $name [expr {$good ? "PASS" : "FAIL"}] $msg]
}
# signal pins a cell's layout wrote (tap, fill, decap have none)
proc acro::pincount {build c} {
    set n 0
    foreach line [split [read [set ch [open [file join $build $c [acro::t lib]__$c.pins]]]][close $ch] \n] {
        if {[lindex $line 0] eq "pin" && [lindex $line 3] in {signal clock}} { incr n }
    }
    return $n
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
ok "committed reports/targets.txt" [same [file join $v targets.txt] [file join $root reports targets.txt]] "(the issues' targets beside our numbers; make views)"
foreach c $cells {
    ok "datasheet $c.md" [same [file join $v datasheets $c.md] [file join $sheets $c.md]] "" $c
    # the committed picture equals the one drawn from this build's GDS (as
    # the macro's picture.res), and stays small
    set png [file join $sheets img $c.png]
    ok "picture $c.png" [expr {[same [file join $v datasheets img $c.png] $png] && [file size $png] < 100000}] "(regenerated in $v/datasheets/img; < 100 KB)" $c
}
# 2. LEF pins on their layout shapes and tracks, SIZE on the site grid
set r [catch {exec tclsh [file join $root flow views.tcl] lefcheck [file join $views $lib.lef] $build {*}$cells} msg]
ok "lefcheck $lib.lef" [expr {$r == 0}] [lindex [split $msg \n] end]
# 2b. the router reaches every signal pin with a via (OpenROAD pin_access)
set pad [file join $build pinaccess]
set tl [file join $pad sky130_kit_acrosync_site.tlef]
set r [catch {
    exec tclsh [file join $root flow block techlef.tcl] [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef] \
        [file join $views $lib.tlef] $tl
    set ::env(ACRO_TECHLEF) $tl; set ::env(ACRO_LEF) [file join $views $lib.lef]
    set ::env(ACRO_OUT) $pad; set ::env(ACRO_CELLS) [lmap c $cells { expr {[acro::pincount $build $c] ? $c : [continue]} }]
    exec openroad -exit -no_init [file join $root flow pinaccess.tcl] > [file join $pad pinaccess.log] 2>@1
} msg]
set l [expr {$r ? "pinaccess FAIL: $msg" : [lindex [split [string trim [read [set ch [open [file join $pad pinaccess.log]]]][close $ch]] \n] end]}]
ok "pinaccess $lib.lef" [string match "pinaccess PASS*" $l] [string range $l [string first : $l] end]
# 3. one arc per cell and corner re-simulated off the grid
foreach f $libchecks {
    set l [firstline $f]
    set c [file tail [file dirname [file dirname $f]]]
    ok "libcheck $c [file rootname [file tail $f]]" [string match PASS* $l] [lrange $l 1 2] $c
}
# 4. tools read the views: OpenSTA, Yosys abc, Icarus -gspecify
foreach t {sta yosys specify} {
    set r [catch {exec tclsh [file join $root tests views run_$t.tcl] $views $build} msg]
    ok "views $t" [expr {$r == 0}] [lindex [split [string trim $msg] \n] end]
}
dict for {c pf} $percell {
    lassign $pf a b
    file mkdir [file join $build $c res]
    set ch [open [file join $build $c res views.res] w]
    puts $ch "[expr {$b ? "FAIL" : "PASS"}] $a/[expr {$a+$b}] (datasheet, picture[expr {$a+$b > 2 ? ", libcheck per corner" : ""}])"
    close $ch
}
set ch [open [file join $build views.count] w]; puts $ch "$pass $fail"; close $ch
puts "views: $pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
