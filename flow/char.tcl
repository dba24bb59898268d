# Characterise one cell at one corner on its extracted netlist (tclsh):
# NLDM delay/transition tables, internal energy, input capacitance, leakage
# per state -- all points in ONE ngspice session.
#   tclsh flow/char.tcl CELL CORNER BUILD            -> BUILD/CELL/char/CORNER.data
#   tclsh flow/char.tcl CELL CORNER BUILD check LIB  -> re-simulate one arc off the
#        table grid and compare with LIB's interpolated value (10 %): res/libcheck_CORNER.res
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech corners.tcl]
source [file join $root tech charspec.tcl]
source [file join $root flow cellinfo.tcl]

lassign $argv cell corner build mode libfile
if {[catch {
    set info [acro::cellinfo $cell $build]
    set lib  [acro::corner $corner lib]
    set temp [acro::corner $corner temp]
    set vp   [acro::corner $corner vpwr]
    set models [acro::models]
} err]} { puts stderr "char: $err"; exit 2 }
set kind [dict get $info kind]
set vl [acro::corner $corner vddl]
set low [dict get $info lowswing]
proc amp {p} { global low vl vp; return [expr {$p in $low ? $vl : $vp}] }
set ins  [dict get $info ins]
set outs [dict get $info outs]
set bdir [file join $build $cell]
set net  [file join $bdir chk tt_${cell}_flat.pex.spice]
if {![file exists $net]} { puts stderr "char: no extracted netlist $net (run make check-$cell)"; exit 2 }
set wd [file join $bdir char]
file mkdir $wd
set tag [expr {$mode eq "check" ? "check_$corner" : $corner}]
set data [file join $wd $tag.raw.txt]
file delete -force $data

set T1 1e-9          ;# input edge 1 (rise)
set T2 8e-9          ;# input edge 2 (fall)
set TSTOP 15e-9
set TSTEP 5p         ;# print step; ngspice's own step control sets accuracy

# arcs: every input to every output it can change, with the side inputs at
# the first sensitising assignment
set arcs {}
foreach o $outs {
    set fn [dict get $info functions $o]
    foreach i $ins {
        set others [lsearch -all -inline -not -exact $ins $i]
        set n [llength $others]
        for {set a 0} {$a < (1 << $n)} {incr a} {
            set side {}
            set k 0
            foreach p $others { dict set side $p [expr {($a >> $k) & 1}]; incr k }
            set f0 [acro::evalfn $fn [dict merge $side [dict create $i 0]]]
            set f1 [acro::evalfn $fn [dict merge $side [dict create $i 1]]]
            if {$f0 != $f1} {
                lappend arcs [list $i $o [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}] $side]
                break
            }
        }
    }
}

