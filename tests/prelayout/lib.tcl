# acrosync_hv pre-layout bench library (tclsh).  Deck writing, one ngspice
# process per deck, waveform parsing and the measurement helpers shared by
# every cell bench.  Waveforms come back from ngspice `wrdata` (one text file
# per tran run) and every measurement is made here in Tcl.
set PL(root)   [file normalize [file join [file dirname [info script]] ../..]]
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    puts stderr "PDK_ROOT must point at the folder that holds sky130A (export PDK_ROOT=...)"; exit 2
}
set PL(models) [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set PL(T)      10e-9     ;# 100 MHz clock
set PL(tr)     50e-12    ;# input edge
set PL(cl)     30e-15    ;# output load
array set VP  {tt 3.3 ss 3.0 ff 3.6}
array set VL  {tt 1.8 ss 1.6 ff 1.95}

# seeded LCG (Numerical Recipes constants): list of n bits
proc prbs {seed n} {
    set s $seed; set out {}
    for {set i 0} {$i < $n} {incr i} {
        set s [expr {(1664525 * $s + 1013904223) % 4294967296}]
        lappend out [expr {($s >> 16) & 1}]
    }
    return $out
}
# clock PWL, 0..1 normalised, rising at k*T (k>=1), 50 % duty, ncyc cycles
proc clkpwl {ncyc {t0 0}} {
    global PL
    set T $PL(T); set tr $PL(tr); set p "0 0"
    for {set k 1} {$k <= $ncyc} {incr k} {
        set tu [expr {$t0 + $k*$T}]; set td [expr {$tu + $T/2}]
        append p [format " %.6e 0 %.6e 1 %.6e 1 %.6e 0" [expr {$tu-$tr/2}] [expr {$tu+$tr/2}] [expr {$td-$tr/2}] [expr {$td+$tr/2}]]
    }
    return $p
}
# data PWL, 0..1 normalised: bits(k) is applied at k*T + T/2 (mid-cycle)
# so the edge at (k+1)*T samples bits(k).
proc datapwl {bits {inv 0}} {
    global PL
    set T $PL(T); set tr $PL(tr)
    set b0 [expr {[lindex $bits 0] ^ $inv}]
    set p "0 $b0"; set prev $b0
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [expr {[lindex $bits $k] ^ $inv}]
        if {$b != $prev} {
            set t [expr {$k*$T + $T/2}]
            append p [format " %.6e %d %.6e %d" [expr {$t-$tr/2}] $prev [expr {$t+$tr/2}] $b]
            set prev $b
        }
    }
    return $p
}
proc wdeck {file lines} { set f [open $file w]; puts $f [join $lines \n]; close $f }
# run one ngspice process; returns its log text
proc spice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} e]} { }
    set f [open $log]; set t [read $f]; close $f
    if {[regexp -line {^.*(Error|error:|singular|Timestep too small).*$} $t m]} { puts "ngspice: $m ($log)" }
    return $t
}
# read a wrdata file written with `set wr_vecnames` + `set wr_singlescale`
proc wload {file} {
    set f [open $file]; set hdr [gets $f]; set data [read $f]; close $f
    set names [regsub -all {\s+} [string trim $hdr] " "]
    set n [llength $names]
    foreach nm $names { set col($nm) {} }
    set vals [regexp -all -inline {\S+} $data]
    set i 0
    foreach v $vals { lappend col([lindex $names [expr {$i % $n}]]) $v; incr i }
    set w [dict create]
    foreach nm $names {
        set k [string tolower $nm]
        regexp {^v\((.*)\)$} $k -> k
        dict set w $k $col($nm)
    }
    return $w
}
# first time >= t0 at which vector v crosses lvl in dir (r|f|e); {} if none before t1
proc cross {w v lvl dir t0 {t1 1}} {
    set ts [dict get $w time]; set vs [dict get $w $v]
    set i [bsearch $ts $t0]
    set n [llength $ts]
    set pv [lindex $vs $i]; set pt [lindex $ts $i]
    for {incr i} {$i < $n} {incr i} {
        set t [lindex $ts $i]; set x [lindex $vs $i]
        if {$t > $t1} { return {} }
        if {($dir ne "f" && $pv < $lvl && $x >= $lvl) || ($dir ne "r" && $pv > $lvl && $x <= $lvl)} {
            return [expr {$pt + ($lvl-$pv)*($t-$pt)/($x-$pv)}]
        }
        set pv $x; set pt $t
    }
    return {}
}
proc bsearch {ts t} {
    set lo 0; set hi [expr {[llength $ts]-1}]
    while {$lo < $hi} {
        set m [expr {($lo+$hi+1)/2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi [expr {$m-1}] }
    }
    return $lo
}
proc at {w v t} {
    set ts [dict get $w time]; set vs [dict get $w $v]
    set i [bsearch $ts $t]
    set t0 [lindex $ts $i]; set v0 [lindex $vs $i]
    if {$i+1 >= [llength $ts]} { return $v0 }
    set t1 [lindex $ts [expr {$i+1}]]; set v1 [lindex $vs [expr {$i+1}]]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1-$v0)*($t-$t0)/($t1-$t0)}]
}
proc vmin {w v t0 t1} { vext $w $v $t0 $t1 min }
proc vmax {w v t0 t1} { vext $w $v $t0 $t1 max }
proc vext {w v t0 t1 op} {
    set ts [dict get $w time]; set vs [dict get $w $v]
    set i [bsearch $ts $t0]; set m [lindex $vs $i]
    for {} {$i < [llength $ts] && [lindex $ts $i] <= $t1} {incr i} {
        set m [tcl::mathfunc::$op $m [lindex $vs $i]]
    }
    return $m
}
# integral of vector v over [t0,t1] (trapezoid)
proc integ {w v t0 t1} {
    set ts [dict get $w time]; set vs [dict get $w $v]
    set i [bsearch $ts $t0]; set s 0.0
    set pt $t0; set pv [at $w $v $t0]
    for {incr i} {$i < [llength $ts] && [lindex $ts $i] < $t1} {incr i} {
        set t [lindex $ts $i]; set x [lindex $vs $i]
        set s [expr {$s + 0.5*($x+$pv)*($t-$pt)}]; set pt $t; set pv $x
    }
    set x [at $w $v $t1]
    return [expr {$s + 0.5*($x+$pv)*($t1-$pt)}]
}
# ---- result table
set PL(rows) {}; set PL(fail) 0
proc check {name value ok {unit ""}} {
    global PL
    lappend PL(rows) [list $name $value $unit [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr PL(fail) }
}
proc info_row {name value {unit ""}} {
    global PL
    lappend PL(rows) [list $name $value $unit "info"]
}
proc table {title} {
    global PL
    puts "== $title"
    foreach r $PL(rows) { puts [format "  %-46s %14s %-4s %s" {*}$r] }
    puts "== [expr {$PL(fail) ? "FAIL ($PL(fail) failing)" : "PASS"}]"
}
proc ns {t} { if {$t eq "" || [string is double -strict $t] == 0 || $t ne $t} { return NaN }; if {[catch {format %.3f [expr {$t*1e9}]} r]} { return NaN }; return $r }
proc deckhead {corner title} {
    global PL
    return [list "* $title ($corner)" ".lib $PL(models) $corner" ".temp 25" ".option noinit"]
}
# Capture check over a clocked sequence: bits(k) sampled at edge (k+1)*T;
# Q checked 0.3 ns before the next edge.  Returns list {nerr qhi_min qlo_max tr_list tf_list}
proc capture {w q bits vp vl {t0 0} {clk clk} {qn ""}} {
    global PL
    set T $PL(T); set nerr 0; set hi 1e9; set lo -1e9; set trs {}; set tfs {}
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set te [expr {$t0 + $k*$PL(T)}]
        set want [lindex $bits [expr {$k-1}]]
        set prevq [at $w $q [expr {$te - 0.3e-9}]]
        set v [at $w $q [expr {$te + $T - 0.3e-9}]]
        if {$want} { set hi [expr {min($hi,$v)}]; if {$v < 0.95*$vp} { incr nerr } } else {
            set lo [expr {max($lo,$v)}]; if {$v > 0.05*$vp} { incr nerr } }
        if {$qn ne ""} {
            set vn [at $w $qn [expr {$te + $T - 0.3e-9}]]
            if {$want} { set lo [expr {max($lo,$vn)}]; if {$vn > 0.05*$vp} { incr nerr } } else {
                set hi [expr {min($hi,$vn)}]; if {$vn < 0.95*$vp} { incr nerr } }
        }
        # CLK-to-Q when Q changes
        if {$k >= 2 && $want != [lindex $bits [expr {$k-2}]]} {
            set tc [cross $w $clk [expr {$vl/2}] r [expr {$te-0.2e-9}]]
            set tq [cross $w $q [expr {$vp/2}] [expr {$want ? "r" : "f"}] $tc [expr {$te+$T/2}]]
            if {$tq ne ""} { if {$want} { lappend trs [expr {$tq-$tc}] } else { lappend tfs [expr {$tq-$tc}] } }
        }
    }
    return [list $nerr $hi $lo $trs $tfs]
}
proc lmax {l} { if {$l eq {}} { return -99e-9 }; tcl::mathfunc::max {*}$l }
proc lmin {l} { if {$l eq {}} { return 99e-9 }; tcl::mathfunc::min {*}$l }
# run several decks as parallel ngspice processes (one process per deck)
proc spice_all {decks} {
    set pids {}
    foreach d $decks {
        set log [file rootname $d].log
        lappend pids [exec ngspice -b $d > $log 2>@1 &]
    }
    foreach p $pids { while {[file exists /proc/$p] && ![catch {exec ps -o stat= -p $p} s] && ![string match Z* $s]} { after 200 } ; catch {exec wait $p} }
    foreach d $decks {
        set f [open [file rootname $d].log]; set t [read $f]; close $f
        if {[regexp -line {^.*(Error|singular|Timestep too small|aborted).*$} $t m]} { puts "ngspice [file tail $d]: $m" }
    }
}
