# acrosync_hv block stage: result files (first word PASS or FAIL), as
# flow/check.tcl writes them, and the damaged cases of the block.
#   tclsh flow/block/res.tcl synth  STAT FLOPS RES
#   tclsh flow/block/res.tcl place  DEF LEF ORREPORT RES
#   tclsh flow/block/res.tcl route  ORLOG DRCRPT RES
#   tclsh flow/block/res.tcl lvs    REPORT RES
#   tclsh flow/block/res.tcl sta    LOG RES
#   tclsh flow/block/res.tcl damage CASEDIR BLOCKDIR RES   (env: ACRO_CDL, ACRO_ROOT)
set root [file normalize [file join [file dirname [info script]] .. ..]]

source [file join $root flow result.tcl]
proc slurp {f} { set ch [open $f]; set t [read $ch]; close $ch; return $t }
proc need {f res} { if {![file exists $f]} { result $res 0 "not produced: $f"; exit 0 } }

# netgen's verdict, as flow/check.tcl lvs reads it
proc lvs_verdict {txt} {
    set uniq [regexp {Final result:\s*\n?\s*Circuits match uniquely\.} $txt]
    set prop [regexp -nocase {property errors} $txt]
    set mism [regexp {Final result:.*(do not match|mismatch|failed)} $txt]
    return [list [expr {$uniq && !$prop && !$mism}] \
        "[expr {$uniq ? {circuits match uniquely} : {no unique match}}][expr {$prop ? {, property errors} : {}}][expr {$mism ? {, mismatch} : {}}]"]
}

