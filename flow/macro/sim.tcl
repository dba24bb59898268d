# Post-layout simulation of acrosync_x8 against its Verilog model (tclsh).
#   tclsh flow/macro/sim.tcl CORNER NETLIST VECTORS MODEL.v WORKDIR RES ?CYCLES?
# NETLIST: Magic's flat extraction of the macro (subckt acrosync_x8, C to
# ground and coupling, cthresh 0).  ONE ngspice session: the 8 lanes driven
# with the committed seeded vectors (VECTORS, one line of D[0..7] per clock
# cycle; the first CYCLES lines, all by default); Q[i] sampled before every
# next rising edge and compared cycle by cycle with the Verilog model (Icarus,
# the same vectors).  Writes RES ("PASS|FAIL <detail>") and WORKDIR/summary.txt
# (the report lines, no paths or dates).
# Stated choices:
#   100 MHz clock (10 ns), CLK high 5 ns; edges 100 ps (0-100 %); D changes at
#   the falling CLK edges; CLK and D swing 0..VDDL of the corner (tt 1.80 V,
#   ss 1.60 V; the lowest VDDL of the corner table at ss is the harder case);
#   30 fF on every Q; Q sampled 0.2 ns before the next rising edge; a 1 must
#   reach 95 % of VPWR, a 0 stay below 5 %.
#   ngspice: tran with print step 20 ps and maximum internal step TMAX below
#   (the step control resolves the edges: on the first 12 cycles at tt every
#   Q crossing lies within 45 ps of a run with a 20 ps maximum step, at a
#   sixth of its CPU; default tolerances).
#   CLK-to-Q: CLK at 50 % of VDDL to Q at 50 % of VPWR, every Q edge, worst per lane.
#   Conditional capture: the first stage's dynamic node X of every lane
#   (found by its connections: the net on an NMOS gated by D[i] that does not
#   reach VGND and on a PMOS to VPWR) may fall below VPWR/2 only in the CLK-high
#   half of a cycle that captures a 1 over a stored 0 (model); any other fall
#   is a redundant transition (counted, must be 0).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech corners.tcl]

set PERIOD  10e-9
set TRISE   100e-12
set CLOAD   30e-15
set SAMPLE  0.2e-9
set TSTEP   20e-12
set TMAX    1e-9
set HI_FRAC 0.95
set LO_FRAC 0.05
set NL      8
set MINCMP  200      ;# cycles compared, on every lane (the model's x skips a sample)

lassign $argv corner netlist vectors model wd res ncyc
foreach v {netlist vectors model wd res} { set $v [file normalize [set $v]] }
file mkdir $wd [file dirname $res]
proc finish {ok msg} {
    global res
    set f [open $res w]; puts $f "[expr {$ok ? {PASS} : {FAIL}}] $msg"; close $f
    puts "macro sim [lindex $::argv 0]: [expr {$ok ? {PASS} : {FAIL}}] $msg"
    exit 0
}
if {[catch {
    set lib  [acro::corner $corner lib]
    set temp [acro::corner $corner temp]
    set vp   [acro::corner $corner vpwr]
    set vl   [acro::corner $corner vddl]
    set models [acro::models]
} err]} { puts stderr "macro sim: $err"; exit 2 }
if {![file exists $netlist]} { finish 0 "no extracted netlist $netlist" }

# ---- vectors
set vec {}
foreach line [split [read [set ch [open $vectors]]] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} continue
    if {![regexp {^[01]{8}$} $line]} { finish 0 "bad vector line '$line' in $vectors" }
    lappend vec [split $line ""]
}
close $ch
if {$ncyc ne ""} { set vec [lrange $vec 0 [expr {$ncyc-1}]] }
set N [llength $vec]
proc edge_t {k} { return [expr {($k + 1) * $::PERIOD}] }
set tstop [expr {($N + 1) * $PERIOD}]

