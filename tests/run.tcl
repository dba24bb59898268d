# acrosync_hv test runner (tclsh).  Levels as in OpenRAM: 1 rules/lints,
# 2 cells, 3 arrays.  Each damaged case in tests/cases/<level>_<name>/case.tcl
# must be caught; the good sources must pass the lints.
#   tclsh tests/run.tcl LEVEL...            every case of those levels
#   tclsh tests/run.tcl -case NAME          one case alone
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lint.tcl]
source [file join $root flow pmos_gate_check.tcl]
cd $root
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : [exec nproc]}]

proc readcase {dir} {
    set d [dict create map {} append {} rules "" cell "" input "" check "" view "" halve "" corner tt expect "" ours "" ref ""]
    set txt [read [set ch [open [file join $dir case.tcl]]]]; close $ch
    set cmd ""
    foreach line [split $txt \n] {
        if {$cmd eq "" && [regexp {^\s*(#|$)} $line]} continue
        append cmd $line \n
        if {![info complete $cmd]} continue
        set line $cmd; set cmd ""
        set k [lindex $line 0]
        switch -- $k {
            map - append { dict lappend d $k [lindex $line 1] [lindex $line 2] }
            default { dict set d $k [lindex $line 1] }
        }
    }
    return $d
}

set fails 0
set rows {}
proc row {lvl name what got ok} {
    global rows fails
    lappend rows [format "%-3s %-28s %-40s %-8s" $lvl $name $what [expr {$ok ? "caught" : "MISSED"}]]
    if {!$ok} { incr fails }
}

proc level1 {only} {
    global root fails rows
    if {$only eq ""} {
        # the good sources pass every lint
        set good [list [list rules tech/rules.tcl]]
        foreach f [lsort [glob cells/*/layout.tcl]] { lappend good [list layout $f] }
        foreach f [lsort [glob cells/*/*.cdl]] { lappend good [list cdl $f] [list pmosgate $f] }
        set nbad 0
        foreach g $good {
            lassign $g what f
            set txt [read [set ch [open $f]]]; close $ch
            set bad [lint_$what $txt]
            if {$bad ne {}} { incr nbad; puts "lint $what $f: [join $bad {; }]" }
        }
        lappend rows [format "%-3s %-28s %-40s %-8s" 1 "good sources" "[llength $good] files linted" [expr {$nbad ? "FAIL" : "clean"}]]
        if {$nbad} { incr fails }
    }
    foreach dir [lsort [glob -nocomplain tests/cases/1_*]] {
        set name [file tail $dir]
        if {$only ne "" && $only ne $name} continue
        set c [readcase $dir]
        set txt [read [set ch [open [file join $dir [dict get $c input]]]]]; close $ch
        set bad [lint_[dict get $c check] $txt]
        row 1 $name "lint [dict get $c check]: [llength $bad] finding(s)" {} [expr {$bad ne {}}]
    }
}

# a committed view, damaged in a copy, must fail its check
proc viewdamage {dir c} {
    global root env
    set name [file tail $dir]
    set db [file join $root build damage $name]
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
            set r [catch {exec tclsh [file join $root flow views.tcl] lefcheck $dmg [file join $root build] {*}$cells} msg]
            set got [expr {$r ? "FAIL" : "PASS"}]
        }
        xor {
            set env(ACRO_XOR_REF) [lmap x [dict get $c ref] {subst $x}]
            exec tclsh [file join $root flow check.tcl] xor [file join $db xor.res] {*}[lmap x [dict get $c ours] {subst $x}]
            unset env(ACRO_XOR_REF)
            set got [lindex [gets [set ch [open [file join $db xor.res]]]] 0]; close $ch
        }
        libcheck {
            lassign [dict get $c halve] cell - - -
            set env(ACRO_CHECK_OUT) [file join $db libcheck.res]
            catch {exec tclsh [file join $root flow char.tcl] $cell [dict get $c corner] [file join $root build] check $dmg}
            unset env(ACRO_CHECK_OUT)
            set got [lindex [gets [set ch [open [file join $db libcheck.res]]]] 0]; close $ch
        }
    }
    row 2 $name "[dict get $c view] [dict get $c check] -> $got" $got [string match [dict get $c expect]* $got]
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

proc damage {dir} {
    global root jobs env
    set name [file tail $dir]
    set c [readcase $dir]
    if {[dict get $c view] ne ""} { return [viewdamage $dir $c] }
    set lvl [string index $name 0]
    set cell [dict get $c cell]
    set db [file join $root build damage $name]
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
    puts "case $name: building damaged copy ([llength $targets] checks)"
    catch {exec make -k -j$jobs --no-print-directory B=$db SRC=[file join $db src] {*}$targets >& [file join $db make.log]}
    unset -nocomplain env(ACRO_RULES_DAMAGE)
    foreach {k v} [dict get $c expect] {
        set f [file join $db $cell res $k.res]
        if {[file exists $f]} { set got [gets [set ch [open $f]]]; close $ch } else { set got "NOT RUN (see $db/make.log)" }
        row $lvl $name "$cell $k -> [lindex $got 0]" $got [string match $v* $got]
    }
}

set levels {}; set only ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-case"} { set only [lindex $argv [incr i]]; set levels [string index $only 0] } else { lappend levels $a }
}
if {$levels eq {}} { set levels {1 2 3} }
foreach l $levels {
    if {$l == 1} { level1 $only; continue }
    foreach dir [lsort [glob -nocomplain tests/cases/${l}_*]] {
        if {$only ne "" && $only ne [file tail $dir]} continue
        damage $dir
    }
}
puts [format "%-3s %-28s %-40s %-8s" lvl case "damage -> check result" verdict]
puts [join $rows \n]
puts "tests: [expr {[llength $rows] - $fails}] passed, $fails failed"
file mkdir [file join $root build]
set ch [open [file join $root build tests_[join $levels {}].count] w]
puts $ch "[expr {[llength $rows] - $fails}] $fails"; close $ch
exit [expr {$fails ? 1 : 0}]
