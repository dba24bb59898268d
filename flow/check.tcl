# acrosync_hv check helpers (tclsh).  Each writes a one-line result file
# "PASS|FAIL <detail>" and never decides from a tool's exit code alone.
#   tclsh flow/check.tcl env
#   tclsh flow/check.tcl magicdrc  DRCFILE RES
#   tclsh flow/check.tcl klayout   GDS TOP RES
#   tclsh flow/check.tcl lvs       SPICE TOP CDL SUBCKT RES
#   tclsh flow/check.tcl rows      CELL CELLS...      (abutment array rows)
#   tclsh flow/check.tcl report    BUILD CELLS...
#   tclsh flow/check.tcl tally     OUT.count RES...   (a stage of mk/*.mk)
#   tclsh flow/check.tcl summary   BUILD ?STAGE...? -- CELL...
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]

source [file join $root flow result.tcl]
proc need_pdk {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
        set now [expr {[info exists env(PDK_ROOT)] ? "PDK_ROOT=$env(PDK_ROOT) holds no sky130A" : "PDK_ROOT is not set"}]
        puts stderr "$now: export PDK_ROOT=<the folder that holds sky130A> (the kit's install root) and run make again"
        exit 2
    }
    return [file join $env(PDK_ROOT) sky130A]
}

# cells x checks: one line per cell -- area, Magic/KLayout DRC counts between
# taps, LVS, post-layout tt/ss, the abutment arrays' DRC counts, worst
# delay; with views, the cell's view checks (BUILD/CELL/res/views.res, written
# by flow/viewcheck.tcl).  Returns {lines fails total} over the cell checks.
proc cnt {l} { if {[regexp {(\d+) (errors|items)} $l -> n]} { return $n } ; return [lindex $l 0] }
proc dly {l} {
    if {[regexp {worst delay ([0-9.]+) ps} $l -> d]} { return ${d}ps }
    if {[regexp {worst CLK-to-Q ([0-9.]+) ps} $l -> d]} { return ${d}ps }
    return "-"
}
proc cell_table {build cells views} {
    set checks $::cellchecks
    set fails 0
    set fmt "%-11s %8s %-9s %-9s %-5s %-5s %-5s %-6s %-6s %-18s"
    set head [list cell area_um2 drc_magic drc_klay lvs tt ss arr_mg arr_kl "worst dly tt/ss"]
    if {$views} { append fmt " %s"; lappend head views }
    set lines [list [string trimright [format $fmt {*}$head]]]
    foreach c $cells {
        set r {}
        foreach k $checks {
            set l [firstline [file join $build $c res $k.res]]
            dict set r $k $l
            if {![string match PASS* $l]} { incr fails }
        }
        set pf [file join $build $c acrosync_hv__$c.pins]
        set area "-"
        if {[file exists $pf]} { set l [firstline $pf]; set area [format %.2f [expr {[lindex $l 1]*[lindex $l 2]}]] }
        set row [list $c $area \
            [cnt [dict get $r magic_drc]] [cnt [dict get $r klayout_drc]] \
            [lindex [dict get $r lvs] 0] [lindex [dict get $r sim_tt] 0] [lindex [dict get $r sim_ss] 0] \
            [cnt [dict get $r arr_magic_drc]] [cnt [dict get $r arr_klayout_drc]] \
            "[dly [dict get $r sim_tt]]/[dly [dict get $r sim_ss]]"]
        if {$views} { lappend row [lrange [firstline [file join $build $c res views.res]] 0 1] }
        lappend lines [string trimright [format $fmt {*}$row]]
    }
    return [list $lines $fails [expr {[llength $cells] * [llength $checks]}]]
}

