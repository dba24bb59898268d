# Damaged copies of acrosync_x8 (tclsh): each must fail LVS and the
# post-layout simulation.
#   tclsh flow/macro/damage.tcl CASEDIR BUILD OUTDIR
# CASEDIR/case.tcl (tests/cases/macro_*):
#   cell    the lane cell damaged (a copy of cells/<cell>, generated at run time)
#   swap    {A B}: the two nets exchanged wherever layout.tcl names them (gates,
#           wires, pins): the same geometry with the two inputs swapped
#   map     {old new ...}: string map on layout.tcl (must change something)
#   cycles  clock cycles of the (shorter) damaged simulation
#   expect  {lvs GLOB sim mismatch|redundant}: GLOB, on the LVS result line
#           (flow/macro/res.tcl lvs), names netgen's verdict on the damage, so
#           a netgen that did not run is not "caught"; what the simulation
#           must see: Q mismatches against the Verilog model, or redundant
#           discharges of the first stage's X (conditional capture lost)
# The damaged cell is built by flow/build.tcl, the macro tiled from it by
# flow/macro/x8.tcl (other cells from BUILD), extracted, compared by netgen
# with the good macro CDL and simulated at tt by flow/macro/sim.tcl.
# Writes OUTDIR/res/dmg_<case>_lvs.res and dmg_<case>_sim.res: PASS when the
# damage is caught.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
lassign $argv casedir build outdir
set casedir [file normalize $casedir]; set build [file normalize $build]; set outdir [file normalize $outdir]
set name [file tail $casedir]
set lib [acro::t lib]
set c [dict create swap {} map {} cycles 12 expect {}]
set cmd ""
foreach line [split [read [set ch [open [file join $casedir case.tcl]]]] \n] {
    if {$cmd eq "" && [regexp {^\s*(#|$)} $line]} continue
    append cmd $line \n
    if {![info complete $cmd]} continue
    dict set c [lindex $cmd 0] [lindex $cmd 1]; set cmd ""
}
close $ch
set cell [dict get $c cell]
set db [file join $outdir dmg $name]
set rdir [file join $outdir res]
file delete -force $db
file mkdir [file join $db src] [file join $db cell] [file join $db macro] $rdir
proc result {what ok msg} {
    global rdir name
    set f [open [file join $rdir dmg_${name}_$what.res] w]
    puts $f "[expr {$ok ? {PASS} : {FAIL}}] $name: $msg"; close $f
    puts "dmg_${name}_$what [expr {$ok ? {PASS} : {FAIL}}] $msg"
}
proc fail_both {msg} { result lvs 0 $msg; result sim 0 $msg; exit 0 }
# a run that stops before its verdicts must not leave the last run's behind
file delete [file join $rdir dmg_${name}_lvs.res] [file join $rdir dmg_${name}_sim.res]
set want [dict get $c expect]
if {[catch {dict get $want lvs} wlvs] || [catch {dict get $want sim} what] || [llength $want] != 4
    || ![string match "FAIL ?*" $wlvs] || [string match $wlvs "FAIL netgen wrote no report (see x)"]
    || [string match $wlvs "FAIL no extracted netlist x"] || $what ni {mismatch redundant}} {
    fail_both "case $name: expect {$want} is not {lvs {FAIL <netgen's verdict glob>} sim mismatch|redundant}"
}

# 1. the damaged source, from the good one
file copy [file join $root cells $cell] [file join $db src $cell]
set lf [file join $db src $cell layout.tcl]
set lay [read [set ch [open $lf]]]; close $ch
set new $lay
if {[dict get $c swap] ne {}} {
    lassign [dict get $c swap] a b
    set new [regsub -all "\\m$a\\M" $new "\x01"]
    set new [regsub -all "\\m$b\\M" $new $a]
    set new [string map [list "\x01" $b] $new]
}
if {[dict get $c map] ne {}} { set new [string map [dict get $c map] $new] }
if {$new eq $lay} { fail_both "the damage changed nothing in $cell/layout.tcl" }
set ch [open $lf w]; puts -nonewline $ch $new; close $ch

# 2. build the damaged cell, tile and extract the macro
set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
set ::env(ACRO_CELLDIR) [file join $db src $cell]
set ::env(ACRO_OUT) [file join $db cell]
if {[catch {exec {*}$magic [file join $root flow build.tcl] > [file join $db cell build.log] 2>@1}] ||
    ![file exists [file join $db cell ${lib}__$cell.pins]]} {
    fail_both "the damaged $cell did not build (see [file join $db cell build.log])"
}
array set ::env [list ACRO_BUILD $build ACRO_TOP acrosync_x8 ACRO_LANE $cell ACRO_LANEDIR [file join $db cell] \
    ACRO_OUT [file join $db macro] ACRO_DO "lvs sim"]
if {[catch {exec {*}$magic [file join $root flow macro x8.tcl] > [file join $db macro magic.log] 2>@1}]} {
    fail_both "the damaged macro did not tile (see [file join $db macro magic.log])"
}

# 3. LVS against the good netlists: must not match
set cdl [list [file join $root macro acrosync_x8.cdl] [file join $root cells $cell $cell.cdl] [file join $root cells tap tap.cdl]]
exec tclsh [file join $root flow macro res.tcl] lvs [file join $db macro acrosync_x8.lvs.spice] acrosync_x8 [file join $db lvs.res] {*}$cdl
set l [gets [set ch [open [file join $db lvs.res]]]]; close $ch
result lvs [string match $wlvs $l] "LVS of the damaged macro -> [lindex $l 0] (want '$wlvs'): [lrange $l 1 end]"

# 4. the short simulation at tt: the named failure must show
set n [dict get $c cycles]
exec tclsh [file join $root flow macro sim.tcl] tt [file join $db macro acrosync_x8.pex.spice] \
    [file join $root tests cases macro_vectors vectors.txt] [file join $root views acrosync_x8.v] \
    [file join $db sim] [file join $db sim.res] $n
set mf [file join $db sim mismatches.txt]
if {![file exists $mf]} { result sim 0 "simulation gave no result (see [file join $db sim])"; exit 0 }
lassign [read [set ch [open $mf]]] bad nred noprobe; close $ch
set ok [expr {$what eq "mismatch" ? $bad > 0 : $nred > 0}]
result sim $ok "simulation of the damaged macro ($n cycles, tt): $bad Q mismatches, $nred redundant X discharges (must see: $what)"
