# Read a cell's interface: kind and functions (cells/<cell>/cell.tcl) and the
# pins and size its layout wrote (build/<cell>/<lib>__<cell>.pins).
namespace eval acro {
    proc srcdir {} {
        global env
        set root [file normalize [file join [file dirname [info script]] ..]]
        return [expr {[info exists env(ACRO_SRC)] ? $env(ACRO_SRC) : [file join $::acro::root cells]}]
    }
    proc cellinfo {cell build} {
        set cdir [file join [srcdir] $cell]
        if {![file isdirectory $cdir]} { error "unknown cell '$cell' (no folder $cdir)" }
        # sequential cells (kind ff): clock PIN (rising edge samples), next OUT {fn of
        # inputs} (value after the edge), complement PIN OF (PIN driven as !OF),
        # clockhv PIN (the clock level-shifted to VPWR, in phase), stages N
        # (a synchroniser: each output is its next function N rising edges late)
        set d [dict create cell $cell cdir $cdir ins {} outs {} ports {} pins {} functions {} lowswing {} \
                   clock {} next {} complement {} clockhv {} stages 1]
        set ch [open [file join $cdir cell.tcl]]
        foreach line [split [read $ch] \n] {
            switch -- [lindex $line 0] {
                kind     { dict set d kind [lindex $line 1] }
                function { dict set d functions [lindex $line 1] [lindex $line 2] }
                lowswing { dict set d lowswing [lrange $line 1 end] }
                clock    { dict set d clock [lindex $line 1] }
                next     { dict set d next [lindex $line 1] [lindex $line 2] }
                complement { dict set d complement [lindex $line 1] [lindex $line 2] }
                clockhv  { dict set d clockhv [lindex $line 1] }
                stages   { dict set d stages [lindex $line 1] }
                default  { if {[string trim $line] ne "" && ![string match #* [string trim $line]]} { dict lappend d extra $line } }
            }
        }
        close $ch
        set pf [file join $build $cell [t lib]__$cell.pins]
        if {![file exists $pf]} { error "cell '$cell' is not built ($pf missing): run make" }
        set ch [open $pf]
        foreach line [split [read $ch] \n] {
            switch -- [lindex $line 0] {
                size { dict set d w [lindex $line 1]; dict set d h [lindex $line 2] }
                pin {
                    lassign $line - name cl use layer x0 y0 x1 y1
                    dict lappend d ports $name
                    dict set d pins $name [list $cl $use $layer $x0 $y0 $x1 $y1]
                    if {$cl eq "input"}  { dict lappend d ins $name }
                    if {$cl eq "output"} { dict lappend d outs $name }
                }
            }
        }
        close $ch
        return $d
    }
    # evaluate a Liberty-style boolean function (!, &, |, parentheses) for
    # a dict of input values
    proc evalfn {fn vals} {
        set e [string map {& " && " | " || "} $fn]
        dict for {k v} $vals { set e [regsub -all "\\m$k\\M" $e $v] }
        return [expr "($e) ? 1 : 0"]
    }
}
set ::acro::root [file normalize [file join [file dirname [info script]] ..]]