proc pulse {v0 v1 tr} {
    global T1 T2
    set full [expr {$tr * 1e-9 / ($::acro::slew_hi - $::acro::slew_lo)}]
    return "\[ $v0 $v1 $T1 $full $full [expr {$T2 - $T1 - $full}] 40e-9 \]"
}
set d {}
lappend d "* characterisation of $cell at $corner" ".lib $models $lib" ".include $net" ".temp $temp" ".option noinit"
lappend d "VPWR VPWR 0 $vp" "VGND VGND 0 0"
if {"VDDL" in [dict get $info ports]} { lappend d "VVDDL VDDL 0 $vl" }
foreach p $ins { lappend d "V$p $p 0 PULSE(0 0 1n 1n 1n 1n 40n)" }
foreach o $outs { lappend d "CL$o $o 0 1e-15" }
lappend d "XDUT [join [dict get $info ports] { }] tt_${cell}_flat"
# keep only what is measured (all node vectors would cost time and memory)
set sv {}
foreach p $ins { lappend sv "v($p)" "i(V$p)" }
foreach p $outs { lappend sv "v($p)" }
if {"VDDL" in [dict get $info ports]} { lappend sv "i(VVDDL)" }
lappend d ".save [join $sv { }] i(VPWR)"
lappend d ".control" "set noaskquit"
set vh [expr {$vp/2.0}]
set v20 [expr {$vp*$::acro::slew_lo}]; set v80 [expr {$vp*$::acro::slew_hi}]
set slews $::acro::slew_index; set loads $::acro::load_index
if {$mode eq "check"} { set slews [list $::acro::check_slew]; set loads [list $::acro::check_load]; set arcs [lrange $arcs 0 0] }
proc setsrc {i side arc_in tr} {
    global vp d
    foreach p [dict keys $side] {
        set v [expr {[dict get $side $p] * [amp $p]}]
        lappend d "alter @V$p\[pulse\] = \[ $v $v 1e-9 1e-9 1e-9 1e-9 40e-9 \]"
    }
    lappend d "alter @V$arc_in\[pulse\] = [pulse 0 [amp $arc_in] $tr]"
}
set ai 0
foreach arc $arcs {
    lassign $arc i o unate side
    set oe1 [expr {$unate eq "positive_unate" ? "RISE" : "FALL"}]
    set oe2 [expr {$unate eq "positive_unate" ? "FALL" : "RISE"}]
    foreach s $slews {
        foreach c $loads {
            setsrc $i $side $i $s
            foreach oo $outs { lappend d "alter CL$oo = [expr {$c*1e-12}]" }
            lappend d "tran $TSTEP $TSTOP"
            # edge 1: input rises (input threshold: half its own swing)
            set vhi [expr {[amp $i]/2.0}]
            lappend d "meas tran d1 TRIG v($i) VAL=$vhi RISE=1 TARG v($o) VAL=$vh $oe1=1"
            if {$oe1 eq "RISE"} {
                lappend d "meas tran t1 TRIG v($o) VAL=$v20 RISE=1 TARG v($o) VAL=$v80 RISE=1"
            } else {
                lappend d "meas tran t1 TRIG v($o) VAL=$v80 FALL=1 TARG v($o) VAL=$v20 FALL=1"
            }
            lappend d "meas tran q1 INTEG i(VPWR) FROM=[expr {$T1*0.5}] TO=[expr {$T2 - 0.5e-9}]"
            lappend d "meas tran d2 TRIG v($i) VAL=$vhi FALL=1 TARG v($o) VAL=$vh $oe2=1"
            if {$oe2 eq "RISE"} {
                lappend d "meas tran t2 TRIG v($o) VAL=$v20 RISE=1 TARG v($o) VAL=$v80 RISE=1"
            } else {
                lappend d "meas tran t2 TRIG v($o) VAL=$v80 FALL=1 TARG v($o) VAL=$v20 FALL=1"
            }
            lappend d "meas tran q2 INTEG i(VPWR) FROM=[expr {$T2 - 0.5e-9}] TO=[expr {$TSTOP - 0.5e-9}]"
            lappend d "meas tran qi1 INTEG i(V$i) FROM=[expr {$T1*0.5}] TO=[expr {$T2 - 0.5e-9}]"
            lappend d "meas tran qi2 INTEG i(V$i) FROM=[expr {$T2 - 0.5e-9}] TO=[expr {$TSTOP - 0.5e-9}]"
            lappend d "echo \"ARC $ai $s $c \$&d1 \$&t1 \$&q1 \$&d2 \$&t2 \$&q2 \$&qi1 \$&qi2\" >> $data"
        }
    }
    incr ai
}
# input capacitance of every pin (at the quoted slew, smallest load, side inputs sensitising)
if {$mode ne "check"} {
    foreach i $ins {
        set side {}
        foreach a $arcs { if {[lindex $a 0] eq $i} { set side [lindex $a 3]; break } }
        setsrc $i $side $i $::acro::quote_slew
        foreach oo $outs { lappend d "alter CL$oo = [expr {[lindex $::acro::load_index 0]*1e-12}]" }
        lappend d "tran $TSTEP $TSTOP"
        lappend d "meas tran qi1 INTEG i(V$i) FROM=[expr {$T1*0.5}] TO=[expr {$T2 - 0.5e-9}]"
        lappend d "meas tran qi2 INTEG i(V$i) FROM=[expr {$T2 - 0.5e-9}] TO=[expr {$TSTOP - 0.5e-9}]"
        lappend d "echo \"CAP $i \$&qi1 \$&qi2\" >> $data"
    }
    # leakage in every input state
    set n [llength $ins]
    for {set a 0} {$a < (1 << $n)} {incr a} {
        set k 0; set st {}
        foreach p $ins {
            set v [expr {(($a >> ($n-1-$k)) & 1)}]
            lappend st $v
            lappend d "alter @V$p\[pulse\] = \[ [expr {$v*[amp $p]}] [expr {$v*[amp $p]}] 1e-9 1e-9 1e-9 1e-9 40e-9 \]"
            incr k
        }
        set sname "s[join $st {}]"
        set pl "-i(VPWR)*$vp"
        if {"VDDL" in [dict get $info ports]} { append pl " - i(VVDDL)*$vl" }
        lappend d "op" "let pl = $pl" "echo \"LEAK $sname \$&pl\" >> $data"
    }
}
lappend d "quit" ".endc" ".end"
set deck [file join $wd $tag.sp]
set f [open $deck w]; puts $f [join $d \n]; close $f
catch {exec ngspice -b $deck > [file join $wd $tag.log] 2>@1}
if {![file exists $data]} { puts stderr "char: ngspice wrote nothing (see [file join $wd $tag.log])"; exit 1 }

