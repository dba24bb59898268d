# The issues' targets beside our measured numbers, met or NOT met (tclsh).
#   tclsh flow/targets.tcl BUILD LIBDIR REPORTS OUT.txt
# Reads the tt and ss Liberty in LIBDIR, the committed bench reports in
# REPORTS (energy_tt.txt, energy_ss.txt, meta.txt), the paper's Table 1 as cut into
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
set sslib [file join $libdir ${lib}__[acro::corner ss name].lib]
foreach f [list $tt $sslib [file join $reports energy_tt.txt] [file join $reports energy_ss.txt] [file join $reports meta.txt]] {
    if {![file exists $f]} { puts stderr "targets: $f is missing (run make views / the energy and meta stages)"; exit 2 }
}
proc lines {f} { set t [read [set ch [open $f]]]; close $ch; return [split $t \n] }
# one target row: what, wanted, ours, verdict, the file ours comes from --
# columns apart by two or more spaces, none empty or holding two spaces
# (flow/unmet.tcl reads the NOT met rows back)
set L {}
proc row {what want ours ok from} {
    global L
    foreach x [list $what $want $ours $from] {
        if {$x eq "" || [string first "  " $x] >= 0} { error "targets: field '$x' is empty or holds two spaces" }
    }
    lappend L [format "  %-46s  %-12s  %-22s  %-7s  %s" $what $want $ours [expr {$ok ? "met" : "NOT met"}] $from]
}
proc head {} { global L; lappend L [format "  %-46s  %-12s  %-22s  %-7s  %s" target wanted ours verdict from] }
set TTLIB views/[file tail $tt]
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
head
row "spff_se_1 CLK pin capacitance (Liberty)" "<= 1.5 fF" [format "%.2f fF" $ckcap] [expr {$ckcap <= 1.5}] $TTLIB
row "spff_se_1 CLK pin capacitance (energy bench)" "<= 1.5 fF" [format "%.2f fF" $encp] [expr {$encp <= 1.5}] reports/energy_tt.txt
row "spff_se_1 minimum D-to-Q, 30 fF" "<= 800 ps" [format "%.0f ps" $endq] [expr {$endq <= 800}] reports/energy_tt.txt
row "spff_se_1 area" "<= 63 um2" [format "%.2f um2" $area] [expr {$area <= 63}] $TTLIB
set area [acro::lib_attr [acro::lib_cell $tt lsbuf_1] area]
row "lsbuf_1 area (single height)" "<= 30 um2" [format "%.2f um2" $area] [expr {$area <= 30}] $TTLIB
foreach {tab edge} {cell_rise rise cell_fall fall} {
    set d [expr {[acro::lib_lookup $tt lsbuf_1 X A $tab $S $load30] * 1e3}]
    row "lsbuf_1 A->X $edge delay, 30 fF" "<= 600 ps" [format "%.0f ps" $d] [expr {$d <= 600}] $TTLIB
}
set ss [file join $build lsbuf_1 res sim_ss.res]
set sl [firstline $ss]
row "lsbuf_1 works at VDDL 1.65 V, ss" "works" "ss sim at [format %.2f [acro::corner ss vddl]] V: [lindex $sl 0]" [string match PASS* $sl] build/lsbuf_1/res/sim_ss.res
# transistor counts beside the paper's (Table 1, cut from the paper's text)
lappend L "" "Transistor counts of our CDL (X cards; logical: parallel fingers on the same nets merged) beside the paper's Table 1"
set paper {}
foreach l [lines [file join $root tests fixtures paper_table1.txt]] {
    if {[regexp {^(CSSA|SLLS|SPFF \(differential\)|SPFF \(single-ended\)) (\d+) } $l -> n c]} { dict set paper $n $c }
}
# X cards, and logical devices (parallel fingers -- same model, gate, L and
# the same pair of source/drain nets -- counted once) of a cell's CDL
proc devcount {cell} {
    set cdl [read [set ch [open [file join $::root cells $cell $cell.cdl]]]]; close $ch
    set n 0; set logical {}
    foreach l [regexp -all -inline -line {^\s*[Xx]\S*\s.*sky130_fd_pr__\S+.*$} $cdl] {
        lassign $l - d g s b model
        regexp {L=(\S+)} $l -> len
        incr n; dict set logical [list $model $g [lsort [list $d $s]] $len] 1
    }
    return [list $n [dict size $logical]]
}
foreach {cell row} {spff_se_1 {SPFF (single-ended)} spff_diff_1 {SPFF (differential)} slls_1 SLLS cssa_1 CSSA} {
    lassign [devcount $cell] n nl
    set p [expr {[dict exists $paper $row] ? [dict get $paper $row] : "?"}]
    lappend L [format "  %-12s ours %3d X cards, %3d logical   paper %3s (%s)" $cell $n $nl $p $row]
}
# ---- issues 5 and 7: the target lines their own reports write, as rows
lappend L "" "Issue 5 (from reports/meta.txt)"
head
set n 0
set on 0
foreach l [lines [file join $reports meta.txt]] {
    if {[regexp {^Targets:} $l]} { set on 1; continue }
    if {$on && [string trim $l] eq ""} break
    if {!$on} continue
    # "WHAT <op> VALUE UNIT (NOTE): OURS: met|NOT met"
    if {![regexp {^\s*(.+?) (<=|>=|<|>) ([-+0-9.e]+ \S+)( \([^)]*\))?: (.+): (met|NOT met)$} $l -> what op val note ours v]} {
        error "targets: unreadable target line in reports/meta.txt: $l"
    }
    row "$what$note" "$op $val" $ours [expr {$v eq "met"}] reports/meta.txt
    incr n
}
if {$n == 0} { error "targets: reports/meta.txt states no target" }
lappend L "" "Issue 7 (from reports/energy_tt.txt)"
head
set et [join [lines [file join $reports energy_tt.txt]] \n]
if {![regexp {\n\s*([0-9.]+) fJ vs ([0-9.]+) fJ / 3 = ([0-9.]+) fJ[^\n]*: (met|NOT met)\n} $et -> a b lim v]} {
    error "targets: reports/energy_tt.txt states no VDDL-side energy target"
}
row "spff_se_1 VDDL-side energy at 0 %, 200 MHz" "<= $lim fJ" "$a fJ" [expr {$v eq "met"}] reports/energy_tt.txt
lappend L "  (the limit: 1/3 of dfxtp_1's clock energy, $b fJ at the VDDL side; see the report for the total)"
source [file join $root flow targets_later.tcl]
set f [open $out w]
puts $f "# Targets of the issues beside our numbers -- written by flow/targets.tcl (make views). Do not edit."
puts $f [join $L \n]
close $f
