# Stage 'orfs': judge an ORFS run of block/orfs.mk on platform/acrosync_hv.
# Each subcommand writes one result file "PASS|FAIL <detail>".
#   tclsh flow/orfs.tcl flow   RUN ORFSLOG RES    6_final.gds/.odb/.def written, every
#                                                 LEF cell merged from its GDS
#   tclsh flow/orfs.tcl route  RUN RES            zero detailed-route violations
#   tclsh flow/orfs.tcl drcpins GDS OUT RES       OUT: a copy of GDS with every pin
#                                                 shape (L/16) added to its drawing layer
#                                                 (L/20); the kit's KLayout deck on it
#   tclsh flow/orfs.tcl cells  RUN LEF RES ?DEF?  every row cell of the library (every
#                                                 MACRO of LEF, so every cell of the
#                                                 synthesised netlist) in 6_final.def
#   tclsh flow/orfs.tcl damage CASEDIR RUN LEF OUTDIR RES   a damaged copy must fail
# RUN is ORFS's design folder suffix: WORK_HOME/{results,logs,reports}/acrosync_hv/block/base.
set root [file normalize [file join [file dirname [info script]] ..]]

proc result {file ok msg} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts $f "[expr {$ok ? {PASS} : {FAIL}}] $msg"; close $f
    puts "[file rootname [file tail $file]] [expr {$ok ? {PASS} : {FAIL}}] $msg"
}
proc slurp {f} { set ch [open $f]; set t [read $ch]; close $ch; return $t }
proc firstline {f} {
    if {![file exists $f]} { return "none" }
    set ch [open $f]; set l [gets $ch]; close $ch; return $l
}
proc dir {run kind} {
    lassign $run work sub
    return [file join $work $kind $sub]
}

# the cells check on a DEF: {ok message}
proc cells_of {def lef synth} {
    set lib [lmap m [regexp -all -inline {\nMACRO acrosync_hv__\w+} [slurp $lef]] { lindex $m 1 }]
    if {![llength $lib]} { return {0 "no MACRO in the LEF"} }
    set used [dict create]
    set in 0; set seen 0
    foreach line [split [slurp $def] \n] {
        if {[regexp {^COMPONENTS \d+ ;} $line]} { set in 1; set seen 1; continue }
        if {[regexp {^END COMPONENTS} $line]} { set in 0; continue }
        if {$in && [regexp {^\s*-\s+\S+\s+(acrosync_hv__\w+)} $line -> m]} { dict incr used $m }
    }
    if {!$seen} { return {0 "no COMPONENTS in the DEF"} }
    set want $lib
    # cells of the synthesised netlist (not in the LEF: an unknown master)
    set syn {}
    if {$synth ne "" && [file exists $synth]} {
        set syn [lsort -unique [regexp -all -inline {acrosync_hv__\w+} [slurp $synth]]]
        foreach m $syn { if {$m ni $want} { lappend want $m } }
    }
    set missing [lmap m $want { expr {[dict exists $used $m] ? [continue] : [string map {acrosync_hv__ {}} $m]} }]
    set msg "[dict size $used] of [llength $lib] row cells in 6_final.def ([llength $syn] cells in the synthesised netlist)"
    if {[llength $missing]} { append msg " -- missing: [join $missing { }]" }
    return [list [expr {![llength $missing]}] $msg]
}

# the last "Number of violations" of the detailed router and its DRC report
proc route_of {log rpt} {
    if {![file exists $log]} { return [list 0 "no detailed-route log"] }
    set v [regexp -all -inline {Number of violations = (\d+)} [slurp $log]]
    if {![llength $v]} { return [list 0 "the detailed router reported no violation count"] }
    set n [lindex $v end]
    # a router that wrote no report has not shown 0 violations
    if {![file exists $rpt]} { return [list 0 "detailed route: $n violations (log), no [file tail $rpt]"] }
    set r [regexp -all -line {^\s*violation type:} [slurp $rpt]]
    return [list [expr {$n == 0 && $r == 0}] "detailed route: $n violations (log), $r in [file tail $rpt]"]
}