# ---- collect into a dict
set r [dict create cell $cell corner $corner vp $vp arcs {} cap {} leak {}]
set ch [open $data]
while {[gets $ch line] >= 0} {
    switch -- [lindex $line 0] {
        ARC {
            lassign $line - ai s c d1 t1 q1 d2 t2 q2 qi1 qi2
            # delays may be slightly negative (slow input, strong cell, tiny
            # load: the output crosses 50 % first); transitions may not
            foreach v [list $d1 $t1 $d2 $t2] tr {0 1 0 1} {
                if {![string is double -strict $v] || ($tr && $v <= 0)} { puts stderr "char: $cell $corner arc $ai at slew $s load $c failed to measure (see [file join $wd $tag.log])"; exit 1 }
            }
            dict set r pt $ai $s $c [list $d1 $t1 [expr {-$q1*$vp}] $d2 $t2 [expr {-$q2*$vp}]]
        }
        CAP  { set a [amp [lindex $line 1]]; dict set r cap [lindex $line 1] [list [expr {abs([lindex $line 2])/$a}] [expr {abs([lindex $line 3])/$a}]] }
        LEAK { dict set r leak [lindex $line 1] [lindex $line 2] }
    }
}
close $ch
dict set r arcs $arcs
if {$mode eq "check"} {
    # compare with the Liberty table (bilinear interpolation)
    source [file join $root flow libread.tcl]
    lassign [lindex $arcs 0] i o unate
    set got [dict get $r pt 0 $::acro::check_slew $::acro::check_load]
    set bad {}
    set msgs {}
    foreach {k idx} {cell_rise 0 cell_fall 0} {}
    set e1 [expr {$unate eq "positive_unate" ? "rise" : "fall"}]
    set e2 [expr {$unate eq "positive_unate" ? "fall" : "rise"}]
    foreach {tab val} [list cell_$e1 [lindex $got 0] cell_$e2 [lindex $got 3] ${e1}_transition [lindex $got 1] ${e2}_transition [lindex $got 4]] {
        set want [expr {[acro::lib_lookup $libfile $cell $o $i $tab $::acro::check_slew $::acro::check_load] * 1e-9}]
        set err [expr {abs($val - $want) / $want}]
        lappend msgs [format "%s %.1fps vs table %.1fps (%.1f%%)" $tab [expr {$val*1e12}] [expr {$want*1e12}] [expr {$err*100}]]
        if {$err > 0.10} { lappend bad $tab }
    }
    set res [expr {[info exists env(ACRO_CHECK_OUT)] ? $env(ACRO_CHECK_OUT) : [file join $bdir res libcheck_$corner.res]}]
    file mkdir [file dirname $res]
    set ok [expr {$bad eq {}}]
    set f [open $res w]; puts $f "[expr {$ok ? "PASS" : "FAIL"}] $i->$o at slew $::acro::check_slew ns, load $::acro::check_load pF: [join $msgs {; }]"; close $f
    puts "libcheck $cell $corner: [expr {$ok ? "PASS" : "FAIL"}] [join $msgs {; }]"
    exit 0
}
set f [open [file join $wd $corner.data] w]; puts $f $r; close $f
puts "char $cell $corner: [llength $arcs] arcs, [llength [dict get $r leak]] leakage states"
