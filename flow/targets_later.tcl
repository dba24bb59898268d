# The targets of the open issues (14 on), sourced by flow/targets.tcl after
# the issue 4/5/7 sections: each beside our number where the cell or report
# exists today, else "not built" / "not measured" (NOT met either way, so it
# stands in reports/unmet.txt).  Where an issue restates an older row (issue 16's
# sync2_1 MTBF and tt tau = issue 5's; issue 20's lsbuf_1 rows = issue 4's)
# the older row stands for both.

# a cell of the tt Liberty, or "" when it is not built
proc libcell {lib cell} { expr {[catch {acro::lib_cell $lib $cell} c] ? "" : $c} }
proc area {cell} { acro::lib_attr [acro::lib_cell $::tt $cell] area }
# one "<= LIMIT UNIT" row on a number that may not exist: OURS is "" when
# the object is not built or not measured (WHY says which)
proc lerow {what lim unit ours fmt from {why "not built"}} {
    if {$ours eq ""} { row $what "<= $lim $unit" $why 0 $from; return }
    row $what "<= $lim $unit" "[format $fmt $ours] $unit" [expr {$ours <= $lim}] $from
}
proc gerow {what lim unit ours fmt from {why "not built"}} {
    if {$ours eq ""} { row $what ">= $lim $unit" $why 0 $from; return }
    row $what ">= $lim $unit" "[format $fmt $ours] $unit" [expr {$ours >= $lim}] $from
}
# a table of an energy report: cell -> the numbers of its row
proc entable {file title} {
    set on 0; set t {}
    foreach l [lines $file] {
        if {[string match "$title*" $l]} { set on 1; continue }
        if {$on && [string trim $l] eq ""} break
        if {$on && [regexp {^(\S+)\s+(-?[0-9.]+\s.*)$} $l -> c v]} { dict set t $c $v }
    }
    if {$t eq {}} { error "targets: no table '$title' in $file" }
    return $t
}
# the D-Q column of an energy report's first table ("" where it failed)
proc endq {file cell} {
    foreach l [lines $file] {
        if {[regexp "^$cell\\s+extracted\\s+\\S+\\s+\\S+\\s+(\\S+)" $l -> dq]} { return [expr {[string is double -strict $dq] ? $dq : ""}] }
    }
    return ""
}
proc totals {file cell} {
    set t [entable $file "Total energy per cycle"]
    # columns 0%:D=0 0%:D=1 0% 25% 50% 75% 100%
    lassign [dict get $t $cell] - - e0 - e50 - e100
    return [list $e0 $e50 $e100]
}
set ETT reports/energy_tt.txt
set ESS reports/energy_ss.txt
set SSLIB views/[file tail $sslib]

# ---- issue 14: spff_se_1 on a VDDL clock front end (tt, 200 MHz, 30 fF, load excluded)
lappend L "" "Issue 14 (spff_se_1 on a VDDL clock front end; tt, 200 MHz, 30 fF, load excluded, extracted)"
head
lassign [totals [file join $root $ETT] spff_se_1] e0 e50 e100
lerow "spff_se_1 total energy per cycle at 0 %" 230 fJ $e0 %.0f $ETT
lerow "spff_se_1 total energy per cycle at 50 %" 350 fJ $e50 %.0f $ETT
lerow "spff_se_1 total energy per cycle at 100 %" 550 fJ $e100 %.0f $ETT
lerow "spff_se_1 minimum D-to-Q at tt" 1050 ps [endq [file join $root $ETT] spff_se_1] %.0f $ETT "- (capture errors)"
lerow "spff_se_1 minimum D-to-Q at ss (VDDL 1.60 V)" 2000 ps [endq [file join $root $ESS] spff_se_1] %.0f $ESS "- (capture errors)"
foreach {tab edge} {rise_constraint rise fall_constraint fall} {
    set h [expr {[acro::lib_lookup $sslib spff_se_1 D CLK $tab $S $S hold_rising] * 1e3}]
    lerow "spff_se_1 hold time at ss, D $edge" 500 ps $h %.0f $SSLIB
}
lerow "spff_se_1 area" 110 um2 [area spff_se_1] %.2f $TTLIB
lerow "spff_se_1 logical transistors (paper: 32)" 42 "" [lindex [devcount spff_se_1] 1] %d cells/spff_se_1/spff_se_1.cdl
set lk [lmap g [acro::lib_groups [acro::lib_cell $tt spff_se_1] leakage_power] {acro::lib_attr [lindex $g 2] value}]
set lkua [expr {[tcl::mathop::+ {*}$lk] / [llength $lk] / [acro::corner tt vpwr] / 1e3}]
lerow "spff_se_1 average static current (Liberty leakage)" 2 uA $lkua %.2f $TTLIB

