# The one list of unmet figures (tclsh): every target of reports/targets.txt
# marked NOT met, and every row of the brief (tech/brief.tcl) whose proof does
# not hold on this build.  make test writes it after every other check,
# compares it with the committed reports/unmet.txt and prints it last.
#   tclsh flow/unmet.tcl BUILD TARGETS.txt OUT.txt COMMITTED.txt -- CELL...
# Writes OUT.txt, BUILD/unmet.res (PASS when OUT equals COMMITTED) and
# BUILD/unmet.count.  The first line of the list is "unmet: N rows".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow result.tcl]
source [file join $root tech brief.tcl]
set i [lsearch $argv --]
lassign [lrange $argv 0 [expr {$i-1}]] build targets out committed
set cells [lrange $argv [expr {$i+1}] end]
if {$i < 0 || $committed eq ""} { puts stderr "usage: tclsh flow/unmet.tcl BUILD TARGETS.txt OUT.txt COMMITTED.txt -- CELL..."; exit 2 }

# ---- does one condition of a proof hold?  Returns {ok why from}
proc pass {f} { string match PASS* [firstline $f] }
proc holds {kind arg} {
    global build cells root
    switch -- $kind {
        cell {
            set from build/$arg/res
            if {$arg ni $cells} { return [list 0 "not built" cells/$arg] }
            foreach r [concat $::cellchecks views] {
                set l [firstline [file join $build $arg res $r.res]]
                if {![string match PASS* $l]} { return [list 0 "$r: [lindex $l 0]" $from/$r.res] }
            }
            return [list 1 "" $from]
        }
        stage {
            set f [file join $build $arg.count]
            if {![file exists $f]} { return [list 0 "not run" build/$arg.count] }
            lassign [read [set ch [open $f]]] p n; close $ch
            return [list [expr {$n == 0 && $p > 0}] "$p passed, $n failed" build/$arg.count]
        }
        res {
            set l [firstline [file join $build $arg] ""]
            return [list [string match PASS* $l] [expr {$l eq "" ? "not built" : [lindex $l 0]}] build/$arg]
        }
        case {
            set l [firstline [file join $build cases $arg.res] "not run"]
            if {![string match g_* $arg] && ![file isdirectory [file join $root tests cases $arg]]} { set l "not built" }
            return [list [string match PASS* $l] [lindex [split $l :] 0] tests/cases/$arg]
        }
        lib {
            set f views/acrosync_hv__$arg.lib
            return [list [file exists [file join $root $f]] "not built" $f]
        }
        file {
            return [list [file exists [file join $root $arg]] "not built" $arg]
        }
        make {
            # a target of the Makefile or of a fragment mk/*.mk (read once)
            global maketext
            if {![info exists maketext]} {
                set maketext ""
                foreach f [concat [file join $root Makefile] [glob -nocomplain [file join $root mk *.mk]]] {
                    append maketext [read [set ch [open $f]]]; close $ch
                }
            }
            return [list [regexp -line "^$arg\\s*:" $maketext] "no make target" "make $arg"]
        }
        default { error "tech/brief.tcl: unknown proof '$kind'" }
    }
}

set rows {}
# ---- 1. the targets not met (columns apart by two or more spaces)
if {![file exists $targets]} { puts stderr "unmet: $targets is missing (make views)"; exit 2 }
set iss ""
foreach l [split [read [set ch [open $targets]]] \n] {
    if {[regexp {^Issues? ([0-9]+)} $l -> iss]} continue
    if {![regexp {  NOT met  } $l]} continue
    set f [regexp -all -inline {\S+(?: \S+)*} $l]
    if {[llength $f] != 5} { error "unmet: unreadable target row in $targets: $l" }
    lassign $f what want ours - from
    lappend rows [list $iss $what $want $ours $from]
}
# ---- 2. the brief's rows not built
foreach r $::acro::brief::rows {
    lassign $r iss what proof
    foreach cond $proof {
        lassign [holds {*}$cond] ok why from
        if {!$ok} { lappend rows [list $iss $what built $why $from]; break }
    }
}
set rows [lsort -integer -index 0 $rows]
set L [list "unmet: [llength $rows] rows" \
    "# Every target not met (reports/targets.txt) and every row of the brief not built (tech/brief.tcl) --" \
    "# written by flow/unmet.tcl in make test, compared with this file. A row leaves only when its check passes." \
    [format "%-5s %-62s %-14s %-26s %s" issue item wanted ours from]]
foreach r $rows {
    lassign $r iss what want ours from
    lappend L [format "%-5s %-62s %-14s %-26s %s" $iss $what $want $ours $from]
}
set ch [open $out w]; puts $ch [join $L \n]; close $ch

# ---- the regenerated list equals the committed one
set res [file join $build unmet.res]
if {![file exists $committed]} {
    result $res 0 "$committed is missing (make unmet-bless after make test, once reviewed)"
} else {
    set a [read [set ch [open $committed]]]; close $ch
    set b [read [set ch [open $out]]]; close $ch
    if {$a eq $b} {
        result $res 1 "unmet list ([llength $rows] rows) equals $committed"
    } else {
        set d {}
        foreach x [split $b \n] { if {$x ni [split $a \n]} { lappend d "+ $x" } }
        foreach x [split $a \n] { if {$x ni [split $b \n]} { lappend d "- $x" } }
        result $res 0 "unmet list differs from $committed (make unmet-bless after review): [join [lrange $d 0 5] { | }]"
    }
}
set ch [open [file join $build unmet.count] w]
puts $ch [expr {[pass $res] ? "1 0" : "0 1"}]; close $ch