# ---- netlist: devices (continuation lines joined); X of every lane
set txt [read [set ch [open $netlist]]]; close $ch
set lines {}
foreach l [split $txt \n] {
    if {[string match +* $l] && $lines ne {}} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
}
set sub ""; set devs {}
foreach l $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> name ports]} { set sub $name; set subports $ports; continue }
    if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)} $l -> d g s b m]} {
        lappend devs [list [expr {[string match *nfet* $m] ? "n" : "p"}] $d $g $s]
    }
}
if {$sub ne "acrosync_x8" && $sub ne "acrosync_x8_s3"} { finish 0 "no subckt acrosync_x8 in $netlist" }
set xnet {}
for {set i 0} {$i < $NL} {incr i} {
    set cand {}
    foreach dv $devs {
        lassign $dv k d g s
        if {$k ne "n" || $g ne "D\[$i\]" || "VGND" in [list $d $s]} continue
        foreach n [list $d $s] {
            foreach pv $devs {
                lassign $pv k2 d2 g2 s2
                if {$k2 eq "p" && (($d2 eq $n && $s2 eq "VPWR") || ($s2 eq $n && $d2 eq "VPWR"))} {
                    if {$n ni $cand} { lappend cand $n }
                }
            }
        }
    }
    dict set xnet $i $cand
}
# a copy of the netlist with the X nets as extra ports (no other change)
set probes {}
set net2 [file join $wd macro_probe.spice]
set out {}
foreach l $lines {
    if {[regexp -nocase {^\.subckt\s} $l]} {
        for {set i 0} {$i < $NL} {incr i} {
            if {[llength [dict get $xnet $i]] == 1} { append l " [dict get $xnet $i]"; lappend probes $i }
        }
    }
    lappend out $l
}
set f [open $net2 w]; puts $f [join $out \n]; close $f

# ---- deck
set d {}
lappend d "* acrosync_x8 post-layout at $corner" {*}[acro::fetlib $corner] ".include $net2" ".temp $temp" ".option noinit"
lappend d "VPWR vpwr 0 $vp" "VGND vgnd 0 0"
set pwl "0 0"
for {set k 0} {$k < $N} {incr k} {
    set t [edge_t $k]; set tf [expr {$t + $PERIOD/2}]
    append pwl " $t 0 [expr {$t + $TRISE}] $vl $tf $vl [expr {$tf + $TRISE}] 0"
}
lappend d "VCLK clk 0 PWL($pwl)"
for {set i 0} {$i < $NL} {incr i} {
    set pwl "0 [expr {[lindex $vec 0 $i] * $vl}]"
    for {set k 1} {$k < $N} {incr k} {
        set a [lindex $vec $k-1 $i]; set b [lindex $vec $k $i]
        if {$a == $b} continue
        set t [expr {[edge_t [expr {$k-1}]] + $PERIOD/2}]
        append pwl " $t [expr {$a * $vl}] [expr {$t + $TRISE}] [expr {$b * $vl}]"
    }
    lappend d "VD$i d$i 0 PWL($pwl)"
    lappend d "CL$i q$i 0 $CLOAD"
}
set conn {clk}
for {set i 0} {$i < $NL} {incr i} { lappend conn d$i }
for {set i 0} {$i < $NL} {incr i} { lappend conn q$i }
lappend conn vpwr vgnd
foreach i $probes { lappend conn x$i }
lappend d "XDUT [join $conn { }] $sub"
set vs {v(clk)}
for {set i 0} {$i < $NL} {incr i} { lappend vs v(q$i) }
foreach i $probes { lappend vs v(x$i) }
lappend d ".save [join $vs { }]"
set data [file join $wd wave.txt]
file delete $data
lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=6"
lappend d "tran $TSTEP $tstop 0 $TMAX" "wrdata $data [join $vs { }]" "quit" ".endc" ".end"
set f [open [file join $wd deck.sp] w]; puts $f [join $d \n]; close $f
set ::env(OMP_NUM_THREADS) 1
# libgomp's idle thread spins otherwise (~20 % of the CPU of a run); results are the same
set ::env(OMP_WAIT_POLICY) passive
set wall0 [clock milliseconds]
catch {exec ngspice -b [file join $wd deck.sp] > [file join $wd ngspice.log] 2>@1}
set cpu [expr {([clock milliseconds] - $wall0) / 1000.0}]
if {![file exists $data]} { finish 0 "ngspice wrote no data: see [file join $wd ngspice.log]" }

