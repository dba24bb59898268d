# Canonical flat SPICE netlist (tclsh or Magic's Tcl).  Magic writes the
# devices and coupling capacitors of an extraction in hash order, which
# changes from run to run (and a capacitor's two nodes in either order), so
# two clean builds simulated the same circuit with differently ordered
# matrices and differed in the last digits.  The simulations read a canonical
# copy: devices and capacitors sorted (a capacitor's two nodes in name order),
# renumbered.  Same circuit, same numbers on every run.
namespace eval acro {
    proc canon_spice {f} {
        set ch [open $f]; set t [read $ch]; close $ch
        set lines {}
        foreach l [split $t \n] {
            if {[string match +* $l] && $lines ne {}} { lset lines end "[lindex $lines end] [string trim [string range $l 1 end]]" } else { lappend lines $l }
        }
        set head {}; set devs {}; set caps {}; set tail {}; set state head
        foreach l $lines {
            if {[regexp {^X\S*\s+(.*)$} $l -> rest]} { lappend devs $rest; set state body; continue }
            if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> a b rest]} {
                if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
                lappend caps "$a $b $rest"; set state body; continue
            }
            if {$state eq "head"} { if {![string match "\* NGSPICE*" $l]} { lappend head $l } } else { lappend tail $l }
        }
        set o $head
        set n 0; foreach d [lsort $devs] { lappend o "X$n $d"; incr n }
        set n 0; foreach c [lsort $caps] { lappend o "C$n $c"; incr n }
        set ch [open $f w]; puts $ch [join [concat $o $tail] \n]; close $ch
    }
}