switch -- [lindex $argv 0] {
    synth {
        lassign [lrange $argv 1 end] stat flops res
        need $stat $res
        set st [slurp $stat]
        set ours [lsort -unique [regexp -all -inline {acrosync_hv__\w+} $st]]
        set other [lsort -unique [regexp -all -inline {\$_\w+_|\$\w+} $st]]
        regexp {(\d+)\s+[0-9.Ee+]+\s+cells} $st -> n
        regexp {Chip area for module '\\block':\s*([0-9.]+)} $st -> area
        set ff [string trim [slurp $flops]]
        set ok [expr {$ours ne {} && $other eq {}}]
        result $res $ok "yosys abc -liberty: $n cells, [format %.1f $area] um2, [llength $ours] of our cells[expr {$other ne {} ? ", unmapped: $other" : ""}]; [expr {$ff ? {register stage: flip-flops} : {register stage: pass-through (no flip-flop Liberty yet)}}]"
    }
    place {
        # every row cell of the library in the block; taps <= 12 um apart in
        # every row with one at each row end, except where exactly one wide
        # cell (the register column) fills the gap; signal pins on their
        # layer's tracks
        lassign [lrange $argv 1 end] def lef orrep res
        need $def $res
        set d [slurp $def]
        set lib [regexp -all -inline {MACRO acrosync_hv__\w+} [slurp $lef]]
        set lib [lmap m $lib {lindex $m 1}]
        set size [dict create]
        foreach line [split [slurp $lef] \n] {
            if {[regexp {^MACRO (\S+)} $line -> m]} continue
            if {[regexp {^\s*SIZE ([0-9.]+) BY} $line -> w]} { dict set size $m $w }
        }
        set used [dict create]
        set rows [dict create]
        set at [dict create]
        foreach line [split $d \n] {
            if {![regexp {^\s*- \S+ (acrosync_hv__\w+) .*\m(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)} $line -> master x y]} continue
            dict incr used $master
            if {$master eq "acrosync_hv__tap"} { dict lappend rows $y $x } else { dict set at "$x $y" $master }
        }
        set missing [lmap m $lib { expr {[dict exists $used $m] ? [continue] : [string map {acrosync_hv__ {}} $m]} }]
        regexp {UNITS DISTANCE MICRONS (\d+)} $d -> dbu
        # row extents
        set worst 0.0; set widest 0.0; set ends 1
        foreach {- rx ry n step} [regexp -all -inline {\nROW \S+ \S+ (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+)} $d] {
            set xs [lsort -integer [expr {[dict exists $rows $ry] ? [dict get $rows $ry] : {}}]]
            set tapw [expr {int(round(0.96 * $dbu))}]
            if {$xs eq {} || [lindex $xs 0] != $rx || [lindex $xs end] + $tapw != $rx + $n * $step} { set ends 0 }
            for {set i 1} {$i < [llength $xs]} {incr i} {
                set xa [lindex $xs $i-1]; set xb [lindex $xs $i]
                set g [expr {($xb - $xa) / double($dbu)}]
                # a wide cell filling the gap between two taps exactly
                set k "[expr {$xa + $tapw}] $ry"
                if {[dict exists $at $k] && abs([dict get $size [dict get $at $k]] * $dbu - ($xb - $xa - $tapw)) < 1} {
                    if {$g > $widest} { set widest $g }
                    continue
                }
                if {$g > $worst} { set worst $g }
            }
        }
        # tracks per layer and direction
        set tr [dict create]
        foreach {- dir start step layer} [regexp -all -inline {\nTRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+) ;} $d] {
            dict set tr $layer $dir [list $start $step]
        }
        set offgrid {}; set npins 0
        foreach {- pin layer x0 y0 x1 y1 px py} [regexp -all -inline {\n\s*- (\S+) \+ NET \S+ \+ DIRECTION \S+ \+ USE SIGNAL\s+\+ PORT\s+\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s+\+ PLACED \( (-?\d+) (-?\d+) \)} $d] {
            incr npins
            set cx [expr {$px + ($x0 + $x1) / 2}]; set cy [expr {$py + ($y0 + $y1) / 2}]
            # a vertical layer's pin sits on an X track, a horizontal one on a Y track
            set dir [expr {abs($x1 - $x0) < abs($y1 - $y0) ? "X" : "Y"}]
            lassign [dict get $tr $layer $dir] s st
            set c [expr {$dir eq "X" ? $cx : $cy}]
            if {($c - $s) % $st != 0} { lappend offgrid $pin }
        }
        set ok [expr {$missing eq {} && $worst <= 12.0 && $ends && $offgrid eq {} && $npins > 0}]
        set rep [slurp $orrep]
        regexp {utilisation (\S+)} $rep -> util
        regexp {core (\S+) x (\S+) um} $rep -> cw ch
        result $res $ok "[llength $lib] of [llength $lib] row cells placed[expr {$missing ne {} ? " -- missing: $missing" : ""}]; taps at most [format %.2f $worst] um apart[expr {$widest > 0 ? " (wide cells between taps up to [format %.2f $widest] um)" : ""}][expr {$ends ? ", one at each row end" : ", ROW ENDS WITHOUT TAP"}]; $npins signal pins[expr {$offgrid ne {} ? " OFF TRACK: $offgrid" : " on tracks"}]; core [format %.2f $cw] x [format %.2f $ch] um, utilisation $util %"
    }
    route {
        lassign [lrange $argv 1 end] log rpt res
        need $log $res
        set l [slurp $log]
        set v [regexp -all -inline {Number of violations = (\d+)} $l]
        set last [expr {$v eq {} ? "" : [lindex $v end]}]
        set done [regexp {Complete detail routing} $l]
        set nrpt [expr {[file exists $rpt] ? [regexp -all {violation type} [slurp $rpt]] : -1}]
        set err [regexp -line {^(\[ERROR|Error)} $l]
        set ok [expr {$done && $last eq "0" && $nrpt == 0 && !$err}]
        regexp {Total wire length = (\d+)} [string range $l [string last "Total wire length =" $l] end] -> wl
        result $res $ok "detailed route [expr {$done ? {complete} : {NOT complete}}], [expr {$last eq {} ? {?} : $last}] violations (report: $nrpt)[expr {[info exists wl] ? ", wire $wl um" : ""}][expr {$err ? {, OpenROAD errors} : {}}]"
    }
    lvs {
        lassign [lrange $argv 1 end] rep res
        need $rep $res
        lassign [lvs_verdict [slurp $rep]] ok why
        result $res $ok "netgen block (merged GDS, Magic extraction) vs routed Verilog + CDL: $why"
    }
    sta {
        lassign [lrange $argv 1 end] log res
        need $log $res
        set l [slurp $log]
        set errs [regexp -all -inline -line {^(?:Error|Warning)[: ].*$} $l]
        set ok 1; set why {}
        if {$errs ne {}} { set ok 0; lappend why "errors/warnings: [lrange $errs 0 2]" }
        # drivers without parasitics (the supplies carry none)
        if {[regexp {Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)} $l -> nu names]} {
            set open {}
            regexp -line {^Open output pins: (.*)$} $l -> open
            set sig [lmap n $names { expr {$n in {VPWR VGND VDDL} || $n in $open ? [continue] : $n} }]
            if {$sig ne {}} { set ok 0; lappend why "unannotated: [lrange $sig 0 4]" }
        } else { set ok 0; lappend why "no parasitic annotation report" }
        if {![regexp {worst slack max (-?[0-9.]+)} $l -> setup] || ![regexp {worst slack min (-?[0-9.]+)} $l -> hold]} {
            result $res 0 "no slack reported [join $why {; }]"; exit 0
        }
        if {$setup <= 0} { set ok 0 }
        if {$hold <= 0} { set ok 0 }
        result $res $ok "OpenSTA (tt Liberty, routed netlist, OpenRCX SPEF): setup slack $setup ns, hold slack $hold ns[expr {$why ne {} ? " -- [join $why {; }]" : ""}]"
    }
    damage {
        # a damaged copy of a block output must fail its check
        #   case.tcl:  check lvs|drc ; for lvs  netlist {from to} (one string
        #   replacement in block_pg.v); for drc  paint {layer x0 y0 x1 y1} (um,
        #   added to the merged GDS by Magic); expect FAIL.  FAIL counts only
        #   as the named failure (lvs: "do not match"; drc: both tools report
        #   the painted layer's rules), as a tool that did not run fails too
        lassign [lrange $argv 1 end] cdir blk res
        set name [file tail $cdir]
        set c [dict create]
        foreach line [split [slurp [file join $cdir case.tcl]] \n] {
            if {[regexp {^\s*(#|$)} $line]} continue
            dict set c [lindex $line 0] [lrange $line 1 end]
        }
        set out [file join $blk damage $name]
        file delete -force $out; file mkdir $out
        set pdk [file join $::env(PDK_ROOT) sky130A]
        switch -- [dict get $c check] {
            lvs {
                set v [slurp [file join $blk block_pg.v]]
                lassign [dict get $c netlist] from to
                set k [string first $from $v]
                if {$k < 0} { result $res 0 "case $name: '$from' not in block_pg.v (damage applied nowhere)"; exit 0 }
                set v [string replace $v $k [expr {$k + [string length $from] - 1}] $to]
                set ch [open [file join $out block_pg.v] w]; puts -nonewline $ch $v; close $ch
                set env(ACRO_LAYOUT) [file join $blk block.lvs.spice]
                set env(ACRO_VERILOG) [file join $out block_pg.v]
                set env(ACRO_SETUP) [file join $pdk libs.tech netgen sky130A_setup.tcl]
                set rep [file join $out lvs.report]
                set env(ACRO_REPORT) $rep
                catch {exec netgen -batch source [file join $root flow block lvs.tcl] > [file join $out lvs.log] 2>@1}
                if {![file exists $rep]} { result $res 0 "damaged case $name: netgen wrote no report (see [file join $out lvs.log]) -> not run, MISSED"; exit 0 }
                set txt [slurp $rep]
                lassign [lvs_verdict $txt] ok why
                # caught only on netgen's final result "do not match": a netgen
                # that could not read the damaged netlist fails too, for nothing
                set got [expr {$ok ? "PASS" : [regexp {Final result:\s*(Netlists|Circuits) do not match} $txt] ? "FAIL" : "FAIL?"}]
                set what "netlist '$from' -> '$to': lvs $got ($why[expr {$got eq "FAIL?" ? "; final result is not 'do not match', see $rep" : ""}])"
            }
            drc {
                set env(ACRO_DO) paint
                set env(ACRO_OUT) $out
                set env(ACRO_GDSIN) [file join $blk block.gds]
                set env(ACRO_PAINT) [lindex [dict get $c paint] 0]
                set layer [lindex $env(ACRO_PAINT) 0]
                # the rule family a shape on the painted layer must break, as
                # Magic's why tag and the kit deck's category name it
                set fam [dict create metal1 {met1. m1.}]
                if {![dict exists $fam $layer]} { result $res 0 "case $name: no rule family known for layer $layer (flow/block/res.tcl)"; exit 0 }
                lassign [dict get $fam $layer] mtag ktag
                catch {exec magic -dnull -noconsole -rcfile [file join $pdk libs.tech magic sky130A.magicrc] \
                           [file join $root flow block magic.tcl] > [file join $out magic.log] 2>@1}
                catch {exec tclsh [file join $root flow check.tcl] magicdrc [file join $out block.magic_drc] [file join $out magic_drc.res]}
                catch {exec tclsh [file join $root flow check.tcl] klayout [file join $out block.gds] block [file join $out klayout_drc.res]}
                set gm [firstline [file join $out magic_drc.res] none]
                set gk [firstline [file join $out klayout_drc.res] none]
                # caught only when both tools ran to their report and name the
                # layer's rule: a tool that did not run also writes FAIL
                set mhit [expr {[regexp {^FAIL magic drc\(full\) ([0-9]+) errors} $gm -> nm] && $nm > 0
                                && [string first "($mtag" [slurp [file join $out block.magic_drc]]] >= 0}]
                set khit 0
                if {[regexp {^FAIL klayout sky130A_mr\.drc \(.*\) ([0-9]+) items -- (.*)$} $gk -> nk cats] && $nk > 0} {
                    foreach k $cats { if {[string match $ktag* $k]} { set khit 1 } }
                }
                set pm [string match PASS* $gm]; set pk [string match PASS* $gk]
                set got [expr {$mhit && $khit ? "FAIL" : $pm && $pk ? "PASS" : "FAIL?"}]
                set what "paint [lindex [dict get $c paint] 0]: magic: $gm; klayout: $gk[expr {$got eq "FAIL?" ? " (not both a $mtag/$ktag* finding of a finished run)" : ""}]"
            }
            default { result $res 0 "case $name: unknown check"; exit 0 }
        }
        set ok [expr {$got eq [lindex [dict get $c expect] 0]}]
        result $res $ok "damaged case $name: $what -> [expr {$ok ? {caught} : {MISSED}}]"
    }
    default { puts stderr "usage: see the header of flow/block/res.tcl"; exit 2 }
}
