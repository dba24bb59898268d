# Write one corner's Liberty from the characterisation data (tclsh).
# Deterministic: fixed formats, cells in the given order, no dates.
#   tclsh flow/liberty.tcl CORNER BUILD OUT.lib CELL...
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech corners.tcl]
source [file join $root tech charspec.tcl]
source [file join $root flow cellinfo.tcl]

lassign $argv corner build out
set cells [lrange $argv 3 end]
if {[catch {
    set cname [acro::corner $corner name]
    set vp [acro::corner $corner vpwr]
    set vl [acro::corner $corner vddl]
    set temp [acro::corner $corner temp]
} err]} { puts stderr "liberty: $err"; exit 2 }
set lib [acro::t lib]
set L {}
proc l {s} { global L; lappend L $s }
proc fnum {x fmt} { set s [format $fmt $x]; if {$s eq [format $fmt 0] && $x < 0} { set s [format $fmt 0] }; return $s }
proc row {vals fmt} { set r {}; foreach v $vals { lappend r [fnum $v $fmt] }; return "\"[join $r {, }]\"" }
proc table {name tmpl vals fmt ind} {
    set n2 [llength $::acro::load_index]
    l "$ind$name ($tmpl) \{"
    l "$ind  index_1 (\"[join $::acro::slew_index {, }]\") ;"
    l "$ind  index_2 (\"[join $::acro::load_index {, }]\") ;"
    set rows {}
    for {set k 0} {$k < [llength $vals]} {incr k $n2} { lappend rows [row [lrange $vals $k [expr {$k+$n2-1}]] $fmt] }
    l "$ind  values ([join $rows ", \\\n$ind          "]) ;"
    l "$ind\}"
}

