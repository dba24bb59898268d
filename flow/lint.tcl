# Source lints (tclsh).  Exit 0 when clean, 1 with the reasons otherwise.
#   tclsh flow/lint.tcl rules  FILE   every rule value carries a kit rule id
#   tclsh flow/lint.tcl layout FILE   a cell layout calls only the kit's cell
#                                     procs; numbers only as device sizes
#                                     (gm columns), tracks or site counts
#   tclsh flow/lint.tcl cdl    FILE   X cards, full sky130_fd_pr__ names,
#                                     W/L in um without units, *.PININFO
proc lint_rules {txt} {
    set bad {}
    set n 0
    foreach line [split $txt \n] {
        if {![regexp {^\s*dict set rules (\S+)\s+(\S+)} $line -> name val]} continue
        incr n
        if {![regexp {;#.*\m[a-zA-Z]+[0-9]*\.[0-9a-z]} $line]} { lappend bad "rule '$name' has no kit rule id" }
        if {![string is double -strict $val]} { lappend bad "rule '$name' value '$val' is not a number" }
    }
    if {$n == 0} { lappend bad "no rules found" }
    return $bad
}
proc lint_layout {txt} {
    set bad {}
    set allowed {acro::cell_begin acro::gm acro::wire acro::autowire acro::pin acro::vddl_pin acro::tap_body acro::fill_body}
    # join continuation / brace blocks into whole commands
    set cmd ""
    foreach line [split $txt \n] {
        if {$cmd eq "" && [regexp {^\s*(#|$)} $line]} continue
        append cmd $line \n
        if {![info complete $cmd]} continue
        set c [string trim $cmd]; set cmd ""
        set word [lindex $c 0]
        if {$word ni $allowed} { lappend bad "command '$word' is not a kit cell proc"; continue }
        switch -- $word {
            acro::gm {
                foreach col [lindex $c 1] {
                    if {[lindex $col 0] eq "g"} {
                        foreach v [lrange $col 2 end] { if {![string is double -strict $v]} { lappend bad "gm size '$v' not a number" } }
                    } elseif {$col eq "t"} {
                    } elseif {[lindex $col 0] ne "d" || [llength $col] != 3} { lappend bad "gm column '$col' malformed" }
                }
            }
            acro::wire {
                if {![string is integer -strict [lindex $c 2]]} { lappend bad "wire track '[lindex $c 2]' is not a track index" }
                if {[llength $c] > 3} {
                    foreach v [lindex $c 3] { if {![string is integer -strict $v]} { lappend bad "wire column '$v' not an index" } }
                }
            }
            acro::vddl_pin {
                if {![string is integer -strict [lindex $c 1]]} { lappend bad "vddl_pin needs a column index" }
            }
            acro::fill_body {
                if {![string is integer -strict [lindex $c 1]]} { lappend bad "fill_body needs a site count" }
            }
            default {
                foreach v [lrange $c 1 end] { if {[string is double -strict $v]} { lappend bad "bare number '$v' in $word" } }
            }
        }
    }
    return $bad
}
proc lint_cdl {txt} {
    set bad {}
    set subs 0; set pinfo 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\.subckt} $line]} { incr subs; continue }
        if {[regexp {^\*\.PININFO} $line]} { incr pinfo; continue }
        if {[regexp {^\s*(\*|$|\.ends|\.ENDS|\+)} $line]} continue
        set card [string index [string trim $line] 0]
        if {$card ni {X x}} { lappend bad "device card '[lindex $line 0]' is not an X card" }
        set model ""
        foreach w [lrange $line 1 end] { if {![string match *=* $w]} { set model $w } }
        if {![string match sky130_fd_pr__* $model] && ![string match acrosync_hv__* $model]} {
            lappend bad "'[lindex $line 0]': model '$model' is not a full sky130_fd_pr__ (or acrosync_hv__) name"
        }
        foreach {- k v} [regexp -all -inline {\m([WwLl])=(\S+)} $line] {
            if {![string is double -strict $v]} { lappend bad "'[lindex $line 0]': $k=$v is not a number in um without units" }
        }
    }
    if {$subs == 0} { lappend bad "no .SUBCKT" }
    if {$pinfo < $subs} { lappend bad "a .SUBCKT lacks *.PININFO" }
    return $bad
}
if {[info exists argv0] && [file tail $argv0] eq "lint.tcl"} {
    lassign $argv what file
    if {$what ni {rules layout cdl} || ![file exists $file]} { puts stderr "usage: tclsh flow/lint.tcl rules|layout|cdl FILE"; exit 2 }
    set txt [read [set ch [open $file]]]; close $ch
    set bad [lint_$what $txt]
    if {$bad ne {}} { puts "lint $what $file: FAIL\n  [join $bad "\n  "]"; exit 1 }
    puts "lint $what $file: PASS"
}
