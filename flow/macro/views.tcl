# Views of acrosync_x8 (tclsh), from the macro build and the characterisation
# data of flow/macro/char.tcl.
#   tclsh flow/macro/views.tcl lib       CORNER DATA PINS OUT.lib
#   tclsh flow/macro/views.tcl verilog   DATA_TT OUT.v
#   tclsh flow/macro/views.tcl lef       MAGIC.lef OUT.lef
#   tclsh flow/macro/views.tcl datasheet BUILD_MACRO REPORT OUT.md   (see proc datasheet)
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech template.tcl]
source [file join $root tech corners.tcl]
source [file join $root tech charspec.tcl]
set TOP acrosync_x8
set NL 8
proc slurp {f} { set ch [open $f]; set t [read $ch]; close $ch; return $t }

# data file -> dict: ckq {load lane} {dr tr df tf}, ccap {qr qf}, dcap lane {qr qf},
# bis {t lane} {lo hi}, head {vpwr vddl slew loads}
proc readdata {f} {
    set D [dict create]
    foreach line [split [string trim [slurp $f]] \n] {
        if {[string match "# *" $line]} {
            regexp {vpwr (\S+) vddl (\S+) slew (\S+) ns loads (.*) pF} $line -> vp vl s ld
            dict set D head [list $vp $vl $s $ld]
            continue
        }
        switch -- [lindex $line 0] {
            CKQ  { lassign $line - c i a b e g; dict set D ckq [list $c $i] [list $a $b $e $g] }
            CCAP { dict set D ccap [lrange $line 1 2] }
            DCAP { dict set D dcap [lindex $line 1] [lrange $line 2 3] }
            BIS  { lassign $line - t i lo hi q; dict set D bis [list $t $i] [list $lo $hi $q] }
        }
    }
    return $D
}
proc ns {x} { return [format %.4f [expr {$x * 1e9}]] }
proc pf {q v} { return [format %.5f [expr {abs($q) / $v * 1e12}]] }
proc readpins {f} {
    set d [dict create]
    foreach line [split [string trim [slurp $f]] \n] {
        if {[lindex $line 0] eq "size"} { dict set d size [lrange $line 1 2] }
    }
    return $d
}