# flip-flops (kind ff): their characterisation is read first -- the header
# gains their templates and notes only when the library has one
set ffdata [dict create]
foreach cell $cells {
    set info [acro::cellinfo $cell $build]
    if {[dict get $info kind] ne "ff"} continue
    set df [file join $build $cell char $corner.data]
    if {![file exists $df]} { puts stderr "liberty: no characterisation $df (run make views)"; exit 1 }
    dict set ffdata $cell [read [set ch [open $df]]]; close $ch
}
set ff1 [expr {[dict size $ffdata] ? [lindex [dict values $ffdata] 0] : {}}]
# any synchroniser (stages > 1) among the flip-flops
proc ffsync {} {
    foreach r [dict values $::ffdata] { if {[dict exists $r stages] && [dict get $r stages] > 1} { return 1 } }
    return 0
}
l "/* acrosync_hv -- $cname"
l "   Characterised with ngspice on Magic-extracted netlists (C to ground and coupling, cthresh 0)"
l "   of each cell placed between two tap cells; sky130A models, section '[acro::corner $corner lib]'."
l "   Delays 50 %-50 %, transitions 20 %-80 % (slew_derate 1.0).  Index: input slew (ns) x load (pF)."
if {$ff1 ne {}} {
    l "   Internal energy: supply energy per output edge, less C_load*VPWR^2 on rising outputs."
    l "   Flip-flops: CLK->Q rising_edge tables over CLK slew x load, CLK at 50 % of its own swing."
    l "   setup_rising / hold_rising: D slew (index_1) x CLK slew (index_2), load [format %.3f $::acro::quote_load] pF; criterion"
    l "   [dict get $ff1 criterion] (Q must cross 50 % within 1.10 x its ample-setup delay and keep"
    l "   its value), by bisection ([dict get $ff1 bisection], the passing end quoted); min_pulse_width_high/low"
    l "   the same way at CLK slew $::acro::quote_slew ns.  DN is driven as the ideal complement of D; CKH is CLK"
    l "   level-shifted to VPWR by an ideal source (same edge times).  CLK pin internal power:"
    l "   cycles with no output change (when D / !D); CLK->Q internal power: the extra energy of a"
    l "   capturing edge, split evenly over the outputs.  Flip-flop leakage: static supply power"
    l "   (VPWR and VDDL) per CLK / D / Q state.[expr {[ffsync] ? {} : { */}}]"
    if {[ffsync]} {
        l "   Synchronisers (sync<N>_1): Q is D delayed by N rising CLK edges, modelled as a chain of N ff"
        l "   groups (IQ1 <= D, IQ2 <= IQ1, ..., IQ <= IQ<N-1>, all on CLK), which OpenSTA and Yosys read;"
        l "   STA times D to the first stage only.  CLK->Q tables: at the edge where Q changes (the N-th"
        l "   after D changes); setup / hold / D-pin energy: at the first (sampling) edge, judged on Q after"
        l "   the N-th; min_pulse_width: every one of the N edges narrowed alike.  CLK->Q internal power:"
        l "   the rising-edge windows of all N edges that move the value, less N no-change rising edges."
        l "   Metastability (tau, MTBF): reports/meta.txt, not modelled here. */"
    }
} else {
l "   Internal energy: supply energy per output edge, less C_load*VPWR^2 on rising outputs. */"
}
l "library (${lib}__$cname) \{"
l "  technology (cmos) ;"
l "  delay_model : table_lookup ;"
l "  time_unit : \"1ns\" ;"
l "  voltage_unit : \"1V\" ;"
l "  current_unit : \"1mA\" ;"
l "  pulling_resistance_unit : \"1kohm\" ;"
l "  leakage_power_unit : \"1nW\" ;"
l "  capacitive_load_unit (1, pf) ;"
l "  nom_process : 1.0 ;"
l "  nom_temperature : $temp ;"
l "  nom_voltage : $vp ;"
l "  operating_conditions ($cname) \{"
l "    process : 1.0 ;"
l "    temperature : $temp ;"
l "    voltage : $vp ;"
l "    tree_type : balanced_tree ;"
l "  \}"
l "  default_operating_conditions : $cname ;"
l "  voltage_map (VPWR, $vp) ;"
l "  voltage_map (VGND, 0.00) ;"
l "  voltage_map (VDDL, $vl) ;"
l "  input_threshold_pct_rise : 50 ;"
l "  input_threshold_pct_fall : 50 ;"
l "  output_threshold_pct_rise : 50 ;"
l "  output_threshold_pct_fall : 50 ;"
l "  slew_lower_threshold_pct_rise : [expr {int($::acro::slew_lo*100)}] ;"
l "  slew_lower_threshold_pct_fall : [expr {int($::acro::slew_lo*100)}] ;"
l "  slew_upper_threshold_pct_rise : [expr {int($::acro::slew_hi*100)}] ;"
l "  slew_upper_threshold_pct_fall : [expr {int($::acro::slew_hi*100)}] ;"
l "  slew_derate_from_library : 1.0 ;"
l "  default_max_transition : [lindex $::acro::slew_index end] ;"
l "  default_fanout_load : 1.0 ;"
l "  default_inout_pin_cap : 0.0 ;"
l "  default_input_pin_cap : 0.0 ;"
l "  default_output_pin_cap : 0.0 ;"
l "  default_leakage_power_density : 0.0 ;"
l "  default_cell_leakage_power : 0.0 ;"
l "  lu_table_template (del_5x5) \{"
l "    variable_1 : input_net_transition ;"
l "    variable_2 : total_output_net_capacitance ;"
l "    index_1 (\"[join $::acro::slew_index {, }]\") ;"
l "    index_2 (\"[join $::acro::load_index {, }]\") ;"
l "  \}"
l "  power_lut_template (pwr_5x5) \{"
l "    variable_1 : input_transition_time ;"
l "    variable_2 : total_output_net_capacitance ;"
l "    index_1 (\"[join $::acro::slew_index {, }]\") ;"
l "    index_2 (\"[join $::acro::load_index {, }]\") ;"
l "  \}"

