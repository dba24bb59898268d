# acrosync_hv test runner (tclsh).  Levels as in OpenRAM: 1 rules/lints,
# 2 cells, 3 arrays.  Each damaged case in tests/cases/<level>_<name>/case.tcl
# must be caught; the good sources must pass the lints.
#   tclsh tests/run.tcl LEVEL...            every case of those levels
#   tclsh tests/run.tcl -case NAME          one case alone
# Outputs (damaged copies, counts, build/cases/<case>.res) go to the build
# folder: env ACRO_BUILD (make passes its B), else build/.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lint.tcl]
source [file join $root flow pmos_gate_check.tcl]
source [file join $root flow result.tcl]
cd $root
# the build folder: make passes its B as ACRO_BUILD (built cells, damaged
# copies, counts and case results all live there)
set build [expr {[info exists env(ACRO_BUILD)] && $env(ACRO_BUILD) ne "" ? [file normalize $env(ACRO_BUILD)] : [file join $root build]}]
# (nproc counts OMP_NUM_THREADS, which the Makefile sets to 1 for ngspice)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}]

proc readcase {dir} {
    set d [dict create map {} envmap {} append {} rules "" cell "" input "" check "" view "" halve "" corner tt expect "" ours "" ref ""]
    set txt [read [set ch [open [file join $dir case.tcl]]]]; close $ch
    set cmd ""
    foreach line [split $txt \n] {
        if {$cmd eq "" && [regexp {^\s*(#|$)} $line]} continue
        append cmd $line \n
        if {![info complete $cmd]} continue
        set line $cmd; set cmd ""
        set k [lindex $line 0]
        switch -- $k {
            map - append - envmap { dict lappend d $k [lindex $line 1] [lindex $line 2] }
            default { dict set d $k [lindex $line 1] }
        }
    }
    caseok [file tail $dir] $d
    return $d
}
# What a case expects is a glob on the result line its check writes, so a
# case is caught only when the check ran and failed for the damage's reason:
#   level 1 and view cases   expect GLOB            (a lint finding is matched
#                                                    as "FAIL <finding>")
#   cell cases (2, 3, g)     expect {CHECK GLOB ...} (res/CHECK.res per check)
# A glob must start with PASS or FAIL and a detail, and must not match any
# line a check writes when its tool did not run or the input was not read.
set NOTRUN {
    "FAIL netgen wrote nothing" "FAIL netgen wrote no report (see x)" "FAIL no extracted netlist x"
    "FAIL no Magic DRC output (x)" "FAIL unreadable Magic DRC output" "FAIL klayout wrote no report (see x)"
    "FAIL klayout stopped before the deck's end (exit non-zero; see x)" "FAIL klayout xor failed: x"
    "FAIL ngspice failed: see x" "FAIL ngspice wrote no data: see x" "FAIL ngspice stopped early at 0 s: see x"
    "FAIL iverilog: x" "FAIL no .SUBCKT" "FAIL no .SUBCKT found" "FAIL no rules found" "NOT RUN (see x)"
}
proc globok {name v} {
    if {![regexp {^(PASS|FAIL) \S} $v]} { error "case $name: expect '$v' is not a PASS/FAIL glob with the result's detail" }
    foreach l $::NOTRUN {
        if {[string match $v $l]} { error "case $name: expect '$v' also matches a check whose tool did not run ('$l')" }
    }
}
proc caseok {name c} {
    set e [dict get $c expect]
    if {[string trim $e] eq ""} { error "case $name: no expect" }
    if {[string index $name 0] eq "1" || [dict get $c view] ne ""} { globok $name $e; return }
    if {[catch {llength $e} n] || $n % 2} { error "case $name: expect {$e} is not a list of CHECK GLOB pairs" }
    foreach {k v} $e { globok $name $v }
}

set fails 0
set rows {}
# every case's verdict also goes to build/cases/<case>.res (PASS caught /
# FAIL missed; a case of several checks is caught only when all are), which
# the brief's rows (tech/brief.tcl) read
set CASERES {}
proc verdict {got} { expr {[string match "NOT RUN*" $got] ? "NOT RUN" : [lindex $got 0]} }
# a missed case's result line and glob are printed below the table (MISSES)
set MISSES {}
proc row {lvl name what got ok {want ""}} {
    global rows fails CASERES MISSES
    lappend rows [format "%-3s %-28s %-40s %-8s" $lvl $name $what [expr {$ok ? "caught" : "MISSED"}]]
    if {!$ok} { incr fails; lappend MISSES "$name: got '[string map {\n " "} $got]', want '$want'" }
    dict lappend CASERES $name [list $ok $what]
}

# the files each house-rule lint reads: every tracked file (paths), the
# scripts (decks, clock), .gitignore and .ci/run
proc tracked {} {
    if {[catch {exec git -C $::root ls-files} out]} { error "level 1: git ls-files failed ($out): the lints read the tracked files of a git checkout" }
    return [lsort [split [string trim $out] \n]]
}
# (a case file under tests/cases describes a damage -- a deck without its
# thread line, a time-out -- as the text it puts in: data, not a script)
proc scripts {files} {
    set s [lsearch -all -inline -regexp $files {(\.(tcl|py|mk|sh)|^Makefile|^\.ci/run)$}]
    return [lsearch -all -inline -not -glob $s tests/cases/*]
}
proc textfile {f} { expr {[file isfile $f] && ![regexp {\.(png|gds|gz)$} $f]} }

proc level1 {only} {
    global root fails rows
    if {$only eq ""} {
        # the good sources pass every lint
        set good [list [list rules tech/rules.tcl] [list gitignore .gitignore] [list ci .ci/run]]
        foreach f [lsort [glob cells/*/layout.tcl]] { lappend good [list layout $f] }
        foreach f [lsort [glob cells/*/*.cdl]] { lappend good [list cdl $f] [list pmosgate $f] }
        set files [tracked]
        foreach f $files { if {[textfile $f]} { lappend good [list paths $f] } }
        foreach f [scripts $files] { lappend good [list decks $f] [list clock $f] }
        set nbad 0
        foreach g $good {
            lassign $g what f
            set txt [read [set ch [open $f]]]; close $ch
            if {$what eq "pmosgate"} {
                set bad [lint_pmosgate $txt [pgc_celllow [file join [file dirname $f] cell.tcl]]]
            } else {
                set bad [lint_file $what $f $txt]
            }
            if {$bad ne {}} { incr nbad; puts "lint $what $f: [join $bad {; }]" }
        }
        lappend rows [format "%-3s %-28s %-40s %-8s" 1 "good sources" "[llength $good] files linted" [expr {$nbad ? "FAIL" : "clean"}]]
        if {$nbad} { incr fails }
    }
    foreach dir [lsort [glob -nocomplain tests/cases/1_*]] {
        set name [file tail $dir]
        if {$only ne "" && $only ne $name} continue
        set c [readcase $dir]
        # the input: a file of the case, or a source of the tree damaged by
        # the case's map (and envmap: a literal replaced by an environment
        # variable's value on this machine)
        set in [dict get $c input]
        set src [expr {[file exists [file join $dir $in]] ? [file join $dir $in] : [file join $root $in]}]
        set txt [read [set ch [open $src]]]; close $ch
        set new $txt
        foreach {- m} [dict get $c map] { set new [string map $m $new] }
        foreach {var lit} [dict get $c envmap] { set new [string map [list $lit $::env($var)] $new] }
        if {([dict get $c map] ne {} || [dict get $c envmap] ne {}) && $new eq $txt} { error "case $name: the damage changed nothing in $in" }
        if {[dict get $c check] eq "pmosgate" && [dict get $c cell] ne ""} {
            # judged against the named cell's interface (its cell.tcl lowswing)
            set bad [lint_pmosgate $new [pgc_celllow [file join $root cells [dict get $c cell] cell.tcl]]]
        } else {
            set bad [lint_file [dict get $c check] $in $new]
        }
        # caught only by a finding about the damage (not, say, "no .SUBCKT")
        set v [dict get $c expect]
        set hit [lsearch -all -inline -glob [lmap f $bad {string cat "FAIL " $f}] $v]
        row 1 $name "lint [dict get $c check]: [llength $hit] of [llength $bad] finding(s) as expected" \
            [expr {$bad eq {} ? "PASS no findings" : "FAIL [join $bad {; }]"}] [expr {$hit ne {}}] $v
    }
}

# a committed view, damaged in a copy, must fail its check: caught only when
# the check's tool ran (its verdict line or report is there) and the verdict
# matches the case's expect glob; a crash or a missing input is NOT RUN
proc viewdamage {name c} {
    global root env build
    set db [file join $build damage $name]
    file delete -force $db; file mkdir $db
    if {[dict get $c view] ne "-"} {
        set src [file join $root [dict get $c view]]
        set txt [read [set ch [open $src]]]; close $ch
        set new $txt
        foreach {f m} [dict get $c map] { set new [string map $m $new] }
        if {[dict get $c halve] ne ""} { set new [halve_table $new {*}[dict get $c halve]] }
        if {$new eq $txt} { error "case $name: the damage changed nothing in [dict get $c view]" }
        set dmg [file join $db [file tail $src]]
        set ch [open $dmg w]; puts -nonewline $ch $new; close $ch
    }
    set cells [lsort [lmap d [glob [file join $root cells * layout.tcl]] {file tail [file dirname $d]}]]
    switch -- [dict get $c check] {
        lefcheck {
            # the verdict line "lefcheck PASS|FAIL: ...", read as "PASS|FAIL ..."
            catch {exec tclsh [file join $root flow views.tcl] lefcheck $dmg $build {*}$cells 2>@1} out
            set l [lsearch -inline -regexp [split $out \n] {^lefcheck (PASS|FAIL):}]
            set got [expr {$l ne "" ? [regsub {^lefcheck (PASS|FAIL):} $l {\1}] : "NOT RUN: [lindex [split $out \n] 0]"}]
        }
        xor {
            set env(ACRO_XOR_REF) [lmap x [dict get $c ref] {subst $x}]
            catch {exec tclsh [file join $root flow check.tcl] xor [file join $db xor.res] {*}[lmap x [dict get $c ours] {subst $x}] 2>@1} out
            unset env(ACRO_XOR_REF)
            # klayout's report (xor.txt) is the tool's own output
            set got [expr {[file exists [file join $db xor.txt]] ? [firstline [file join $db xor.res]] : "NOT RUN (no xor.txt: $out)"}]
        }
        pinaccess {
            set tl [file join $db sky130_kit_acrosync_site.tlef]
            set log [file join $db pinaccess.log]
            if {[catch {exec tclsh [file join $root flow block techlef.tcl] [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef] \
                    [file join $root views acrosync_hv.tlef] $tl} out]} {
                viewrow $name $c "NOT RUN (techlef.tcl: $out)"; return
            }
            if {[info exists env(ACRO_CELLS)]} { set saved $env(ACRO_CELLS) }
            set env(ACRO_TECHLEF) $tl; set env(ACRO_LEF) $dmg; set env(ACRO_OUT) $db; set env(ACRO_CELLS) [dict get $c input]
            catch {exec openroad -exit -no_init [file join $root flow pinaccess.tcl] > $log 2>@1}
            # ACRO_CELLS also names the cells of the generated cases: restore it
            if {[info exists saved]} { set env(ACRO_CELLS) $saved } else { unset env(ACRO_CELLS) }
            # pinaccess.tcl's last line is its verdict "pinaccess PASS|FAIL: ...";
            # a pin without access stops pin_access, and then the verdict names
            # only the message id: OpenROAD's [ERROR ...] lines name the pin
            set t [string trim [read [set ch [open $log]]]]; close $ch
            set l [lindex [split $t \n] end]
            set got [expr {[regexp {^pinaccess (PASS|FAIL):} $l] ? [regsub {^pinaccess (PASS|FAIL):} $l {\1}] : "NOT RUN (see $log)"}]
            set errs [regexp -all -inline -line {^\[ERROR .*$} $t]
            if {$errs ne {}} { append got " -- [join $errs {; }]" }
        }
        libcheck {
            # one ngspice run: made with the built cases (buildcases), side by side
            lassign [dict get $c halve] cell - - -
            global pending
            set cmd "ACRO_CHECK_OUT=[file join $db libcheck.res] tclsh [file join $root flow char.tcl] $cell [dict get $c corner] $build check $dmg > [file join $db libcheck.log] 2>&1"
            lappend pending $name $c $db $cmd ""
            puts "case $name: damaged view prepared"
            return
        }
        default { error "case $name: unknown view check '[dict get $c check]'" }
    }
    viewrow $name $c $got
}
proc viewrow {name c got} {
    set v [dict get $c expect]
    set ok [string match $v $got]
    row 2 $name "[dict get $c view] [dict get $c check] -> [verdict $got]" $got $ok $v
    if {[dict get $c cell] ne ""} { gentab [dict get $c damage] [dict get $c cell] "[dict get $c check]:[verdict $got]" $ok }
}
# halve the values of one NLDM table: cell, output pin, related pin, table
proc halve_table {txt cell pin rel tab} {
    set k [string first "cell (acrosync_hv__$cell)" $txt]
    set k [string first "pin ($pin)" $txt $k]
    set k [string first "related_pin : \"$rel\"" $txt $k]
    set k [string first "$tab (" $txt $k]
    set a [string first "values (" $txt $k]; set b [string first ") ;" $txt $a]
    set vals [string range $txt $a $b]
    set new [regsub -all {[0-9]+\.[0-9]+} $vals {[format %.5f [expr {\0/2.0}]]}]
    return [string replace $txt $a $b [subst -nobackslashes -novariables $new]]
}

proc damage {dir} { return [runcase [file tail $dir] [readcase $dir]] }
proc runcase {name c} {
    global root jobs env build
    if {[dict get $c view] ne ""} { return [viewdamage $name $c] }
    set lvl [string index $name 0]
    set cell [dict get $c cell]
    set db [file join $build damage $name]
    file delete -force $db
    file mkdir [file join $db src]
    foreach cd [glob cells/*] { file copy $cd [file join $db src [file tail $cd]] }
    foreach {f m} [dict get $c map] {
        set p [file join $db src $cell $f]
        set txt [read [set ch [open $p]]]; close $ch
        set new [string map $m $txt]
        if {$new eq $txt} { error "case $name: map on $f changed nothing" }
        set ch [open $p w]; puts -nonewline $ch $new; close $ch
    }
    foreach {f t} [dict get $c append] {
        set ch [open [file join $db src $cell $f] a]; puts $ch $t; close $ch
    }
    set envs {}
    if {[dict get $c rules] ne ""} {
        set rf [file join $db rules_damage.tcl]
        set ch [open $rf w]; puts $ch [dict get $c rules]; close $ch
        set env(ACRO_RULES_DAMAGE) $rf
    }
    set targets {}
    foreach {k v} [dict get $c expect] { lappend targets [file join $db $cell res $k.res] }
    # (caseok: a cell case names at least one check; a make of no target would build `all`)
    if {$cell eq "" || $targets eq {}} { error "case $name: a cell case needs a cell and an expect of CHECK GLOB pairs" }
    puts "case $name: damaged copy prepared ([llength $targets] checks)"
    # built later, all cases in one make under one job server (buildcases)
    global pending
    lappend pending $name $c $db $targets [expr {[info exists env(ACRO_RULES_DAMAGE)] ? $env(ACRO_RULES_DAMAGE) : ""}]
    unset -nocomplain env(ACRO_RULES_DAMAGE)
}
# Build every prepared damaged copy: one make over a generated makefile whose
# targets are the cases (each a sub-make with its own B and SRC), so the cases
# run side by side under make -j; then read each case's results.
set pending {}
proc buildcases {} {
    global root jobs pending build
    if {$pending eq {}} return
    set mf [file join $build damage cases.mk]
    set ch [open $mf w]
    set all {}
    foreach {name c db targets rd} $pending {
        lappend all $name
        puts $ch "$name:"
        if {[dict get $c view] ne ""} {
            puts $ch "\t-@$targets"
            continue
        }
        # (ACRO_BUILD: the copy's own build, should a recipe read it from the environment)
        set envs "ACRO_BUILD=$db [expr {$rd ne "" ? "ACRO_RULES_DAMAGE=$rd " : ""}]"
        puts $ch "\t-@${envs}\$(MAKE) -C $root -k --no-print-directory B=$db SRC=[file join $db src] [join $targets] > [file join $db make.log] 2>&1"
    }
    puts $ch ".PHONY: $all"
    close $ch
    puts "building [llength $all] damaged copies (make -j$jobs)"
    # a make of its own (not a client of a calling make's job server, which
    # does not reach through tclsh: it would run the cases one by one)
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }
    catch {exec make -k -j$jobs --no-print-directory -f $mf {*}$all >@ stdout 2>@ stderr}
    foreach {name c db targets rd} $pending {
        if {[dict get $c view] ne ""} {
            viewrow $name $c [firstline [file join $db libcheck.res] "NOT RUN (see $db/libcheck.log)"]
        } else { collectcase $name $c $db }
    }
    set pending {}
}
proc collectcase {name c db} {
    set lvl [string index $name 0]
    set cell [dict get $c cell]
    foreach {k v} [dict get $c expect] {
        set got [firstline [file join $db $cell res $k.res] "NOT RUN (see $db/make.log)"]
        set ok [string match $v $got]
        row $lvl $name "$cell $k -> [verdict $got]" $got $ok $v
        if {[dict exists $c damage]} { gentab [dict get $c damage] $cell "$k:[verdict $got]" $ok }
    }
}
# damage x cell table of the generated cases
set GT {}
proc gentab {dmg cell what ok} {
    global GT
    dict lappend GT "$dmg $cell" [expr {$ok ? $what : "${what} (MISSED)"}]
}

# ------------------------------------------------------------------
# Damaged copies generated at run time from the good sources, one cell of
# each kind that applies (the first in name order): physical (tap, fill,
# decap), tie, comb, level shifter (comb with low-swing inputs), flip-flop.
#   spacing   licon.2 cut below the rule in the rule table  -> DRC (both tools)
#   contact   the output's first wire contact erased        -> LVS
#   swap      the first two inputs swapped on their gates   -> LVS, post-layout sim
#   cut       an inner node's first wire contact erased      -> LVS
#   lefpin    the first signal pin's met1 moved up a track   -> LEF check
#   libdelay  the first arc's cell_fall table halved         -> off-grid re-simulation
proc cellclass {cell} {
    global root
    set k ""; set low {}
    set ch [open [file join $root cells $cell cell.tcl]]
    foreach line [split [read $ch] \n] {
        switch -- [lindex $line 0] { kind { set k [lindex $line 1] } lowswing { set low [lrange $line 1 end] } }
    }
    close $ch
    if {$k in {tap fill decap}} { return physical }
    if {$k eq "comb" && $low ne {}} { return ls }
    return $k
}
# ports of a cell from its CDL (.SUBCKT line, *.PININFO directions)
proc cdlports {cell} {
    global root
    set t [read [set ch [open [file join $root cells $cell $cell.cdl]]]]; close $ch
    regexp -line {^\*\.PININFO (.*)$} $t -> pi
    set ins {}; set outs {}
    foreach x $pi { lassign [split $x :] p d; if {$d eq "I"} { lappend ins $p } elseif {$d eq "O"} { lappend outs $p } }
    set nets {}
    foreach line [split $t \n] {
        if {[string match X* $line]} { foreach n [lrange $line 1 4] { if {$n ni $nets} { lappend nets $n } } }
    }
    set inner [lsort [lmap n $nets { expr {$n in [concat $ins $outs VPWR VGND VDDL] || ![string is upper [string index $n 0]] ? [continue] : $n} }]]
    return [list $ins $outs $inner]
}
# what the generated spacing and wiring damages must show: DRC errors on
# licon in both tools, netgen finding the netlists apart
set EXPECT_LICON {
    magic_drc   {FAIL magic drc(full) [1-9]* errors -- *(licon.2)*}
    klayout_drc {FAIL klayout sky130A_mr.drc * [1-9]* items -- *licon.2*}
}
# (an output contact erased leaves a port error: netgen finds the netlists
# alike but the pins apart, "no unique match" without a mismatch)
set EXPECT_LVS {lvs {FAIL netgen: no unique match mismatch*}}
set EXPECT_PORT {lvs {FAIL netgen: no unique match*}}
proc gencases {cells} {
    global root
    # one cell per class: the first in name order among those with the most
    # inputs (so an asymmetric cell takes the swap); every flip-flop
    set reps {}
    foreach c [lsort $cells] {
        set k [cellclass $c]
        set n [llength [lindex [cdlports $c] 0]]
        if {$k eq "ff"} { dict lappend reps ff $c; continue }
        if {![dict exists $reps $k] || $n > [lindex [dict get $reps $k] 1]} { dict set reps $k [list $c $n] }
    }
    set list {}
    dict for {k v} $reps { if {$k eq "ff"} { foreach c $v { lappend list $k $c } } else { lappend list $k [lindex $v 0] } }
    set out {}
    set lef views/acrosync_hv.lef
    set lib views/acrosync_hv__tt_025C_3v30_lv1v80.lib
    set lt [read [set ch [open [file join $root $lef]]]]; close $ch
    set lbt [read [set ch [open [file join $root $lib]]]]; close $ch
    foreach {k cell} $list {
        lassign [cdlports $cell] ins outs inner
        set base [dict create map {} append {} rules "" cell $cell input "" check "" view "" halve "" corner tt expect "" ours "" ref "" damage ""]
        # each expect names what the check must report (a glob on its result line)
        lappend out g_spacing_$cell [dict merge $base [dict create damage spacing rules {dict set acro::rules licon_space 0.10} \
            expect $::EXPECT_LICON]]
        if {$outs eq {}} continue
        lappend out g_contact_$cell [dict merge $base [dict create damage contact append [list layout.tcl "acro::erase_wire_cut [lindex $outs 0] 0"] expect $::EXPECT_PORT]]
        if {[llength $ins] >= 2} {
            lassign $ins a b
            if {"D" in $ins && "CLK" in $ins} { set a D; set b CLK }
            set lay [read [set ch [open [file join $root cells $cell layout.tcl]]]]; close $ch
            # swap the two nets wherever layout.tcl names them (gates, wires,
            # pins): the same geometry with the two inputs exchanged
            set n [regsub -all "\\m$a\\M" $lay "\x01"]
            set n [regsub -all "\\m$b\\M" $n $a]
            set n [string map [list "\x01" $b] $n]
            set m [list $lay $n]
            set ex $::EXPECT_LVS
            if {$k eq "ff"} { lappend ex sim_tt {FAIL * outputs compared*, [1-9]* mismatches*} }
            lappend out g_swap_$cell [dict merge $base [dict create damage "swap $a/$b" map [list layout.tcl $m] expect $ex]]
        } elseif {$inner ne {}} {
            lappend out g_cut_$cell [dict merge $base [dict create damage "cut [lindex $inner 0]" append [list layout.tcl "acro::erase_wire_cut [lindex $inner 0] 0"] expect $::EXPECT_LVS]]
        }
        # LEF: every met1 rect of the first signal pin moved up one track (the
        # pin's labelled shape is one of them, whichever it is)
        set pin [lindex [concat $ins $outs] 0]
        set mk [string first "MACRO acrosync_hv__$cell\n" $lt]
        set pk [string first "PIN $pin\n" $lt $mk]
        set pe [string first "END $pin\n" $lt $pk]
        if {$mk >= 0 && $pk >= 0 && $pe > $pk} {
            set old [string range $lt $pk $pe]
            set d [acro::t track_pitch]
            set new ""; set inm1 0
            foreach line [split $old \n] {
                if {[regexp {LAYER (\S+)} $line -> ly]} { set inm1 [expr {$ly eq "met1"}] }
                if {$inm1 && [regexp {^(\s*)RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $line -> sp x0 y0 x1 y1]} {
                    set line [format "%sRECT %.3f %.3f %.3f %.3f ;" $sp $x0 [expr {$y0+$d}] $x1 [expr {$y1+$d}]]
                }
                lappend new $line
            }
            set new [join $new \n]
            if {$new ne $old} {
                lappend out g_lefpin_$cell [dict merge $base [dict create damage "lefpin $pin" view $lef map [list x [list $old $new]] check lefcheck expect "FAIL *$cell: PIN $pin not on its layout shape*"]]
            }
        }
        # Liberty: the first arc's cell_fall table halved (cells with arcs only)
        set ck [string first "cell (acrosync_hv__$cell)" $lbt]
        if {$ck >= 0} {
            set ce [string first "\n  cell (" $lbt [expr {$ck+1}]]
            if {$ce < 0} { set ce [string length $lbt] }
            set body [string range $lbt $ck $ce]
            set starts [regexp -all -indices -inline {\n\s+pin \((\w+)\)} $body]
            foreach {a nm} $starts {
                set seg [string range $body [lindex $a 0] end]
                set nx [regexp -indices -start 1 {\n\s+pin \(} $seg e]
                if {$nx} { set seg [string range $seg 0 [lindex $e 0]] }
                if {[regexp {related_pin : "(\w+)"} $seg -> rp] && [string match "*cell_fall (*" $seg]} {
                    set op [string range $body {*}$nm]
                    lappend out g_libdelay_$cell [dict merge $base [dict create damage "libdelay $rp->$op" view $lib halve [list $cell $op $rp cell_fall] check libcheck expect "FAIL $rp->$op at slew *: *cell_fall *ps vs table *"]]
                    break
                }
            }
        }
    }
    return $out
}


set levels {}; set only ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-case"} {
        set only [lindex $argv [incr i]]
        set levels [expr {[string match g_* $only] ? "g" : [string index $only 0]}]
    } else { lappend levels $a }
}
if {$levels eq {}} { set levels {1 2 3} }
foreach l $levels {
    if {$l == 1} { level1 $only; continue }
    if {$l eq "g"} {
        source [file join $root tech template.tcl]
        set cells [lsort [lmap d [glob [file join $root cells * layout.tcl]] {file tail [file dirname $d]}]]
        if {[info exists env(ACRO_CELLS)]} { set cells $env(ACRO_CELLS) }
        foreach {name c} [gencases $cells] {
            if {$only ne "" && $only ne $name} continue
            caseok $name $c
            runcase $name $c
        }
        continue
    }
    foreach dir [lsort [glob -nocomplain tests/cases/${l}_*]] {
        if {$only ne "" && $only ne [file tail $dir]} continue
        damage $dir
    }
}
buildcases
puts [format "%-3s %-28s %-40s %-8s" lvl case "damage -> check result" verdict]
puts [join $rows \n]
if {$GT ne {}} {
    puts "\ngenerated damages: damage x cell -> check:result"
    dict for {k v} $GT { puts [format "  %-26s %-12s %s" [lindex $k 0] [lindex $k end] [join $v {, }]] }
}
if {$MISSES ne {}} { puts "\nmissed (the result line and the case's expect glob):\n  [join $MISSES "\n  "]" }
puts "tests: [expr {[llength $rows] - $fails}] passed, $fails failed"
file mkdir [file join $build cases]
dict for {name l} $CASERES {
    set ok [expr {[lsearch -index 0 $l 0] < 0}]
    set ch [open [file join $build cases $name.res] w]
    puts $ch "[expr {$ok ? "PASS caught" : "FAIL missed"}]: [join [lmap x $l {lindex $x 1}] {; }]"; close $ch
}
set ch [open [file join $build tests_[join $levels {}].count] w]
puts $ch "[expr {[llength $rows] - $fails}] $fails"; close $ch
exit [expr {$fails ? 1 : 0}]
