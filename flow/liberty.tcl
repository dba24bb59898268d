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

l "/* acrosync_hv -- $cname"
l "   Characterised with ngspice on Magic-extracted netlists (C to ground and coupling, cthresh 0)"
l "   of each cell placed between two tap cells; sky130A models, section '[acro::corner $corner lib]'."
l "   Delays 50 %-50 %, transitions 20 %-80 % (slew_derate 1.0).  Index: input slew (ns) x load (pF)."
l "   Internal energy: supply energy per output edge, less C_load*VPWR^2 on rising outputs. */"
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

foreach cell $cells {
    set info [acro::cellinfo $cell $build]
    set kind [dict get $info kind]
    set area [expr {[dict get $info w] * [dict get $info h]}]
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
        l "    input_voltage_range ([format %.2f [expr {[acro::t vddl_min]}]], [format %.2f $vp]) ;"
        l "    output_voltage_range ([format %.2f $vp], [format %.2f $vp]) ;"
    }
    if {$kind eq "tap"} { l "    is_physical_only : true ;" }
    if {$kind in {fill decap}} { l "    is_physical_only : true ;" }
    set leaks {}
    if {$r ne {}} {
        set ls {}
        dict for {st v} [dict get $r leak] { lappend ls [expr {$v * 1e9}] }
        set avg [expr {[tcl::mathop::+ {*}$ls] / [llength $ls]}]
        l "    cell_leakage_power : [format %.5f $avg] ;"
        set ins [dict get $info ins]
        dict for {st v} [dict get $r leak] {
            set w {}
            foreach p $ins b [split [string range $st 1 end] {}] { lappend w [expr {$b ? $p : "!$p"}] }
            l "    leakage_power () \{"
            if {$w ne {}} { l "      when : \"[join $w &]\" ;" }
            l "      value : [format %.5f [expr {$v*1e9}]] ;"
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