if {$ff1 ne {}} {
    set cs [join [dict get $ff1 cslews] {, }]
    l "  lu_table_template (con_3x3) \{"
    l "    variable_1 : constrained_pin_transition ;"
    l "    variable_2 : related_pin_transition ;"
    l "    index_1 (\"$cs\") ;"
    l "    index_2 (\"$cs\") ;"
    l "  \}"
    l "  power_lut_template (pwr_slew5) \{"
    l "    variable_1 : input_transition_time ;"
    l "    index_1 (\"[join $::acro::slew_index {, }]\") ;"
    l "  \}"
    l "  input_voltage (vddl_in) \{"
    l "    vil : [format %.2f [expr {0.3*$vl}]] ;"
    l "    vih : [format %.2f [expr {0.7*$vl}]] ;"
    l "    vimin : 0.00 ;"
    l "    vimax : [format %.2f $vl] ;"
    l "  \}"
}
# one flip-flop cell (kind ff) from its characterisation dict r
proc table1 {name tmpl vals fmt ind} {
    l "$ind$name ($tmpl) \{"
    l "$ind  index_1 (\"[join $::acro::slew_index {, }]\") ;"
    l "$ind  values ([row $vals $fmt]) ;"
    l "$ind\}"
}
proc tablec {name vals n fmt ind} {
    global ff1
    l "$ind$name (con_3x3) \{"
    l "$ind  index_1 (\"[join [dict get $ff1 cslews] {, }]\") ;"
    l "$ind  index_2 (\"[join [dict get $ff1 cslews] {, }]\") ;"
    set rows {}
    for {set k 0} {$k < [llength $vals]} {incr k $n} { lappend rows [row [lrange $vals $k [expr {$k+$n-1}]] $fmt] }
    l "$ind  values ([join $rows ", \\\n$ind          "]) ;"
    l "$ind\}"
}
proc ffcell {cell info r area} {
    global lib vp vl
    set clk [dict get $r clock]; set dp [dict get $r data]; set ckh [dict get $r clockhv]
    set comp [dict get $r complement]
    set low [dict get $info lowswing]
    set haveL [expr {"VDDL" in [dict get $info ports]}]
    set pgs [expr {$haveL ? {VPWR VDDL} : {VPWR}}]
    set outs [dict get $info outs]
    set nout [llength $outs]
    set slews $::acro::slew_index; set loads $::acro::load_index
    set cs [dict get $r cslews]
    l "  cell (${lib}__$cell) \{"
    l "    area : [format %.4f $area] ;"
    # leakage per CLK / D / stored-Q state (complement and CKH follow D and CLK)
    set lw {}
    foreach st [dict get $r leak] {
        lassign $st ck dv qv w
        set t {}
        foreach p [dict get $info ins] {
            if {$p eq $clk || $p eq $ckh} { set b $ck } elseif {$p eq $dp} { set b $dv } elseif {[dict exists $comp $p]} { set b [expr {!$dv}] } else { continue }
            lappend t [expr {$b ? $p : "!$p"}]
        }
        lappend t [expr {$qv ? [dict get $r q] : "![dict get $r q]"}]
        lappend lw [list [join $t &] [expr {$w*1e9}]]
    }
    set avg [expr {[tcl::mathop::+ {*}[lmap x $lw {lindex $x 1}]] / [llength $lw]}]
    l "    cell_leakage_power : [fnum $avg %.5f] ;"
    foreach x $lw {
        l "    leakage_power () \{"
        l "      when : \"[lindex $x 0]\" ;"
        l "      value : [fnum [lindex $x 1] %.5f] ;"
        l "      related_pg_pin : VPWR ;"
        l "    \}"
    }
    l "    pg_pin (VPWR) \{"
    l "      pg_type : primary_power ;"
    l "      voltage_name : VPWR ;"
    l "    \}"
    l "    pg_pin (VGND) \{"
    l "      pg_type : primary_ground ;"
    l "      voltage_name : VGND ;"
    l "    \}"
    if {$haveL} {
        l "    pg_pin (VDDL) \{"
        l "      pg_type : primary_power ;"
        l "      voltage_name : VDDL ;"
        l "      std_cell_main_rail : false ;"
        l "    \}"
    }
    # a synchroniser: one ff group per stage, IQ1 <= D, IQk <= IQ(k-1), IQ last
    set N [expr {[dict exists $r stages] ? [dict get $r stages] : 1}]
    set prev $dp
    for {set k 1} {$k <= $N} {incr k} {
        set iq [expr {$k == $N ? "IQ" : "IQ$k"}]
        l "    ff ($iq,[string map {IQ IQN} $iq]) \{"
        l "      clocked_on : \"$clk\" ;"
        l "      next_state : \"$prev\" ;"
        l "    \}"
        set prev $iq
    }
    set nc [dict get $r nc]
    foreach p [dict get $info ins] {
        lassign [dict get $r cap $p] cr cf
        l "    pin ($p) \{"
        l "      direction : input ;"
        if {$p eq $clk || $p eq $ckh} { l "      clock : true ;" }
        l "      related_power_pin : [expr {$p in $low && $haveL ? "VDDL" : "VPWR"}] ;"
        l "      related_ground_pin : VGND ;"
        if {$p in $low} { l "      input_voltage : vddl_in ;" }
        l "      capacitance : [format %.5f [expr {($cr+$cf)/2.0*1e12}]] ;"
        l "      rise_capacitance : [format %.5f [expr {$cr*1e12}]] ;"
        l "      fall_capacitance : [format %.5f [expr {$cf*1e12}]] ;"
        l "      max_transition : [lindex $slews end] ;"
        if {$p eq $clk} {
            l "      min_pulse_width_high : [format %.5f [expr {[dict get $r mpw high]*1e9}]] ;"
            l "      min_pulse_width_low : [format %.5f [expr {[dict get $r mpw low]*1e9}]] ;"
            # no-change cycles: nc s = {R(D=0) F(D=0) R(D=1) F(D=1)}, each {VPWR VDDL}
            foreach pg $pgs { set pk [lsearch {VPWR VDDL} $pg]
                foreach dv {0 1} {
                    set rise {}; set fall {}
                    foreach s $slews {
                        set e [dict get $nc $s]
                        lappend rise [expr {[lindex $e [expr {4*$dv + $pk}]]*1e12}]
                        lappend fall [expr {[lindex $e [expr {4*$dv + 2 + $pk}]]*1e12}]
                    }
                    set w [expr {$dv ? $dp : "!$dp"}]
                    dict for {cp of} $comp { append w "&[expr {$dv ? "!$cp" : $cp}]" }
                    l "      internal_power () \{"
                    l "        when : \"$w\" ;"
                    l "        related_pg_pin : $pg ;"
                    table1 rise_power pwr_slew5 $rise %.6f "        "
                    table1 fall_power pwr_slew5 $fall %.6f "        "
                    l "      \}"
                }
            }
        }
        if {$p eq $dp || [dict exists $comp $p]} {
            # complement pins: their rising edge is a falling D
            set swap [dict exists $comp $p]
            foreach tt {setup hold} {
                l "      timing () \{"
                l "        related_pin : \"$clk\" ;"
                l "        timing_type : ${tt}_rising ;"
                foreach {tab dir} [list rise_constraint [expr {$swap ? "fall" : "rise"}] fall_constraint [expr {$swap ? "rise" : "fall"}]] {
                    tablec $tab [lmap v [dict get $r $tt $dir] {expr {$v*1e9}}] [llength $cs] %.5f "        "
                }
                l "      \}"
            }
        }
        if {$p eq $dp} {
            # a D edge while CLK is low (quoted slew); dpow = {rise: VPWR VDDL, fall: VPWR VDDL}
            foreach pg $pgs { set pk [lsearch {VPWR VDDL} $pg]
                l "      internal_power () \{"
                l "        related_pg_pin : $pg ;"
                l "        rise_power (scalar) \{"
                l "          values (\"[fnum [expr {[lindex [dict get $r dpow] $pk]*1e12}] %.6f]\") ;"
                l "        \}"
                l "        fall_power (scalar) \{"
                l "          values (\"[fnum [expr {[lindex [dict get $r dpow] [expr {2+$pk}]]*1e12}] %.6f]\") ;"
                l "        \}"
                l "      \}"
            }
        }
        l "    \}"
    }
    foreach o $outs {
        set pos [dict get $r pol $o]
        l "    pin ($o) \{"
        l "      direction : output ;"
        l "      related_power_pin : VPWR ;"
        l "      related_ground_pin : VGND ;"
        l "      function : \"[expr {$pos ? "IQ" : "IQN"}]\" ;"
        l "      max_capacitance : [lindex $loads end] ;"
        set d1 {}; set t1 {}; set d2 {}; set t2 {}
        foreach pk {0 1} { set er$pk {}; set ef$pk {} }
        foreach s $slews {
            set e [dict get $nc $s]
            foreach c $loads {
                lassign [dict get $r ckq $o $s $c] a b x y
                # edge 1 captures 1 (this output rises if it follows D), edge 2 captures 0
                if {$pos} { lappend d1 [expr {$a*1e9}]; lappend t1 [expr {$b*1e9}]; lappend d2 [expr {$x*1e9}]; lappend t2 [expr {$y*1e9}] } else {
                    lappend d1 [expr {$x*1e9}]; lappend t1 [expr {$y*1e9}]; lappend d2 [expr {$a*1e9}]; lappend t2 [expr {$b*1e9}]
                }
                set k [dict get $r cke $s $c]
                set cv2 [expr {$c*1e-12*$vp*$vp}]
                foreach pk {0 1} {
                    # energy above a no-change rising CLK edge with the same D
                    # (a synchroniser's CKE sums its N value-moving edges: less N no-change edges)
                    set x1 [expr {([lindex $k $pk] - $N*[lindex $e [expr {4 + $pk}]])/$nout}]
                    set x2 [expr {([lindex $k [expr {2+$pk}]] - $N*[lindex $e $pk])/$nout}]
                    set sub [expr {$pk ? 0 : $cv2}]
                    if {$pos} { lappend er$pk [expr {($x1-$sub)*1e12}]; lappend ef$pk [expr {$x2*1e12}] } else {
                        lappend er$pk [expr {($x2-$sub)*1e12}]; lappend ef$pk [expr {$x1*1e12}]
                    }
                }
            }
        }
        l "      timing () \{"
        l "        related_pin : \"$clk\" ;"
        l "        timing_sense : non_unate ;"
        l "        timing_type : rising_edge ;"
        table cell_rise del_5x5 $d1 %.5f "        "
        table rise_transition del_5x5 $t1 %.5f "        "
        table cell_fall del_5x5 $d2 %.5f "        "
        table fall_transition del_5x5 $t2 %.5f "        "
        l "      \}"
        foreach pg $pgs { set pk [lsearch {VPWR VDDL} $pg]
            l "      internal_power () \{"
            l "        related_pin : \"$clk\" ;"
            l "        related_pg_pin : $pg ;"
            table rise_power pwr_5x5 [set er$pk] %.6f "        "
            table fall_power pwr_5x5 [set ef$pk] %.6f "        "
            l "      \}"
        }
        l "    \}"
    }
    l "  \}"
}