switch -- [lindex $argv 0] {
    flow {
        lassign [lrange $argv 1 end] work log res
        set run [list $work acrosync_hv/block/base]
        set r [dir $run results]
        set miss {}
        foreach f {6_final.gds 6_final.odb 6_final.def} {
            if {![file exists [file join $r $f]] || [file size [file join $r $f]] == 0} { lappend miss $f }
        }
        if {[llength $miss]} {
            set why ""
            if {[file exists $log]} {
                set why [lsearch -all -inline -regexp [split [slurp $log] \n] {ERROR|Error}]
                set why [join [lrange $why 0 1] "; "]
            }
            result $res 0 "ORFS did not write [join $miss {, }][expr {$why ne {} ? " -- $why" : {}}]"
            exit 0
        }
        # def2stream: every LEF cell replaced by its GDS, nothing left over
        set m [file join [dir $run logs] 6_1_merge.log]
        set ok [expr {[file exists $m] && [regexp {All LEF cells have matching GDS} [slurp $m]]
                      && [regexp {No orphan cells} [slurp $m]]}]
        result $res $ok "6_final.gds, 6_final.odb, 6_final.def written[expr {$ok ? {; every LEF cell merged from our GDS} : {; but the merge did not find every cell's GDS (6_1_merge.log)}}]"
    }
    route {
        lassign [lrange $argv 1 end] work res
        set run [list $work acrosync_hv/block/base]
        lassign [route_of [file join [dir $run logs] 5_2_route.log] [file join [dir $run reports] 5_route_drc.rpt]] ok msg
        result $res $ok $msg
    }
    drcpins {
        lassign [lrange $argv 1 end] gds out res
        file mkdir [file dirname $out]
        file delete -force $out
        if {![file exists $gds]} { result $res 0 "not produced: $gds"; exit 0 }
        catch {exec klayout -b -r [file join $root flow orfs_pins.py] -rd gds=$gds -rd out=$out 2>@1} log
        if {![file exists $out]} { result $res 0 "the copy with pins on drawing layers was not written: $log"; exit 0 }
        catch {exec tclsh [file join $root flow check.tcl] klayout $out block $res}
        set g [firstline $res]
        result $res [string match PASS* $g] "pins on drawing layers ([string trim $log]): [lrange $g 1 end]"
    }
    cells {
        lassign [lrange $argv 1 end] work lef res def
        set run [list $work acrosync_hv/block/base]
        if {$def eq ""} { set def [file join [dir $run results] 6_final.def] }
        if {![file exists $def]} { result $res 0 "not produced: $def"; exit 0 }
        lassign [cells_of $def $lef [file join [dir $run results] 1_2_yosys.v]] ok msg
        result $res $ok $msg
    }
    damage {
        # case.tcl:  check drc|cells|route; drc: box {LAYER/DT,x0,y0,x1,y1} (um,
        # added by KLayout to a copy of 6_final.gds) and optionally rules {..}
        # that must be among the items; cells: def {from to} (the last
        # occurrence replaced in a copy of 6_final.def); route: log {from to}
        # (in a copy of 5_2_route.log); expect FAIL
        lassign [lrange $argv 1 end] cdir work lef out res
        set run [list $work acrosync_hv/block/base]
        set name [file tail $cdir]
        set c [dict create]
        foreach line [split [slurp [file join $cdir case.tcl]] \n] {
            if {[regexp {^\s*(#|$)} $line]} continue
            dict set c [lindex $line 0] [lrange $line 1 end]
        }
        file delete -force $out; file mkdir $out
        proc replaced {src dst spec name res} {
            lassign $spec from to
            set v [slurp $src]
            set k [string last $from $v]
            if {$k < 0} { result $res 0 "case $name: '$from' not in [file tail $src] (damage applied nowhere)"; exit 0 }
            set v [string replace $v $k [expr {$k + [string length $from] - 1}] $to]
            set ch [open $dst w]; puts -nonewline $ch $v; close $ch
        }
        set extra 1
        switch -- [lindex [dict get $c check] 0] {
            drc {
                set gds [file join [dir $run results] 6_final.gds]
                if {![file exists $gds]} { result $res 0 "case $name: no 6_final.gds"; exit 0 }
                set box [lindex [dict get $c box] 0]
                catch {exec klayout -b -r [file join $root flow orfs_pins.py] -rd gds=$gds \
                           -rd out=[file join $out 6_final.gds] -rd box=$box 2>@1} log
                if {![file exists [file join $out 6_final.gds]]} { result $res 0 "case $name: damaged copy not written: $log"; exit 0 }
                catch {exec tclsh [file join $root flow check.tcl] klayout [file join $out 6_final.gds] block [file join $out klayout_drc.res]}
                set g [firstline [file join $out klayout_drc.res]]
                set got [lindex $g 0]
                if {[dict exists $c rules]} {
                    foreach r [lindex [dict get $c rules] 0] {
                        if {[string first $r $g] < 0} { set extra 0 }
                    }
                }
                set what "box $box: klayout: $g"
            }
            cells {
                set def [file join $out 6_final.def]
                replaced [file join [dir $run results] 6_final.def] $def [lindex [dict get $c def] 0] $name $res
                lassign [cells_of $def $lef [file join [dir $run results] 1_2_yosys.v]] ok msg
                set got [expr {$ok ? "PASS" : "FAIL"}]
                set what "def '[lindex [dict get $c def] 0 0]' -> '[lindex [dict get $c def] 0 1]': $got $msg"
            }
            route {
                set log [file join $out 5_2_route.log]
                replaced [file join [dir $run logs] 5_2_route.log] $log [lindex [dict get $c log] 0] $name $res
                # the damage is in the log alone: without the report the check fails for that
                set rpt [file join [dir $run reports] 5_route_drc.rpt]
                if {![file exists $rpt]} { result $res 0 "case $name: no [file tail $rpt] of the good run (damage not judged)"; exit 0 }
                lassign [route_of $log $rpt] ok msg
                set got [expr {$ok ? "PASS" : "FAIL"}]
                set what "route log: $got $msg"
            }
            default { result $res 0 "case $name: unknown check"; exit 0 }
        }
        set ok [expr {$got eq [lindex [dict get $c expect] 0] && $extra}]
        result $res $ok "damaged case $name: $what -> [expr {$ok ? {caught} : {MISSED}}]"
    }
    default { puts stderr "usage: see the header of flow/orfs.tcl"; exit 2 }
}