# ---- issue 15: plain 3.3 V flops and the first logic cells (tt, 30 fF)
lappend L "" "Issue 15 (plain 3.3 V flops and logic cells; tt, 30 fF, Liberty at input slew $S ns)"
head
set c [libcell $tt dff_1]
lerow "dff_1 area" 48.8 um2 [expr {$c eq "" ? "" : [area dff_1]}] %.2f $TTLIB
lerow "dff_1 CLK pin capacitance" 3.1 fF [expr {$c eq "" ? "" : [acro::lib_pin_cap $tt dff_1 CLK] * 1e3}] %.2f $TTLIB
foreach {tab edge lim} {cell_rise rise 710 cell_fall fall 840} {
    lerow "dff_1 CLK->Q $edge" $lim ps [expr {$c eq "" ? "" : [acro::lib_lookup $tt dff_1 Q CLK $tab $S $load30] * 1e3}] %.0f $TTLIB
}
foreach {tab edge lim} {rise_constraint rise 120 fall_constraint fall 170} {
    lerow "dff_1 setup, D $edge" $lim ps [expr {$c eq "" ? "" : [acro::lib_lookup $tt dff_1 D CLK $tab $S $S setup_rising] * 1e3}] %.0f $TTLIB
}
lerow "dff_1 energy per cycle at 0 %, 200 MHz" 239 fJ "" %.0f $ETT [expr {$c eq "" ? "not built" : "not measured"}]
foreach {cell lim} {dffr_1 62.5 mux2_1 21.5 xor2_1 21.5} {
    lerow "$cell area" $lim um2 [expr {[libcell $tt $cell] eq "" ? "" : [area $cell]}] %.2f $TTLIB
}

# ---- issue 16: synchronisers on the new front end
lappend L "" "Issue 16 (synchronisers; sync2_1's MTBF at ss 200/50 MHz and the tt static tau: issue 5's rows)"
head
# MTBF at fc, fd from the meta report's Tw of that cell, corner and fc
proc mtbf {cell corner fc fd} {
    foreach l [lines [file join $::reports meta.txt]] {
        if {[regexp "^$cell\\s+$corner\\s+$fc\\s+\\S+\\s+\\S+\\s+(\\S+)\\s+(\\S+)\\s*$" $l -> twr twf]} {
            return [expr {1.0 / (($twr + $twf) / 2.0 * $fc * 1e6 * $fd * 1e6) / (365.25 * 86400)}]
        }
    }
    return ""
}
gerow "sync3_1 MTBF at ss, 200 MHz clock, 50 MHz data" 1e20 years [mtbf sync3_1 ss 200 50] %.2e reports/meta.txt "not measured"
# the static stage's tau at ss, the worse of its two directions
set taus {}
set inss 0
foreach l [lines [file join $reports meta.txt]] {
    if {[string match "== corner ss*" $l]} { set inss 1 }
    if {$inss && [regexp {^static\s+.*QB (falling|rising)\s+([0-9.]+)\s} $l -> - t]} { lappend taus $t }
}
lerow "static stage tau at ss (worse direction)" 75 ps [expr {$taus eq {} ? "" : [tcl::mathfunc::max {*}$taus]}] %.1f reports/meta.txt "not measured"
lerow "per lane (sync2_1 + clock share) total energy at 0 %" 600 fJ "" %.0f $ETT "not measured"
lerow "per lane (sync2_1 + clock share) total energy at 50 %" 1000 fJ "" %.0f $ETT "not measured"
lerow "per lane (sync2_1 + clock share) area" 194 um2 [area sync2_1] %.2f $TTLIB
set lat [tcl::mathfunc::max {*}[lmap tab {cell_rise cell_fall} {acro::lib_lookup $tt sync2_1 Q CLK $tab $S $load30}]]
lerow "sync2_1 latency, 1.8 V CLK edge to Q, 30 fF" 2500 ps [expr {$lat * 1e3}] %.0f $TTLIB

