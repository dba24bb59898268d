# Compare the committed metastability report with the regenerated one (tclsh).
#   compare.tcl text COMMITTED REGENERATED RES   byte-equal, first differing line named
#   compare.tcl damage CASEDIR REGENERATED RES   one number of a copy of the committed
#       report changed (tests/cases/<case>/case.tcl: report / line / field / delta /
#       expect) must fail the compare at that line
proc slurp {f} { set ch [open $f]; set t [read $ch]; close $ch; return $t }
source [file join [file dirname [file normalize [info script]]] .. .. flow result.tcl]
proc textcmp {name a b} {
    set la [split $a \n]; set lb [split $b \n]; set d {}
    for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} { if {[lindex $la $i] ne [lindex $lb $i]} { lappend d [expr {$i+1}] } }
    if {$d eq {}} { return [list 1 "$name equals the regenerated report" {}] }
    set i [expr {[lindex $d 0]-1}]
    return [list 0 "$name: [llength $d] line(s) differ from the regenerated report (make meta-bless after review); first, line [expr {$i+1}]: committed '[string trim [lindex $la $i]]' regenerated '[string trim [lindex $lb $i]]'" $d]
}
switch -- [lindex $argv 0] {
    text {
        lassign $argv - com gen res
        if {![file exists $com]} { result $res 0 "$com missing (make meta-bless writes it)"; exit }
        if {![file exists $gen]} { result $res 0 "$gen missing (the bench did not finish)"; exit }
        lassign [textcmp $com [slurp $com] [slurp $gen]] ok msg
        result $res $ok $msg
    }
    damage {
        # case.tcl: report FILE / line REGEXP (the first matching line) / field N / delta X / expect FAIL
        lassign $argv - dir gen res
        set c [dict create]
        foreach line [split [slurp [file join $dir case.tcl]] \n] {
            if {[regexp {^\s*(#|$)} $line]} continue
            dict set c [lindex $line 0] [lindex $line 1]
        }
        set com [dict get $c report]
        if {![file exists $com] || ![file exists $gen]} { result $res 0 "case [file tail $dir]: $com or $gen missing"; exit }
        set lines [split [slurp $com] \n]
        set row [lsearch -regexp $lines [dict get $c line]]
        if {$row < 0} { result $res 0 "case [file tail $dir]: no line matching '[dict get $c line]' in $com"; exit }
        set old [lindex $lines $row]
        lassign [lindex [regexp -all -inline -indices {\S+} $old] [dict get $c field]] i0 i1
        set v [string range $old $i0 $i1]
        if {![string is double -strict $v]} { result $res 0 "case [file tail $dir]: field [dict get $c field] of line [expr {$row+1}] is '$v', not a number"; exit }
        set nv [format %.1f [expr {$v + [dict get $c delta]}]]
        set new [string replace $old $i0 $i1 $nv]
        if {$new eq $old} { result $res 0 "case [file tail $dir]: the damage changed nothing"; exit }
        lassign [textcmp "damaged $com" [join [lreplace $lines $row $row $new] \n] [slurp $gen]] ok msg d
        set got [expr {$ok ? "PASS" : "FAIL"}]
        set hit [expr {($row+1) in $d}]
        set caught [expr {$got eq [dict get $c expect] && $hit}]
        result $res $caught "case [file tail $dir]: line [expr {$row+1}] field [dict get $c field] $v -> $nv: compare $got[expr {$hit ? " at the damaged line" : ", damaged line not reported"}] ([expr {$caught ? "caught" : "MISSED"}])"
    }
    default { puts stderr "usage: see the header"; exit 2 }
}
