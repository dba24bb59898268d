# Compare committed energy-bench outputs with the regenerated ones (tclsh).
#   compare.tcl text COMMITTED REGENERATED RES    line-by-line, byte-equal
#   compare.tcl png  COMMITTED REGENERATED RES    byte-equal, committed < 100 KB
#   compare.tcl damage CASEDIR REGENDIR RES       a damaged copy of a committed
#       table (tests/cases/<case>/case.tcl) must fail the text compare at the
#       damaged line
# RES gets one line: PASS|FAIL detail.
proc slurp {f {bin 0}} {
    set ch [open $f]; if {$bin} { fconfigure $ch -translation binary }
    set t [read $ch]; close $ch; return $t
}
source [file join [file dirname [file normalize [info script]]] .. .. flow result.tcl]
# line numbers (1-based) where the two texts differ
proc difflines {a b} {
    set la [split $a \n]; set lb [split $b \n]
    set d {}
    for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { lappend d [expr {$i+1}] }
    }
    return $d
}
proc textcmp {name a b} {
    set d [difflines $a $b]
    if {$d eq {}} { return [list 1 "$name equals the regenerated table" {}] }
    set i [expr {[lindex $d 0]-1}]
    set msg "$name: [llength $d] line(s) differ from the regenerated table (make energy-bless after review); first, line [expr {$i+1}]:\
        committed '[string trim [lindex [split $a \n] $i]]' regenerated '[string trim [lindex [split $b \n] $i]]'"
    return [list 0 $msg $d]
}
set cmd [lindex $argv 0]
switch -- $cmd {
    text {
        lassign $argv - com gen res
        if {![file exists $com]} { result $res 0 "$com missing (make energy-bless writes it)"; exit }
        lassign [textcmp $com [slurp $com] [slurp $gen]] ok msg
        result $res $ok $msg
    }
    png {
        lassign $argv - com gen res
        if {![file exists $com]} { result $res 0 "$com missing (make energy-bless writes it)"; exit }
        set a [slurp $com 1]; set b [slurp $gen 1]
        if {[string length $a] >= 100*1024} { result $res 0 "$com is [string length $a] bytes (limit 100 KB)"; exit }
        if {$a ne $b} { result $res 0 "$com differs from the regenerated plot ([string length $a] vs [string length $b] bytes)"; exit }
        result $res 1 "$com equals the regenerated plot ([string length $a] bytes)"
    }
    damage {
        # case.tcl: report FILE / section TEXT / cell NAME / column N / delta X / expect FAIL
        lassign $argv - dir gendir res
        set c [dict create]
        foreach line [split [slurp [file join $dir case.tcl]] \n] {
            if {[regexp {^\s*(#|$)} $line]} continue
            dict set c [lindex $line 0] [lindex $line 1]
        }
        set com [dict get $c report]
        set gen [file join $gendir [file tail $com]]
        if {![file exists $com]} { result $res 0 "case [file tail $dir]: $com missing (make energy-bless writes it)"; exit }
        set lines [split [slurp $com] \n]
        # the cell's row below the section heading; field `column` (the cell name is field 0)
        set sec [lsearch -glob $lines "[dict get $c section]*"]
        if {$sec < 0} { result $res 0 "case [file tail $dir]: no section '[dict get $c section]' in $com"; exit }
        set row [lsearch -start $sec -regexp $lines "^[dict get $c cell]\\s"]
        if {$row < 0} { result $res 0 "case [file tail $dir]: no row [dict get $c cell] in $com"; exit }
        set old [lindex $lines $row]
        set f [regexp -all -inline -indices {\S+} $old]
        lassign [lindex $f [dict get $c column]] i0 i1
        set v [string range $old $i0 $i1]
        set nv [format %.2f [expr {$v + [dict get $c delta]}]]
        set new [string replace $old $i0 $i1 $nv]
        if {$new eq $old} { result $res 0 "case [file tail $dir]: the damage changed nothing"; exit }
        set dmg [join [lreplace $lines $row $row $new] \n]
        lassign [textcmp "damaged $com" $dmg [slurp $gen]] ok msg d
        set got [expr {$ok ? "PASS" : "FAIL"}]
        set hit [expr {[expr {$row+1}] in $d}]
        set caught [expr {$got eq [dict get $c expect] && $hit}]
        result $res $caught "case [file tail $dir]: [dict get $c cell] '[dict get $c section]' field [dict get $c column] $v -> $nv: compare $got[expr {$hit ? " at the damaged line [expr {$row+1}]" : ", damaged line not reported"}] ([expr {$caught ? "caught" : "MISSED"}])"
    }
    default { puts stderr "usage: compare.tcl text|png|damage ..."; exit 2 }
}