# ---- issue 17: acrosync_x8 beside the conventional bank (reports/lane.txt)
lappend L "" "Issue 17 (acrosync_x8 better than acrosync_x8c in every column of reports/lane.txt, tt and ss)"
head
foreach col {"area per lane" "energy at 0 %" "energy at 50 %" "latency" "1.8 V clock load" "MTBF at ss 200/50 MHz"} {
    row "acrosync_x8 beats acrosync_x8c: $col" "x8 better" "not built" 0 reports/lane.txt
}

# ---- issue 20: area of the support cells (the kit's 3.3 V cells, LEF sizes)
lappend L "" "Issue 20 (support-cell areas; lsbuf_1's area and delay: issue 4's rows)"
head
foreach {cell lim} {inv_1 5.86 inv_4 15.6 buf_2 13.7 nand2_1 9.77 nor2_1 9.77 tieh 9.77 tiel 9.77 decap_4 7.81} {
    lerow "$cell area" $lim um2 [area $cell] %.2f $TTLIB
}
row "routed block's cell area, down from today's" ">= 4 %" "0 % (today's is the base)" 0 build/block/synth_stat.txt

# ---- issues 21-23: next release
lappend L "" "Issue 21 (next release: -40 C and 125 C corners)"
head
gerow "sync2_1 MTBF at ss 125 C, 100 MHz clock, 50 MHz data" 1e9 years "" %.2e reports/meta.txt "no 125 C corner"
row "every cell functional at -40 C and 125 C, Q >= 95 % VPWR" "all cells" "no such corners" 0 views/
lappend L "" "Issue 22 (next release: spff_diff_1 on the VDDL front end, differential-SPFF lanes; tt, 200 MHz, 30 fF on Q and QN)"
head
lassign [totals [file join $root $ETT] spff_diff_1] e0 e50
lerow "spff_diff_1 total energy per cycle at 0 %" 300 fJ $e0 %.0f $ETT
lerow "spff_diff_1 total energy per cycle at 50 %" 450 fJ $e50 %.0f $ETT
lerow "spff_diff_1 minimum D-to-Q at tt" 900 ps [endq [file join $root $ETT] spff_diff_1] %.0f $ETT "- (capture errors)"
lerow "spff_diff_1 minimum D-to-Q at ss" 1800 ps [endq [file join $root $ESS] spff_diff_1] %.0f $ESS "- (capture errors)"
# the shortest period of the meta report's ss section
set per ""
set inss 0
foreach l [lines [file join $reports meta.txt]] {
    if {[string match "== corner ss*" $l]} { set inss 1 }
    if {$inss && [regexp {^\s+captures .*: ([0-9.]+) ns} $l -> per]} break
}
lerow "spff_diff_1 shortest steady clock period at ss" 5.0 ns $per %.2f reports/meta.txt "not measured"
gerow "acrosync_x8d per-lane MTBF at ss 200/50 MHz" 1e9 years "" %.2e reports/lane.txt
row "acrosync_x8d latency below acrosync_x8's" "lower" "not built" 0 reports/lane.txt
lappend L "" "Issue 23 (next release: the 5 V option)"
head
row "every cell functional at the 5 V corners, Q >= 95 % VPWR" "all cells" "no such corners" 0 views/
gerow "sync2_1 MTBF at 5 V ss, 200 MHz clock, 50 MHz data" 1e9 years "" %.2e reports/meta.txt "no 5 V corner"

# ---- issue 24: the logic cells synthesis reaches for (the kit's 3.3 V cells, LEF sizes)
lappend L "" "Issue 24 (logic cells and drives)"
head
foreach {cell lim} {nand3_1 13.7 nor3_1 13.7 a21oi_1 13.7 o21ai_1 13.7 and2_1 13.7 or2_1 13.7 xnor2_1 21.5 inv_2 9.77 buf_4 19.5 dffe_1 60.6} {
    lerow "$cell area" $lim um2 [expr {[libcell $tt $cell] eq "" ? "" : [area $cell]}] %.2f $TTLIB
}

# ---- issue 25: a 200-register block of our own beside the sky130hd yardstick
lappend L "" "Issue 25 (a 200-register block through ORFS on our platform and on sky130hd)"
head
row "200-register block: our period / sky130hd's" "<= 2.5x" "not built" 0 reports/blocks.txt
row "200-register block: our cell area / sky130hd's" "<= 3x" "not built" 0 reports/blocks.txt