switch -- [lindex $argv 0] {
    env {
        set miss {}
        foreach t {magic netgen klayout ngspice iverilog vvp yosys openroad sta} {
            if {[auto_execok $t] eq ""} { lappend miss $t }
        }
        if {$miss ne {}} {
            puts stderr "missing tools on PATH: [join $miss {, }] -- install them (the chip machine image has all of them)"
            exit 2
        }
        set pdk [need_pdk]
        foreach f {libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl
                   libs.tech/klayout/drc/sky130A_mr.drc libs.tech/combined/sky130.lib.spice} {
            if {![file exists [file join $pdk $f]]} {
                puts stderr "PDK_ROOT/sky130A lacks $f: reinstall sky130A or fix PDK_ROOT"; exit 2
            }
        }
        puts "env: tools and PDK_ROOT=$env(PDK_ROOT) ok"
    }
    magicdrc {
        lassign [lrange $argv 1 end] in res
        if {![file exists $in]} { result $res 0 "no Magic DRC output ($in)"; exit 0 }
        set txt [read [set ch [open $in]]]; close $ch
        set n [lindex [regexp -inline {count (\d+)} $txt] 1]
        if {$n eq ""} { result $res 0 "unreadable Magic DRC output"; exit 0 }
        set why [string map {\n "; "} [string trim [join [lrange [split $txt \n] 1 3] \n]]]
        result $res [expr {$n == 0}] "magic drc(full) $n errors[expr {$n ? " -- $why" : ""}]"
    }
    klayout {
        lassign [lrange $argv 1 end] gds top res
        set gds [file normalize $gds]; set res [file normalize $res]
        file mkdir [file dirname $res]
        set pdk [need_pdk]
        set rep [file rootname $res].xml
        file delete -force $rep
        set deck [file join $pdk libs.tech klayout drc sky130A_mr.drc]
        set log [file rootname $res].log
        set rc [catch {exec klayout -b -rd input=$gds -rd top_cell=$top -rd report=$rep \
                   -rd feol=1 -rd beol=1 -rd offgrid=1 -r $deck > $log 2>@1}]
        if {![file exists $rep]} { result $res 0 "klayout wrote no report (see $log)"; exit 0 }
        # the deck writes its report before the first rule: a run that stopped
        # part way leaves a report of what it found by then.  Judged only when
        # klayout ended well and the deck reached its last line ("release ...")
        set lt [read [set ch [open $log]]]; close $ch
        if {$rc || [regexp -line {^.*ERROR.*$} $lt] || ![regexp -line {^release \S+\s*$} $lt]} {
            result $res 0 "klayout stopped before the deck's end (exit [expr {$rc ? "non-zero" : 0}]; see $log)"; exit 0
        }
        set txt [read [set ch [open $rep]]]; close $ch
        set n [regexp -all {<item>} $txt]
        set bad {}
        foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']+)'?</category>} $txt] { lappend bad $c }
        result $res [expr {$n == 0}] "klayout sky130A_mr.drc (feol beol offgrid) $n items[expr {$n ? " -- [lsort -unique $bad]" : ""}]"
    }
    lvs {
        lassign [lrange $argv 1 end] spice top cdl sub res
        file mkdir [file dirname $res]
        set pdk [need_pdk]
        set log [file rootname $res].out
        file delete -force $log
        catch {exec netgen -batch lvs "$spice $top" "$cdl $sub" \
                   [file join $pdk libs.tech netgen sky130A_setup.tcl] $log > [file rootname $res].log 2>@1}
        if {![file exists $log]} { result $res 0 "netgen wrote nothing"; exit 0 }
        set txt [read [set ch [open $log]]]; close $ch
        set cdltxt [read [set ch [open $cdl]]]; close $ch
        if {![regexp -line {^\s*[Xx]} $cdltxt]} {
            # a cell without devices (tap, fill): netgen skips it, so check the
            # extracted netlist: no devices, and VPWR and VGND present and apart
            set sp [read [set ch [open $spice]]]; close $ch
            set devs [regexp -all -line {^\s*[XxMm]} $sp]
            set hdr [regexp -inline -line {^\.subckt.*$} $sp]
            set ok [expr {$devs == 0 && [regexp {\mVPWR\M} $hdr] && [regexp {\mVGND\M} $hdr]
                          && [regexp {Cell pin lists are equivalent} $txt]}]
            result $res $ok [expr {$ok ? "no devices in layout or CDL; VPWR and VGND separate ports" :
                "device-less cell: layout has $devs devices or lost a supply port (see $log)"}]
            exit 0
        }
        set uniq [regexp {Circuits match uniquely\.} $txt]
        set prop [regexp -nocase {property errors} $txt]
        set mism [regexp -nocase {(do not match|mismatch)} $txt]
        set ok [expr {$uniq && !$prop && !$mism}]
        result $res $ok [expr {$ok ? "netgen: circuits match uniquely, no property errors" :
            "netgen: [expr {$uniq ? {} : {no unique match}}][expr {$prop ? { property errors} : {}}][expr {$mism ? { mismatch} : {}}] (see $log)"}]
    }
    rows {
        # three rows (normal, MX, normal) sharing rails; in each, the cell beside
        # itself and beside every row cell on both sides, a tap at least every
        # 12 um (LU.2/LU.3 ask diffusion within 15 um of a tap)
        set c [lindex $argv 1]
        set all [lrange $argv 2 end]
        set build [expr {[info exists env(ACRO_BUILDDIR)] ? $env(ACRO_BUILDDIR) : [file join $root build]}]
        proc w {x} {
            set f [file join $::build $x acrosync_hv__$x.pins]
            set ch [open $f]; set l [gets $ch]; close $ch
            return [lindex $l 1]
        }
        set seq [list $c $c]
        foreach o $all { if {$o ne $c} { lappend seq $o $c } }
        set rows {}
        foreach rot {0 1 2} {
            set s [concat [lrange $seq $rot end] [lrange $seq 0 [expr {$rot-1}]]]
            set row [list tap]; set acc 0.0
            foreach x $s {
                if {$acc + [w $x] > 12.0} { lappend row tap; set acc 0.0 }
                lappend row $x; set acc [expr {$acc + [w $x]}]
            }
            lappend row tap
            lappend rows $row
        }
        puts $rows
    }
    report {
        set build [lindex $argv 1]
        set cells [lrange $argv 2 end]
        lassign [cell_table $build $cells 0] lines fails total
        set f [open [file join $build report.txt] w]; puts $f [join $lines \n]; close $f
        puts [join $lines \n]
        set ch [open [file join $build checks.count] w]; puts $ch "[expr {$total - $fails}] $fails"; close $ch
        puts "checks: [expr {$total - $fails}] passed, $fails failed"
        if {$fails} { exit 1 }
    }
    xor {
        # no cell of ours equals a kit standard cell (diff, tap, poly, licon1,
        # li1, met1: flow/xor.py); every GDS given must have been read
        set res [lindex $argv 1]
        set ours [lrange $argv 2 end]
        need_pdk
        # ACRO_XOR_REF replaces the kit set (the damaged case compares a cell with itself)
        if {[info exists env(ACRO_XOR_REF)]} {
            set kit $env(ACRO_XOR_REF)
        } else {
            set kit [lsort [split [string trim [exec find $env(PDK_ROOT) -name *_sc_*.gds]] \n]]
        }
        if {$kit eq {}} { result $res 0 "no kit standard-cell GDS under PDK_ROOT"; exit 0 }
        set rep [file rootname $res].txt
        file mkdir [file dirname $res]
        file delete -force $rep
        catch {exec klayout -b -r [file join $root flow xor.py] -rd ours=[join $ours { }] -rd kit=[join $kit { }] -rd out=$rep 2>@1} log
        if {![file exists $rep]} { result $res 0 "klayout xor failed: $log"; exit 0 }
        set l [split [string trim [read [set ch [open $rep]]]] \n]; close $ch
        set head [lindex $l 0]
        if {![regexp {^ours (\d+) cells,} $head -> nours] || ![regexp {(\d+) equal} $head -> neq]} {
            result $res 0 "unreadable xor report: $head"; exit 0
        }
        if {$nours != [llength $ours]} { result $res 0 "xor read $nours of our [llength $ours] cells: $head"; exit 0 }
        result $res [expr {$neq == 0}] "$head[expr {$neq ? " -- [join [lrange $l 1 3] {; }]" : ""}] (kit: [join [lmap k $kit {file tail $k}] {, }])"
    }
    summary {
        # the closing lines of make test: cells x checks (with the views), the
        # damaged cases, the XOR, when each part ended, the count
        #   tclsh flow/check.tcl summary BUILD ?STAGE...? -- CELL...
        set build [lindex $argv 1]
        set i [lsearch $argv --]
        if {$i < 0} { set i [llength $argv] }
        set stages [lrange $argv 2 [expr {$i-1}]]
        set cells [lrange $argv [expr {$i+1}] end]
        set p 0; set f 0
        if {$cells ne {}} {
            puts "\n== summary: cells x checks (DRC counts between taps and in abutment arrays; views: the cell's view checks passed/failed) =="
            puts [join [lindex [cell_table $build $cells 1] 0] \n]
        }
        foreach need [concat {checks views tests_1 tests_23g unmet} $stages] {
            if {![file exists [file join $build $need.count]]} { puts "stage '$need' did not finish"; incr f }
        }
        foreach {t what} {tests_1 "lint cases (level 1)" tests_23g "damaged cells, arrays and generated damages (levels 2, 3, g)"} {
            set cf [file join $build $t.count]
            if {[file exists $cf]} {
                lassign [read [set ch [open $cf]]] a b; close $ch
                puts [format "damaged cases, %s: %d caught, %d missed" $what $a $b]
            }
        }
        # the XOR check's result file (kept while its inputs are unchanged)
        set xr [file join $build xor.res]
        if {![file exists $xr]} { puts "stage 'xor' did not finish"; incr f
        } else {
            set l [firstline $xr]
            puts "XOR against the kit's cells: $l"
            if {[string match PASS* $l]} { incr p } else { incr f }
        }
        foreach c [glob -nocomplain [file join $build *.count]] {
            lassign [read [set ch [open $c]]] a b; close $ch
            incr p $a; incr f $b
        }
        # when each part ended: the build (make all) from its start, the rest
        # from the start of the checks
        set tb [file join $build test.tall]; set t0f [file join $build test.t0]
        if {[file exists $tb] && [file exists $t0f]} {
            set ta [string trim [read [set ch [open $tb]]]]; close $ch
            set t0 [string trim [read [set ch [open $t0f]]]]; close $ch
            puts "build (make all: cells, characterisation, views, macro): [expr {$t0 - $ta}] s"
        }
        if {[file exists $t0f]} {
            set t0 [string trim [read [set ch [open $t0f]]]]; close $ch
            set ends {}
            foreach c [concat [glob -nocomplain [file join $build *.count]] [glob -nocomplain $xr]] {
                # a result older than the checks (kept: its inputs did not change) shows as +0
                lappend ends [list [file rootname [file tail $c]] [expr {max(0, [file mtime $c] - $t0)}]]
            }
            set ends [lsort -integer -index 1 $ends]
            puts "stage times (ended, s after the checks began; the stages run side by side): [join [lmap e $ends {join $e " +"}] {, }]"
            if {[info exists ta]} { puts "make test total: [expr {[clock seconds] - $ta}] s" }
        }
        puts "$p passed, $f failed"
        # last: the list of unmet figures, whole (flow/unmet.tcl)
        set uf [file join $build unmet.txt]
        if {[file exists $uf]} {
            puts "\n[string trimright [read [set ch [open $uf]]]]"; close $ch
        } else {
            puts "\nunmet: the list was not written ([file join $build unmet.txt] is missing)"
        }
        if {$f} { exit 1 }
    }
    tally {
        # a stage's result files (first word PASS/FAIL) -> BUILD/STAGE.count
        lassign $argv - out
        set p 0; set f 0
        # a stage that hands over no result file checked nothing
        if {[llength $argv] < 3} { puts "FAIL $out: no result files to count"; set f 1 }
        foreach r [lrange $argv 2 end] {
            set l [firstline $r {not produced}]
            if {[string match PASS* $l]} { incr p; continue }
            puts "FAIL $r: $l"
            incr f
        }
        set ch [open $out w]; puts $ch "$p $f"; close $ch
    }
    default { puts stderr "usage: see the header of flow/check.tcl"; exit 2 }
}