# ---- waveforms (actual time points; linear interpolation between them)
set ch [open $data]
set cols [lrange [gets $ch] 1 end]
set T {}; set W [dict create]
foreach c $cols { dict set W $c {} }
while {[gets $ch line] >= 0} {
    if {[llength $line] < 2} continue
    lappend T [lindex $line 0]
    foreach c $cols v [lrange $line 1 end] { dict lappend W $c $v }
}
close $ch
set npts [llength $T]
if {$npts < 2 || [lindex $T end] < $tstop * 0.999} { finish 0 "ngspice stopped early: see [file join $wd ngspice.log]" }
proc idx {t} {
    global T npts
    set lo 0; set hi [expr {$npts-1}]
    while {$hi - $lo > 1} { set m [expr {($lo+$hi)/2}]; if {[lindex $T $m] <= $t} { set lo $m } else { set hi $m } }
    return $lo
}
proc at {sig t} {
    global T W
    set k [idx $t]; set v [dict get $W $sig]
    set t0 [lindex $T $k]; set t1 [lindex $T $k+1]
    if {$t1 eq "" || $t1 == $t0} { return [lindex $v $k] }
    set a [lindex $v $k]; set b [lindex $v $k+1]
    return [expr {$a + ($b - $a) * ($t - $t0) / ($t1 - $t0)}]
}
proc cross {sig t0 t1 lvl} {
    global T W
    set v [dict get $W $sig]
    set prev ""
    for {set k [idx $t0]} {$k < [llength $T] && [lindex $T $k] <= $t1} {incr k} {
        set x [lindex $v $k]
        if {$prev ne "" && ($prev - $lvl) * ($x - $lvl) <= 0 && $prev != $x} {
            set tp [lindex $T $k-1]
            return [expr {$tp + ($lvl - $prev) * ([lindex $T $k] - $tp) / ($x - $prev)}]
        }
        set prev $x
    }
    return ""
}
proc vmin {sig t0 t1} {
    global T W
    set v [dict get $W $sig]; set m ""
    for {set k [idx $t0]} {$k < [llength $T] && [lindex $T $k] <= $t1} {incr k} {
        set x [lindex $v $k]; if {$m eq "" || $x < $m} { set m $x }
    }
    return $m
}

# ---- Verilog model on the same vectors
set tb [file join $wd tb.v]
set f [open $tb w]
puts $f "`timescale 1ns/1ps\nmodule tb;\n  reg CLK; reg \[7:0\] D; wire \[7:0\] Q;"
puts $f "  $sub dut (.CLK(CLK), .D(D), .Q(Q));"
puts $f "  initial begin"
proc bits {k} { return [join [lreverse [lindex $::vec $k]] ""] }
puts $f "    CLK = 0; D = 8'b[bits 0];"
set tp 0.0
set ev {}
for {set k 0} {$k < $N} {incr k} {
    set t [edge_t $k]
    lappend ev [list $t "CLK = 1;"] [list [expr {$t + $PERIOD/2}] "CLK = 0;"]
    if {$k + 1 < $N} { lappend ev [list [expr {$t + $PERIOD/2}] "D = 8'b[bits [expr {$k+1}]];"] }
    lappend ev [list [expr {[edge_t [expr {$k+1}]] - $SAMPLE}] "\$display(\"%b\", Q);"]
}
foreach e [lsort -real -index 0 $ev] {
    lassign $e t stmt
    set dl [expr {round(($t - $tp) * 1e12)}]
    puts $f "    #[format %.3f [expr {$dl / 1000.0}]] $stmt"
    set tp [expr {$tp + $dl * 1e-12}]
}
puts $f "    \$finish;\n  end\nendmodule"
close $f
if {[catch {exec iverilog -o [file join $wd tb.vvp] $tb $model} e]} { finish 0 "iverilog: $e" }
set exp [lsearch -all -inline -regexp [split [exec vvp -n [file join $wd tb.vvp]] \n] {^[01xz]{8}$}]
if {[llength $exp] != $N} { finish 0 "Icarus gave [llength $exp] samples for $N cycles" }

