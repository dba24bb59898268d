# Stage 'abut' (mk/abut.mk): stream-level abutment of the built cell GDS.
#   tclsh flow/abut.tcl good   OUTDIR RES GDS...
#   tclsh flow/abut.tcl damage CASEDIR OUTDIR RES GDS...
# flow/abut.py builds one layout of abutted rows from the GDS files alone
# (KLayout instancing, no Magic), flow/check.tcl runs the kit's sky130A_mr.drc
# (feol beol offgrid) on it, flow/abut.py names the abutment of every item.
# A damaged case (case.tcl: cells, damage "CELL LAYER/DT PULL", expect FAIL,
# rules RULE...) runs the same on its cells with the damage applied: it is
# caught when the check fails with every rule named among its items, and the
# same cells undamaged pass.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]

source [file join $root flow result.tcl]
# build the layout in DIR, run the deck; returns {drc-line items pairs-lines}
proc run {dir gds {damage ""}} {
    global root
    file delete -force $dir; file mkdir $dir
    set args [list -rd mode=build -rd gds=[join $gds { }] -rd out=[file join $dir abut.gds] \
                  -rd top=abut -rd place=[file join $dir abut.place] -rd tap=[acro::t lib]__tap]
    if {$damage ne ""} { lappend args -rd damage=$damage }
    if {[catch {exec klayout -b -r [file join $root flow abut.py] {*}$args 2>@1} log]} {
        return [list "FAIL abut.py: $log" -1 {}]
    }
    set build [lindex [split [string trim $log] \n] end]
    set res [file join $dir drc.res]
    exec tclsh [file join $root flow check.tcl] klayout [file join $dir abut.gds] abut $res
    set line [firstline $res]
    regexp {(\d+) items} $line -> n
    set pairs {}
    if {$n > 0} {
        catch {exec klayout -b -r [file join $root flow abut.py] -rd mode=explain -rd place=[file join $dir abut.place] \
                   -rd report=[file join $dir drc.xml] -rd out=[file join $dir pairs.txt]}
        if {[file exists [file join $dir pairs.txt]]} {
            set pairs [split [string trim [read [set ch [open [file join $dir pairs.txt]]]]] \n]; close $ch
        }
    }
    return [list "$line; [string map {"abut: " ""} $build]" $n $pairs]
}
proc readcase {dir} {
    set d [dict create cells {} damage "" expect FAIL rules {}]
    set txt [read [set ch [open [file join $dir case.tcl]]]]; close $ch
    foreach line [split $txt \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        dict set d [lindex $line 0] [lindex $line 1]
    }
    return $d
}

switch -- [lindex $argv 0] {
    good {
        lassign [lrange $argv 1 2] dir res
        lassign [run $dir [lrange $argv 3 end]] line n pairs
        set why [expr {$n > 0 ? " -- at [join [lmap p [lrange $pairs 0 2] {regsub -all {\s+} [string trim $p] " "}] {; }] (all in $dir/pairs.txt)" : ""}]
        result $res [expr {$n == 0}] "stream abutment: $line$why"
    }
    damage {
        lassign [lrange $argv 1 3] case dir res
        set c [readcase $case]
        set gds {}
        foreach g [lrange $argv 4 end] {
            foreach x [dict get $c cells] { if {[string match *__$x.gds $g]} { lappend gds $g } }
        }
        if {[llength $gds] != [llength [dict get $c cells]]} { result $res 0 "case [file tail $case]: cells [dict get $c cells] not all built"; exit 0 }
        # the same cells undamaged must pass: the damage alone fails the check
        lassign [run [file join $dir control] $gds] cline cn
        if {$cn != 0} { result $res 0 "case [file tail $case]: the undamaged cells [dict get $c cells] already fail: $cline"; exit 0 }
        lassign [run [file join $dir damaged] $gds [dict get $c damage]] line n pairs
        set got [expr {$n == 0 ? "PASS" : "FAIL"}]
        set miss {}
        foreach r [dict get $c rules] { if {![regexp "'?\\m[string map {. \\.} $r]\\M" [join $pairs \n]]} { lappend miss $r } }
        set ok [expr {$got eq [dict get $c expect] && $miss eq {}}]
        result $res $ok "damaged [file tail $case] ([dict get $c damage]): $got[expr {$miss ne {} ? ", rules [join $miss {, }] not among the items" : ""}] -- [expr {$ok ? "caught" : "MISSED"}]; $line"
    }
    default { puts stderr "usage: see the header of flow/abut.tcl"; exit 2 }
}