foreach cell $cells {
    set info [acro::cellinfo $cell $build]
    set kind [dict get $info kind]
    set area [expr {[dict get $info w] * [dict get $info h]}]
    if {$kind eq "ff"} { ffcell $cell $info [dict get $ffdata $cell] $area; continue }
    set df [file join $build $cell char $corner.data]
    set r {}
    if {$kind in {comb tie}} {
        if {![file exists $df]} { puts stderr "liberty: no characterisation $df (run make views)"; exit 1 }
        set r [read [set ch [open $df]]]; close $ch
    }
    l "  cell (${lib}__$cell) \{"
    l "    area : [format %.4f $area] ;"
    if {$kind in {tap fill decap}} { l "    dont_use : true ;" }
    set ls [expr {[dict get $info lowswing] ne {}}]
    if {$ls} {
        l "    is_level_shifter : true ;"
        l "    level_shifter_type : LH ;"
        # the range reaches down to this corner's VDDL where it lies below the
        # specified minimum (the ss corner runs VDDL = 1.60 V)
        l "    input_voltage_range ([format %.2f [expr {min([acro::t vddl_min], $vl)}]], [format %.2f $vp]) ;"
        l "    output_voltage_range ([format %.2f $vp], [format %.2f $vp]) ;"
    }
    if {$kind eq "tap"} { l "    is_physical_only : true ;" }
    if {$kind in {fill decap}} { l "    is_physical_only : true ;" }
    set leaks {}
    if {$r ne {}} {
        set ls {}
        dict for {st v} [dict get $r leak] { lappend ls [expr {$v * 1e9}] }
        set avg [expr {[tcl::mathop::+ {*}$ls] / [llength $ls]}]
        l "    cell_leakage_power : [fnum $avg %.5f] ;"
        set ins [dict get $info ins]
        dict for {st v} [dict get $r leak] {
            set w {}
            foreach p $ins b [split [string range $st 1 end] {}] { lappend w [expr {$b ? $p : "!$p"}] }
            l "    leakage_power () \{"
            if {$w ne {}} { l "      when : \"[join $w &]\" ;" }
            l "      value : [fnum [expr {$v*1e9}] %.5f] ;"
            l "      related_pg_pin : VPWR ;"
            l "    \}"
        }
    } else {
        l "    cell_leakage_power : 0.00000 ;"
    }
    l "    pg_pin (VPWR) \{"
    l "      pg_type : primary_power ;"
    l "      voltage_name : VPWR ;"
    l "    \}"
    l "    pg_pin (VGND) \{"
    l "      pg_type : primary_ground ;"
    l "      voltage_name : VGND ;"
    l "    \}"
    if {"VDDL" in [dict get $info ports]} {
        l "    pg_pin (VDDL) \{"
        l "      pg_type : primary_power ;"
        l "      voltage_name : VDDL ;"
        l "      std_cell_main_rail : false ;"
        l "    \}"
    }
    foreach p [dict get $info ins] {
        lassign [dict get $r cap $p] cr cf
        l "    pin ($p) \{"
        l "      direction : input ;"
        l "      related_power_pin : [expr {$p in [dict get $info lowswing] ? "VDDL" : "VPWR"}] ;"
        l "      related_ground_pin : VGND ;"
        l "      capacitance : [format %.5f [expr {($cr+$cf)/2.0*1e12}]] ;"
        l "      rise_capacitance : [format %.5f [expr {$cr*1e12}]] ;"
        l "      fall_capacitance : [format %.5f [expr {$cf*1e12}]] ;"
        l "      max_transition : [lindex $::acro::slew_index end] ;"
        l "    \}"
    }
    foreach o [dict get $info outs] {
        l "    pin ($o) \{"
        l "      direction : output ;"
        l "      related_power_pin : VPWR ;"
        l "      related_ground_pin : VGND ;"
        l "      function : \"[dict get $info functions $o]\" ;"
        if {$kind eq "comb"} { l "      max_capacitance : [lindex $::acro::load_index end] ;" }
        set ai 0
        foreach arc [dict get $r arcs] {
            lassign $arc i oo unate side
            if {$oo ne $o} { incr ai; continue }
            set pos [expr {$unate eq "positive_unate"}]
            set d1 {}; set t1 {}; set e1 {}; set d2 {}; set t2 {}; set e2 {}
            foreach s $::acro::slew_index {
                foreach c $::acro::load_index {
                    lassign [dict get $r pt $ai $s $c] a b e x y f
                    lappend d1 [expr {$a*1e9}]; lappend t1 [expr {$b*1e9}]
                    lappend d2 [expr {$x*1e9}]; lappend t2 [expr {$y*1e9}]
                    set cv2 [expr {$c*1e-12*$vp*$vp}]
                    # edge 1 is the input rising; the output rises on it if positive unate
                    if {$pos} { lappend e1 [expr {($e-$cv2)*1e12}]; lappend e2 [expr {$f*1e12}] } else { lappend e1 [expr {$e*1e12}]; lappend e2 [expr {($f-$cv2)*1e12}] }
                }
            }
            if {$pos} {
                set rise [list $d1 $t1 $e1]; set fall [list $d2 $t2 $e2]
            } else {
                set rise [list $d2 $t2 $e2]; set fall [list $d1 $t1 $e1]
            }
            l "      timing () \{"
            l "        related_pin : \"$i\" ;"
            l "        timing_sense : $unate ;"
            l "        timing_type : combinational ;"
            table cell_rise del_5x5 [lindex $rise 0] %.5f "        "
            table rise_transition del_5x5 [lindex $rise 1] %.5f "        "
            table cell_fall del_5x5 [lindex $fall 0] %.5f "        "
            table fall_transition del_5x5 [lindex $fall 1] %.5f "        "
            l "      \}"
            l "      internal_power () \{"
            l "        related_pin : \"$i\" ;"
            l "        related_pg_pin : VPWR ;"
            table rise_power pwr_5x5 [lindex $rise 2] %.6f "        "
            table fall_power pwr_5x5 [lindex $fall 2] %.6f "        "
            l "      \}"
            incr ai
        }
        l "    \}"
    }
    l "  \}"
}
l "\}"
file mkdir [file dirname $out]
set f [open $out w]; puts $f [join $L \n]; close $f
puts "liberty: wrote $out ([llength $cells] cells)"