# ---- compare, levels, CLK-to-Q, conditional capture
set bad 0; set msgs {}; set ncmp 0
set whi ""; set wlo ""
set dq [dict create]; set red [dict create]
for {set i 0} {$i < $NL} {incr i} { dict set dq $i 0.0; dict set red $i 0; dict set lcmp $i 0 }
# the model's stage-1 state before edge k is D at edge k-1
for {set k 0} {$k < $N} {incr k} {
    set te [edge_t $k]
    set ts [expr {[edge_t [expr {$k+1}]] - $SAMPLE}]
    set e [string reverse [lindex $exp $k]]   ;# bit i = lane i
    set counted 0
    for {set i 0} {$i < $NL} {incr i} {
        set b [string index $e $i]
        if {$b ni {0 1}} continue
        set counted 1; dict incr lcmp $i
        set v [at v(q$i) $ts]
        set got [expr {$v > $vp/2.0}]
        if {$b} { if {$whi eq "" || $v < $whi} { set whi $v } } else { if {$wlo eq "" || $v > $wlo} { set wlo $v } }
        if {$got != $b} { incr bad; lappend msgs [format "cycle %d Q\[%d\]=%d want %d (%.2fV)" $k $i $got $b $v]; continue }
        if {$b && $v < $HI_FRAC*$vp} { incr bad; lappend msgs [format "cycle %d Q\[%d\] high only %.3fV" $k $i $v]; continue }
        if {!$b && $v > $LO_FRAC*$vp} { incr bad; lappend msgs [format "cycle %d Q\[%d\] low at %.3fV" $k $i $v]; continue }
        set pb [expr {$k ? [string index [string reverse [lindex $exp $k-1]] $i] : ""}]
        if {$pb in {0 1} && $pb != $b} {
            set tc [cross v(q$i) $te $ts [expr {$vp/2.0}]]
            set tk [cross v(clk) [expr {$te - $TRISE}] [expr {$te + 2*$TRISE}] [expr {$vl/2.0}]]
            if {$tc ne "" && $tk ne "" && $tc - $tk > [dict get $dq $i]} { dict set dq $i [expr {$tc - $tk}] }
        }
    }
    if {$counted} { incr ncmp }
    # X of every probed lane: a fall below VPWR/2 while CLK is high only on a 0 -> 1 capture
    foreach i $probes {
        set cap [expr {[lindex $vec $k $i] == 1 && ($k == 0 || [lindex $vec $k-1 $i] == 0)}]
        set m [vmin v(x$i) $te [expr {$te + $PERIOD/2}]]
        if {$k > 0 && !$cap && $m < $vp/2.0} { dict incr red $i }
    }
}
set nred 0
dict for {i n} $red { incr nred $n }
set noprobe [expr {$NL - [llength $probes]}]
set dqs {}
dict for {i t} $dq { lappend dqs [format %.0f [expr {$t*1e12}]] }
set lvlhi [expr {$whi eq "" ? "-" : [format "%.3f V (%.1f %%)" $whi [expr {100.0*$whi/$vp}]]}]
set lvllo [expr {$wlo eq "" ? "-" : [format "%.3f V (%.1f %%)" $wlo [expr {100.0*$wlo/$vp}]]}]
set f [open [file join $wd summary.txt] w]
puts $f [format "%s: VPWR %.2f V, CLK/D 0..%.2f V, %d cycles compared x 8 lanes, %d mismatches" $corner $vp $vl $ncmp $bad]
puts $f [format "%s: worst Q high %s, worst Q low %s" $corner $lvlhi $lvllo]
puts $f [format "%s: worst CLK-to-Q per lane (ps, 30 fF): %s" $corner [join $dqs " "]]
puts $f [format "%s: redundant X discharges (conditional capture) %d, lanes without X found %d" $corner $nred $noprobe]
close $f
# a lane the model leaves x would drop out of the comparison unseen
set short {}
dict for {i n} $lcmp { if {$n < $MINCMP} { lappend short "Q\[$i\] $n" } }
set ok [expr {$bad == 0 && $nred == 0 && $noprobe == 0 && $ncmp >= $MINCMP && $short eq {}}]
set msg [format "%d cycles x 8 lanes, %d mismatches, worst high %s, worst low %s, worst CLK-to-Q %s ps, %d redundant X discharges%s (ngspice %.0f s)" \
    $ncmp $bad $lvlhi $lvllo [lindex [lsort -integer $dqs] end] $nred [expr {$noprobe ? ", X not found in $noprobe lanes" : ""}] $cpu]
if {$ncmp < $MINCMP} { append msg "; fewer than $MINCMP cycles compared" }
if {$short ne {}} { append msg "; lanes compared in fewer than $MINCMP cycles: [join $short {, }]" }
if {$bad} { append msg "; [join [lrange $msgs 0 3] {; }]" }
set f [open [file join $wd mismatches.txt] w]; puts $f "$bad $nred $noprobe"; close $f
finish $ok $msg