proc lib {corner data pins out} {
    global TOP NL
    set D [readdata $data]
    lassign [dict get $D head] vp vl s loads
    set name [acro::corner $corner name]
    lassign [dict get [readpins $pins] size] w h
    set L {}
    lappend L "/* $TOP -- $name"
    lappend L "   8-lane 1.8 V -> 3.3 V synchroniser bank (8 x acrosync_hv__sync2_1, Q\[i\] = D\[i\] two"
    lappend L "   rising CLK edges later), characterised with ngspice on the Magic-extracted macro (C to"
    lappend L "   ground and coupling, cthresh 0), one session per corner (flow/macro/char.tcl); sky130A"
    lappend L "   models, section '[acro::corner $corner lib]'.  CLK and D\[i\] swing 0..VDDL ([format %.2f $vl] V), slew $s ns (20-80 %)."
    lappend L "   CLK->Q\[i\]: rising_edge, 1-D tables over the load, CLK at 50 % of VDDL to Q at 50 % of VPWR,"
    lappend L "   transitions 20-80 %.  setup_rising / hold_rising of D\[i\]: the edge captures the intended"
    lappend L "   value (seen at Q one edge later), searched over the 8 lanes (3 rounds of 8 points, 12 / 11 ps);"
    lappend L "   quoted: the passing end + 50 ps, checked on every lane at once; load"
    lappend L "   [format %.3f $::acro::quote_load] pF.  Pin capacitance by charge over an edge (CLK: rise and fall; D: CLK low). */"
    lappend L "library (${TOP}__$name) {"
    foreach a {
        {technology (cmos) ;} {delay_model : table_lookup ;} {time_unit : "1ns" ;} {voltage_unit : "1V" ;}
        {current_unit : "1mA" ;} {pulling_resistance_unit : "1kohm" ;} {leakage_power_unit : "1nW" ;}
        {capacitive_load_unit (1, pf) ;} {nom_process : 1.0 ;}
    } { lappend L "  $a" }
    lappend L "  nom_temperature : [acro::corner $corner temp] ;" "  nom_voltage : [format %.2f $vp] ;"
    lappend L "  operating_conditions ($name) {" "    process : 1.0 ;" "    temperature : [acro::corner $corner temp] ;" \
        "    voltage : [format %.2f $vp] ;" "    tree_type : balanced_tree ;" "  }"
    lappend L "  default_operating_conditions : $name ;"
    lappend L "  voltage_map (VPWR, [format %.2f $vp]) ;" "  voltage_map (VGND, 0.00) ;"
    foreach a {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} { lappend L "  $a : 50 ;" }
    foreach a {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { lappend L "  $a : [expr {round(100*$::acro::slew_lo)}] ;" }
    foreach a {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { lappend L "  $a : [expr {round(100*$::acro::slew_hi)}] ;" }
    lappend L "  slew_derate_from_library : 1.0 ;" "  default_max_transition : 1.50 ;"
    lappend L "  lu_table_template (ld$TOP) {" "    variable_1 : total_output_net_capacitance ;" \
        "    index_1 (\"[join $loads {, }]\") ;" "  }"
    lappend L "  type (bus8) {" "    base_type : array ;" "    data_type : bit ;" "    bit_width : $NL ;" \
        "    bit_from : [expr {$NL-1}] ;" "    bit_to : 0 ;" "    downto : true ;" "  }"
    lappend L "  input_voltage (vddl_in) {" "    vil : [format %.2f [expr {0.3*$vl}]] ;" "    vih : [format %.2f [expr {0.7*$vl}]] ;" \
        "    vimin : 0.00 ;" "    vimax : [format %.2f $vl] ;" "  }"
    lappend L "  cell ($TOP) {" "    area : [format %.4f [expr {$w*$h}]] ;" "    is_macro_cell : true ;"
    lappend L "    pg_pin (VPWR) {" "      pg_type : primary_power ;" "      voltage_name : VPWR ;" "    }"
    lappend L "    pg_pin (VGND) {" "      pg_type : primary_ground ;" "      voltage_name : VGND ;" "    }"
    lassign [dict get $D ccap] qr qf
    set cr [pf $qr $vl]; set cf [pf $qf $vl]
    lappend L "    pin (CLK) {" "      direction : input ;" "      clock : true ;" "      related_power_pin : VPWR ;" \
        "      related_ground_pin : VGND ;" "      input_voltage : vddl_in ;" \
        "      capacitance : [format %.5f [expr {max($cr,$cf)}]] ;" "      rise_capacitance : $cr ;" "      fall_capacitance : $cf ;" \
        "      max_transition : 1.50 ;" "    }"
    lappend L "    bus (D) {" "      bus_type : bus8 ;" "      direction : input ;"
    for {set i 0} {$i < $NL} {incr i} {
        lassign [dict get $D dcap $i] qr qf
        set cr [pf $qr $vl]; set cf [pf $qf $vl]
        lappend L "      pin (D\[$i\]) {" "        related_power_pin : VPWR ;" "        related_ground_pin : VGND ;" \
            "        input_voltage : vddl_in ;" "        capacitance : [format %.5f [expr {max($cr,$cf)}]] ;" \
            "        rise_capacitance : $cr ;" "        fall_capacitance : $cf ;" "        max_transition : 1.50 ;"
        foreach tt {setup_rising hold_rising} r [list sr hr] fl [list sf hf] {
            lappend L "        timing () {" "          related_pin : \"CLK\" ;" "          timing_type : $tt ;"
            lappend L "          rise_constraint (scalar) {" "            values (\"[ns [lindex [dict get $D bis [list $r $i]] 2]]\") ;" "          }"
            lappend L "          fall_constraint (scalar) {" "            values (\"[ns [lindex [dict get $D bis [list $fl $i]] 2]]\") ;" "          }"
            lappend L "        }"
        }
        lappend L "      }"
    }
    lappend L "    }"
    lappend L "    bus (Q) {" "      bus_type : bus8 ;" "      direction : output ;"
    for {set i 0} {$i < $NL} {incr i} {
        set row {}
        foreach c $loads { lappend row [dict get $D ckq [list $c $i]] }
        lappend L "      pin (Q\[$i\]) {" "        related_power_pin : VPWR ;" "        related_ground_pin : VGND ;" \
            "        max_capacitance : [lindex $loads end] ;" "        timing () {" "          related_pin : \"CLK\" ;" "          timing_type : rising_edge ;"
        foreach tab {cell_rise rise_transition cell_fall fall_transition} k {0 1 2 3} {
            lappend L "          $tab (ld$TOP) {" "            values (\"[join [lmap r $row {ns [lindex $r $k]}] {, }]\") ;" "          }"
        }
        lappend L "        }" "      }"
    }
    lappend L "    }" "  }" "}"
    set f [open $out w]; puts $f [join $L \n]; close $f
}

# tt data -> Verilog model with specify (quote load, the larger of rise/fall constraint)
proc verilog {data out} {
    global TOP NL
    set D [readdata $data]
    lassign [dict get $D head] vp vl s loads
    set k [lsearch -real $loads $::acro::quote_load]
    set L {}
    lappend L "// $TOP -- 8-lane synchroniser bank: Q\[i\] is D\[i\] delayed by two rising CLK"
    lappend L "// edges (8 x acrosync_hv__sync2_1; no metastability modelled)."
    lappend L "// Specify: tt ([acro::corner tt name]) CLK->Q at CLK slew $s ns and load $::acro::quote_load pF, worst lane;"
    lappend L "// \$setuphold limits the larger of the rise/fall constraint, worst lane (a negative limit is kept)."
    lappend L "// Written by flow/macro/views.tcl from the tt characterisation; compile with iverilog -gspecify."
    lappend L "`timescale 1ns/1ps"
    lappend L "module $TOP (CLK, D, Q" "`ifdef USE_POWER_PINS" "    , VPWR, VGND" "`endif" ");"
    lappend L "input CLK;" "input \[[expr {$NL-1}]:0\] D;" "output \[[expr {$NL-1}]:0\] Q;"
    lappend L "`ifdef USE_POWER_PINS" "inout VPWR;" "inout VGND;" "`endif"
    lappend L "reg \[[expr {$NL-1}]:0\] s1;" "reg \[[expr {$NL-1}]:0\] Q;"
    lappend L "always @(posedge CLK) begin" "    s1 <= D;" "    Q <= s1;" "end"
    # Icarus takes no bit selects in path declarations: one path for the bus,
    # the worst lane (the lanes agree within the Liberty's spread)
    set r 0.0; set fl 0.0; set su -1e9; set ho -1e9
    for {set i 0} {$i < $NL} {incr i} {
        set c [dict get $D ckq [list $::acro::quote_load $i]]
        set r [expr {max($r, [lindex $c 0])}]; set fl [expr {max($fl, [lindex $c 2])}]
        foreach t {sr sf} { set su [expr {max($su, [lindex [dict get $D bis [list $t $i]] 2])}] }
        foreach t {hr hf} { set ho [expr {max($ho, [lindex [dict get $D bis [list $t $i]] 2])}] }
    }
    lappend L "specify"
    lappend L [format "    (posedge CLK *> (Q +: s1)) = (%.3f, %.3f);" [expr {$r*1e9}] [expr {$fl*1e9}]]
    lappend L [format "    \$setuphold(posedge CLK, D, %.3f, %.3f);" [expr {$su*1e9}] [expr {$ho*1e9}]]
    lappend L "endspecify" "endmodule"
    set f [open $out w]; puts $f [join $L \n]; close $f
}

# Magic's LEF (-toplayer) -> the view: a header line; pins keep only their
# routing-layer shapes (Magic adds the nwell of VPWR, which is no pin layer)
proc lef {in out} {
    global TOP
    set t [slurp $in]
    set o {}
    set inpin 0; set skip 0
    foreach line [split [string trimright $t] \n] {
        if {[regexp {^  PIN (\S+)} $line]} { set inpin 1 }
        if {[regexp {^  END } $line]} { set inpin 0 }
        if {$inpin && [regexp {^\s+LAYER (\S+) ;} $line -> ly]} { set skip [expr {$ly ni {met1 met2 met3 met4 met5}}] }
        if {$inpin && [regexp {^\s+(END|PORT)\M} $line]} { set skip 0 }
        if {$skip} continue
        lappend o $line
    }
    set f [open $out w]
    puts $f "# $TOP LEF, written by Magic 'lef write -toplayer' from the layout tiled by flow/macro/x8.tcl."
    puts $f "# Pins: CLK (met2 spine), D\[i\] / Q\[i\] (met3, at the left / right edge), VPWR / VGND (met2 straps)."
    puts $f [join $o \n]
    close $f
}

switch -- [lindex $argv 0] {
    lib       { lib {*}[lrange $argv 1 end] }
    verilog   { verilog {*}[lrange $argv 1 end] }
    lef       { lef {*}[lrange $argv 1 end] }
    datasheet { source [file join $root flow macro datasheet.tcl]; datasheet {*}[lrange $argv 1 end] }
    default   { puts stderr "usage: see flow/macro/views.tcl"; exit 2 }
}
