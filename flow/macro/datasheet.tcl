# Datasheet page of acrosync_x8 (sourced by flow/macro/views.tcl):
#   datasheet MACBUILD CELLLIB_TT OUT.md
# MACBUILD = build/macro (x8/acrosync_x8.pins, char/<corner>.data, report.txt,
# res/lu.res, res/*drc*.res, res/lvs.res); CELLLIB_TT = the library's tt
# Liberty (for the buffered-spine alternative).  Every number is read from
# those files or computed from them; nothing measured is typed here.
source [file join $root flow libread.tcl]

proc datasheet {mb celllib out} {
    global TOP NL
    set pins [readpins [file join $mb x8 $TOP.pins]]
    lassign [dict get $pins size] w h
    set area [expr {$w * $h}]
    # pin rectangles
    set P [dict create]
    foreach line [split [string trim [slurp [file join $mb x8 $TOP.pins]]] \n] {
        if {[lindex $line 0] eq "pin"} { dict set P [lindex $line 1] [lrange $line 2 end] }
        if {[lindex $line 0] eq "rows"} { set rows [lrange $line 1 end] }
    }
    set C [dict create]
    foreach k {tt ss ff} { dict set C $k [readdata [file join $mb char $k.data]] }
    set L {}
    lappend L "# $TOP -- 8-lane 1.8 V to 3.3 V synchroniser bank" ""
    lappend L "!\[layout\](img/$TOP.png)" ""
    lappend L "Eight lanes of \`acrosync_hv__sync2_1\` (two-stage level-converting synchroniser:" \
        "an SPFF first stage sampling D and CLK at 0..VDDL on NMOS gates, one static" \
        "master-slave stage on VPWR): **Q\[i\] = D\[i\] two rising CLK edges later**, Q at 0..VPWR." \
        "Tiled by \`acro::macro::tile\` (flow/macro/x8.tcl, Magic batch) from the built cells;" \
        "its lane parameter selects \`sync3_1\` (\`acrosync_x8_s3\`, checked by DRC and LVS)." ""
    lappend L "## Floorplan" ""
    lappend L "| | |" "|---|---|"
    lappend L "| size | [format %.3f $w] x [format %.3f $h] um = **[format %.1f $area] um^2** |"
    set rr [lsort -unique [lmap r $rows {join $r " | "}]]
    lappend L "| rows | $NL, each \`[join $rr {`, `}]\`, odd rows mirrored (MX), rails shared |"
    set lu [gets [set ch [open [file join $mb res lu.res]]]]; close $ch
    regexp {farthest <= ([0-9.]+) um} $lu -> far
    lappend L "| taps | a tap cell at both ends of every row, plus the lanes' own tap columns; farthest diffusion from a tap <= $far um (LU.2/LU.3: 15 um) |"
    lappend L "| CLK | met2 spine [format %.2f [expr {[lindex [dict get $P CLK] 5]-[lindex [dict get $P CLK] 3]}]] um wide over the lanes' CLK pins (via1 on each), from the bottom edge |"
    lappend L "| D\[i\], Q\[i\] | met3 from the left edge (D) / to the right edge (Q), via1+via2 onto the lane's met1 pin |"
    lappend L "| VPWR, VGND | met2 straps at both ends, via1 on every rail of their net |"
    lappend L "| VDDL | **none**: no cell of the design needs VDDL (sync2_1 has no VDDL pin; each lane level-shifts its clock internally, CKD/N3 at 0..VPWR from its own front end), so the macro has no VDDL pin or strap |" ""
    # area against the kit
    set kls 86.0; set kff 48.8
    set kit [expr {$NL * ($kls + 2*$kff)}]
    lappend L "Area against the kit's thick-oxide way of doing it, 8 x (hvl \`lsbuflv2hv_1\` $kls um^2 +" \
        "2 x hvl \`dfxtp_1\` $kff um^2) = [format %.1f $kit] um^2 (kit areas as quoted in issue 4; the hvl library is" \
        "not installed here, so they are numbers only): this macro is [format %.1f $area] um^2, [format %.2f [expr {$area/$kit}]] x." \
        "Per lane [format %.1f [expr {$area/$NL}]] um^2 against [format %.1f [expr {$kls + 2*$kff}]] um^2." ""
    # pins
    lappend L "## Pins" ""
    lappend L "| pin | direction | layer | swing | capacitance tt / ss / ff (fF) |" "|---|---|---|---|---|"
    set cc {}
    foreach k {tt ss ff} {
        lassign [dict get $C $k head] vp vl
        lassign [dict get [dict get $C $k] ccap] qr qf
        lappend cc [format %.1f [expr {max(abs($qr),abs($qf))/$vl*1e15}]]
    }
    lappend L "| CLK | input | met2 | 0..VDDL | [join $cc { / }] |"
    set dmin {}; set dmax {}
    foreach k {tt ss ff} {
        lassign [dict get $C $k head] vp vl
        set a {}
        for {set i 0} {$i < $NL} {incr i} { lassign [dict get [dict get $C $k] dcap $i] qr qf; lappend a [expr {max(abs($qr),abs($qf))/$vl*1e15}] }
        lappend dmin [format %.1f [tcl::mathfunc::min {*}$a]]; lappend dmax [format %.1f [tcl::mathfunc::max {*}$a]]
    }
    lappend L "| D\[0..7\] | input | met3 | 0..VDDL | [join [lmap a $dmin b $dmax {expr {"$a-$b"}}] { / }] |"
    lappend L "| Q\[0..7\] | output | met3 | 0..VPWR | - |"
    lappend L "| VPWR, VGND | supply | met2 | 3.3 V nominal | - |" ""
    lappend L "D\[i\] includes its met3 wire (and the coupling to its neighbours' wires, charged alike in the measurement)."
    lappend L ""
    # timing
    lappend L "## Timing (Liberty: views/${TOP}__<corner>.lib)" ""
    lappend L "CLK and D at 0..VDDL with 0.15 ns slew; CLK->Q at [format %.0f [expr {$::acro::quote_load*1000}]] fF, worst lane; setup and hold of a rising / falling D, worst lane." ""
    lappend L "| corner | VPWR / VDDL | CLK->Q rise / fall | Q slew rise / fall | setup rise / fall | hold rise / fall | lanes' CLK->Q spread |" "|---|---|---|---|---|---|---|"
    foreach k {tt ss ff} {
        set D [dict get $C $k]
        lassign [dict get $D head] vp vl
        foreach v {dr df tr tf sr sf hr hf} { set $v {} }
        for {set i 0} {$i < $NL} {incr i} {
            lassign [dict get $D ckq [list $::acro::quote_load $i]] a b e g
            lappend dr $a; lappend tr $b; lappend df $e; lappend tf $g
            foreach t {sr sf hr hf} { lappend $t [lindex [dict get $D bis [list $t $i]] 2] }
        }
        set mx {{l} {expr {[tcl::mathfunc::max {*}$l]*1e9}}}
        set mn {{l} {expr {[tcl::mathfunc::min {*}$l]*1e9}}}
        set spread [expr {max([apply $mx $dr]-[apply $mn $dr], [apply $mx $df]-[apply $mn $df])}]
        lappend L [format "| %s | %.2f / %.2f V | %.3f / %.3f ns | %.3f / %.3f ns | %.3f / %.3f ns | %.3f / %.3f ns | %.0f ps |" $k $vp $vl \
            [apply $mx $dr] [apply $mx $df] [apply $mx $tr] [apply $mx $tf] \
            [apply $mx $sr] [apply $mx $sf] [apply $mx $hr] [apply $mx $hf] [expr {$spread*1e3}]]
    }
    lappend L "" "Criterion for setup and hold: the edge captures the new value over the complement stored before it (seen at Q one edge later). A synchroniser's Q does not move with a late first-stage decision, so no CLK->Q pushout criterion applies, and a rising D's setup and hold bound one capture instant: the end of the SPFF's sampling window, after the CLK edge (negative setup, setup + hold about zero). A falling D is captured through the reset path, whose instant lies between its setup and hold. Data that change at those instants are what the second stage resolves; the Verilog model's \$setuphold takes the larger of rise and fall." ""
    # clock spine choice
    set ct [lindex $cc 0]
    lassign [dict get $C tt head] vpt vlt
    set clen [expr {[lindex [dict get $P CLK] 6]-[lindex [dict get $P CLK] 4]}]
    set cwid [expr {[lindex [dict get $P CLK] 5]-[lindex [dict get $P CLK] 3]}]
    set rsq 0.125
    set rsp [expr {$rsq * $clen / $cwid}]
    set lsd [acro::lib_lookup $celllib acrosync_hv__lsclk_1 X A cell_rise $::acro::quote_slew [expr {[acro::lib_pin_cap $celllib acrosync_hv__clkbuf_4 A]}]]
    set cbd [acro::lib_lookup $celllib acrosync_hv__clkbuf_4 X A cell_rise $::acro::quote_slew [expr {$ct*1e-3}]]
    set cbs [acro::lib_lookup $celllib acrosync_hv__clkbuf_4 X A rise_transition $::acro::quote_slew [expr {$ct*1e-3}]]
    lappend L "## Clock: a low-swing spine straight to the lanes" ""
    lappend L "The lanes' CLK pins drive NMOS gates only (sync2_1 makes its full-swing CKD/N3 inside), so the"
    lappend L "macro takes CLK at 0..VDDL and runs it on one met2 spine to the 8 CLK pins, unbuffered. Numbers:" ""
    lappend L [format "- CLK pin capacitance %s fF (tt / ss / ff, by charge on the extracted macro): a light load for a 1.8 V core clock driver; the energy of the spine and gates is C x VDDL^2 = %.0f fJ per cycle at tt." [join $cc { / }] [expr {$ct*$vlt*$vlt}]]
    lappend L [format "- spine %.1f um x %.2f um of met2: %.0f squares, about %.0f ohm at the kit's 0.125 ohm/sq, so R x C = %.2f ps: every lane sees the pin's edge (the extraction is capacitive only; this bounds what it leaves out)." $clen $cwid [expr {$clen/$cwid}] $rsp [expr {$rsp*$ct*1e-3}]]
    lappend L "- the lanes' CLK->Q agree within the spread column above (and in the post-layout run below), so the lanes are clocked alike."
    lappend L [format "- the buffered alternative, our lsclk_1 (VDDL -> VPWR) into clkbuf_4 driving the same pins, would add %.3f + %.3f ns of insertion delay at tt (clkbuf_4 output slew %.3f ns), a VDDL pin with met2/met3 straps, and charge the spine at VPWR: %.0f fJ per cycle for the spine alone (C x VPWR^2) before the two cells' own energy." $lsd $cbd $cbs [expr {$ct*$vpt*$vpt}]]
    lappend L "- so: no buffer and no level shifter on the clock; the macro has no VDDL pin." ""
    # post-layout simulation
    lappend L "## Post-layout simulation (reports/macro_x8.txt, make test compares it)" ""
    lappend L "\`\`\`" {*}[split [string trim [slurp [file join $mb report.txt]]] \n] "\`\`\`" ""
    lappend L "## Checks (make stage-macro)" ""
    foreach {r what} {magic_drc "Magic drc(full)" klayout_drc "KLayout sky130A_mr.drc (feol, beol, offgrid)" lvs "netgen LVS against macro/acrosync_x8.cdl" \
                      lu "latch-up tap distance" s3_magic_drc "sync3_1 variant: Magic drc(full)" s3_klayout_drc "sync3_1 variant: KLayout" s3_lvs "sync3_1 variant: LVS"} {
        set f [file join $mb res $r.res]
        set l [expr {[file exists $f] ? [gets [set ch [open $f]]] : "MISSING"}]; catch {close $ch}
        lappend L "- $what: [string map [list [file normalize $mb]/ {}] $l]"
    }
    lappend L "" "Damaged copies that must fail LVS and the simulation: tests/cases/macro_swap_d_clk (D and CLK swapped on every lane's SPFF stage), tests/cases/macro_feedback_cut (the Q-to-NOR conditional-capture feedback cut)."
    set f [open $out w]; puts $f [join $L \n]; close $f
}
