# The issues' targets beside our measured numbers, met or NOT met (tclsh).
#   tclsh flow/targets.tcl BUILD LIBDIR REPORTS OUT.txt
# Reads the tt Liberty in LIBDIR, the committed bench reports in REPORTS
# (energy_tt.txt, meta.txt), the paper's Table 1 as cut into
# tests/fixtures/paper_table1.txt, the CDL of each cell and the post-layout ss
# result in BUILD.  `make views` writes reports/targets.txt; make test
# compares it with the regenerated copy.  Nothing here decides a check: a
# target that is missed is reported, not hidden.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech corners.tcl]
source [file join $root tech charspec.tcl]
source [file join $root flow libread.tcl]
source [file join $root flow result.tcl]
lassign $argv build libdir reports out
set lib [acro::t lib]
set tt [file join $libdir ${lib}__[acro::corner tt name].lib]
foreach f [list $tt [file join $reports energy_tt.txt] [file join $reports meta.txt]] {
    if {![file exists $f]} { puts stderr "targets: $f is missing (run make views / the energy and meta stages)"; exit 2 }
}
proc lines {f} { set t [read [set ch [open $f]]]; close $ch; return [split $t \n] }
set L {}
proc row {what want ours ok} {
    global L
    lappend L [format "  %-44s %-12s %-22s %s" $what $want $ours [expr {$ok ? "met" : "NOT met"}]]
}
# ---- issue 4: spff_se_1 and lsbuf_1 (tt, 30 fF)
set S $::acro::quote_slew
set load30 0.030
set en {}
foreach l [lines [file join $reports energy_tt.txt]] {
    # cell netlist devices CLKpin D-Q ...  (the first table of the energy report)
    if {[regexp {^(\S+)\s+extracted\s+\S+\s+([0-9.]+)\s+([0-9.]+)} $l -> c cp dq]} { dict set en $c [list $cp $dq] }
}
if {![dict exists $en spff_se_1]} { puts stderr "targets: no spff_se_1 row in the energy report"; exit 2 }
lassign [dict get $en spff_se_1] encp endq
set ckcap [expr {[acro::lib_pin_cap $tt spff_se_1 CLK] * 1e3}]
set area [acro::lib_attr [acro::lib_cell $tt spff_se_1] area]
lappend L "Issue 4 (tt_025C_3v30_lv1v80, post-layout; Liberty at input slew $S ns where a delay is read from it)"
lappend L [format "  %-44s %-12s %-22s %s" target wanted ours verdict]
row "spff_se_1 CLK pin capacitance (Liberty)" "<= 1.5 fF" [format "%.2f fF" $ckcap] [expr {$ckcap <= 1.5}]
row "spff_se_1 CLK pin capacitance (energy bench)" "<= 1.5 fF" [format "%.2f fF" $encp] [expr {$encp <= 1.5}]
row "spff_se_1 minimum D-to-Q, 30 fF" "<= 800 ps" [format "%.0f ps" $endq] [expr {$endq <= 800}]
row "spff_se_1 area" "<= 63 um2" [format "%.2f um2" $area] [expr {$area <= 63}]
set area [acro::lib_attr [acro::lib_cell $tt lsbuf_1] area]
row "lsbuf_1 area (single height)" "<= 30 um2" [format "%.2f um2" $area] [expr {$area <= 30}]
foreach {tab edge} {cell_rise rise cell_fall fall} {
    set d [expr {[acro::lib_lookup $tt lsbuf_1 X A $tab $S $load30] * 1e3}]
    row "lsbuf_1 A->X $edge delay, 30 fF" "<= 600 ps" [format "%.0f ps" $d] [expr {$d <= 600}]
}
set ss [file join $build lsbuf_1 res sim_ss.res]
set sl [firstline $ss]
row "lsbuf_1 works at VDDL 1.65 V, ss" "works" "ss sim at [format %.2f [acro::corner ss vddl]] V: [lindex $sl 0]" [string match PASS* $sl]
# transistor counts beside the paper's (Table 1, cut from the paper's text)
lappend L "" "Transistor counts of our CDL (X cards; logical: parallel fingers on the same nets merged) beside the paper's Table 1"
set paper {}
foreach l [lines [file join $root tests fixtures paper_table1.txt]] {
    if {[regexp {^(CSSA|SLLS|SPFF \(differential\)|SPFF \(single-ended\)) (\d+) } $l -> n c]} { dict set paper $n $c }
}
foreach {cell row} {spff_se_1 {SPFF (single-ended)} spff_diff_1 {SPFF (differential)} slls_1 SLLS cssa_1 CSSA} {
    set cdl [read [set ch [open [file join $root cells $cell $cell.cdl]]]]; close $ch
    # X cards, and logical devices (parallel fingers -- same model, gate, L
    # and the same pair of source/drain nets -- counted once)
    set n 0; set logical {}
    foreach l [regexp -all -inline -line {^\s*[Xx]\S*\s.*sky130_fd_pr__\S+.*$} $cdl] {
        lassign $l - d g s b model
        regexp {L=(\S+)} $l -> len
        incr n; dict set logical [list $model $g [lsort [list $d $s]] $len] 1
    }
    set p [expr {[dict exists $paper $row] ? [dict get $paper $row] : "?"}]
    lappend L [format "  %-12s ours %3d X cards, %3d logical   paper %3s (%s)" $cell $n [dict size $logical] $p $row]
}
# ---- issues 5 and 7: the target lines of their own reports, as written there
foreach {iss f head} {5 meta.txt {^Targets:} 7 energy_tt.txt {^Target:}} {
    lappend L "" "Issue $iss (from reports/$f)"
    set on 0
    foreach l [lines [file join $reports $f]] {
        if {[regexp $head $l]} { set on 1 }
        if {$on && [string trim $l] eq ""} { set on 0 }
        if {$on} { lappend L "  [string trim $l]" }
    }
}
set f [open $out w]
puts $f "# Targets of the issues beside our numbers -- written by flow/targets.tcl (make views). Do not edit."
puts $f [join $L \n]
close $f
