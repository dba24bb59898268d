# Damaged synchroniser for the metastability assertion (tclsh).
#   tclsh bench/meta/damage.tcl CASEDIR OUTDIR RES
# CASEDIR/case.tcl: unit / corner / cut {{GATE NODE} ...} / expect FAIL.
# A copy of the unit's extracted netlist loses every device whose gate is
# net GATE and whose source or drain is net NODE (CDL names, found by
# netmap.tcl); the bench runs on the copy and the assertion must FAIL there.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here netmap.tcl]
source [file join $here assert.tcl]
lassign $argv cdir out res
set c [dict create]
set ch [open [file join $cdir case.tcl]]
foreach line [split [read $ch] \n] { if {![regexp {^\s*(#|$)} $line]} { dict set c [lindex $line 0] [lindex $line 1] } }
close $ch
set u [dict get $c unit]; set k [dict get $c corner]
set build [expr {[info exists env(ACRO_BUILD)] ? $env(ACRO_BUILD) : [file join $root build]}]
set net [file join $build $u chk tt_${u}_flat.pex.spice]
set cdl [file join $root cells $u $u.cdl]
proc result {ok msg} {
    global res
    file mkdir [file dirname $res]
    set ch [open $res w]; puts $ch "[expr {$ok ? "PASS" : "FAIL"}] $msg"; close $ch
    puts "[file rootname [file tail $res]] [expr {$ok ? "PASS" : "FAIL"}] $msg"
    exit 0
}
if {![file exists $net]} { result 0 "case [file tail $cdir]: no $net" }
set want {}
foreach p [dict get $c cut] { lappend want {*}$p }
set map [netmap::find $cdl acrosync_hv__$u $net tt_${u}_flat [lsort -unique $want]]
set ch [open $net]; set lines [split [read $ch] \n]; close $ch
set keep {}; set cut 0
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    set drop 0
    if {[string match -nocase x* $l] && [string match *fet* $l]} {
        lassign [lrange $w 1 3] d g s
        foreach p [dict get $c cut] {
            lassign [lmap x $p {dict get $map [string tolower $x]}] gn nn
            if {$g eq $gn && ($d eq $nn || $s eq $nn)} { set drop 1 }
        }
    }
    if {$drop} { incr cut } else { lappend keep $l }
}
if {$cut == 0} { result 0 "case [file tail $cdir]: the cut removed no device" }
set dn [file join $out damaged_$u.pex.spice]
file mkdir $out
set ch [open $dn w]; puts $ch [join $keep \n]; close $ch
set env(META_MAPNET) $net
if {[catch {exec tclsh [file join $here meta.tcl] $out $u $k $dn $cdl > [file join $out ${u}_$k.log] 2>@1} e]} {
    result 0 "case [file tail $cdir]: the bench failed on the damaged copy: [lindex [split $e \n] 0]"
}
set ch [open [file join $out ${u}_$k.dat]]; set r [read $ch]; close $ch
lassign [meta_assert $r] ok msgs
set got [expr {$ok ? "PASS" : "FAIL"}]
# caught only when the band is what fails (not a bench that could not run)
set caught [expr {$got eq [dict get $c expect] && [string match "*BAND*" $msgs]}]
result $caught "case [file tail $cdir]: $u with $cut device(s) cut ([join [dict get $c cut] {, }]): assertion $got -- [join $msgs {; }] ([expr {$caught ? "caught" : "MISSED"}])"
