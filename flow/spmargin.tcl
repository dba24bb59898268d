# Self-precharge margin of the SPFF cells on the extracted netlist (tclsh).
#   tclsh flow/spmargin.tcl CELL BUILD OUTFILE
#   CELL = spff_se_1 | spff_diff_1
# Reads BUILD/CELL/chk/tt_CELL_flat.pex.spice (subckt tt_CELL_flat), or the
# file named by env ACRO_SPICE_NET, and runs ONE ngspice session per corner
# (tt, ss, ff of tech/corners.tcl; at most 2 at a time).  In each session VDDL
# is stepped by `alter` over 3.3 3.0 2.6 2.3 2.0 1.65 V (a point above the
# corner's VPWR is replaced by VPWR, duplicates dropped; if fewer than 6
# remain -- ss, VPWR 3.0 -- the corner's nominal VDDL is added); every step is
# one transient of 11 forced bits (0->1 and 1->0, isolated and repeated) plus
# 6 random ones.  A last transient at the nominal VDDL switches D (source
# VSEL) to 53 calm cycles of D=1 then 53 of D=0.  CLK 100 MHz 0..VDDL, 50 ps
# edges, D 0..VDDL mid-cycle (DN = !D), 30 fF on Q (and QN).
#   (a) margin = t(precharge gate PRB falls below VPWR-|Vtp|)
#              - t(the output that rises -- Q on 0->1, QN on 1->0 (diff) --
#                reaches 90 % VPWR),  minimum over all D transitions; > 0.
#       spff_se_1 has no QN: on 1->0 no dynamic node is discharged and PRB
#       must stay high; should it fall, the margin is taken against Q
#       reaching 10 % VPWR.  A 0->1 (either cell) or 1->0 (diff) without a
#       precharge event in its cycle fails ("no precharge").
#   (b) calm D=1 / D=0: the dynamic node (X; SB and RB) stays above
#       VPWR-XDROOP_MAX, PRB stays above VPWR-|Vtp| (precharge PMOS never on),
#       Q (and QN) stay within QGLITCH_FRAC*VPWR of their rail; every fall of
#       the dynamic node below VPWR/2 is counted as a redundant transition.
# Internal nodes are found by their connections, not by name (the extractor
# names unlabelled nets a_<x>_<y>#):
#   spff_se_1   X   = net on an NMOS gated by D (not to VGND) and on a PMOS to VPWR
#               PRB = gate of a PMOS VPWR-X that is not the output of an
#                     inverter driven by X (that one is the keeper's XN)
#   spff_diff_1 SB/RB = as X with D / DN;  PRB = gate of a PMOS VPWR-SB that
#                     also gates a PMOS VPWR-RB
# Writes OUTFILE (a deterministic table: 1 ps / 1 mV, no paths or dates), the
# same on stdout; exit 0 all pass, 1 some check fails (FAIL lines), 2 usage
# or input error.  Decks, logs and waveforms: BUILD/CELL/spmargin/<OUTFILE name>/.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech corners.tcl]

# ---- stated parameters
set VTP          0.8      ;# |Vtp| used for pfet_g5v0d10v5 (low side: counts the precharge PMOS on early): on below VPWR-|Vtp|
set XDROOP_MAX   0.5      ;# calm: dynamic node must stay above VPWR-0.5 V
set QGLITCH_FRAC 0.1      ;# calm: Q/QN within 10 % VPWR of its rail
set QSET_FRAC    0.9      ;# output "settled" at 90 % VPWR
set T            10e-9    ;# 100 MHz
set TR           50e-12   ;# CLK and D edges
set CL           30e-15   ;# on Q and QN
set STEP         10e-12   ;# transient print step and waveform grid (linearize)
set TMAX         50e-12   ;# largest internal step, margin runs (200 ps moved Q-90 % by up to 100 ps; 50 ps is within 2 ps of 10 ps)
set TMAX_CALM    500e-12  ;# largest internal step, calm run (no timing measured)
set SWEEP        {3.3 3.0 2.6 2.3 2.0 1.65}
set CORNERS      {tt ss ff}
set CALM         53       ;# cycles per calm block (52 measured after settling)
set JOBS         2        ;# ngspice sessions at a time

proc die {msg} { puts stderr "spmargin: $msg"; exit 2 }
if {[llength $argv] != 3} { die "usage: tclsh flow/spmargin.tcl CELL BUILD OUTFILE   (CELL = spff_se_1 | spff_diff_1)" }
lassign $argv cell build outfile
switch -- $cell {
    spff_se_1   { set ports {D CLK Q VPWR VGND};        set diff 0 }
    spff_diff_1 { set ports {D DN CLK Q QN VPWR VGND};  set diff 1 }
    default     { die "unknown cell '$cell': this check knows spff_se_1 and spff_diff_1" }
}
set sub tt_${cell}_flat
if {[info exists env(ACRO_SPICE_NET)] && $env(ACRO_SPICE_NET) ne ""} {
    set net [file normalize $env(ACRO_SPICE_NET)]
    if {![file exists $net]} { die "ACRO_SPICE_NET names $net, which does not exist" }
} else {
    set net [file normalize [file join $build $cell chk $sub.pex.spice]]
    if {![file exists $net]} { die "no extracted netlist $net: run `make B=$build check-$cell` first" }
}
if {[catch {set models [acro::models]} e]} { die $e }

# ---- read the subckt: ports and transistors (continuation lines joined)
set f [open $net]; set txt [read $f]; close $f
set txt [regsub -all {\n\+} $txt " "]
set in 0; set sports {}; set devs {}
foreach line [split $txt \n] {
    set line [string tolower [string trim $line]]
    if {$line eq "" || [string index $line 0] eq "*"} continue
    if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> nm rest]} {
        if {$nm eq $sub} { set in 1; set sports [lsearch -all -inline -not -regexp [split [regsub -all {\s+} [string trim $rest] " "] " "] {=}] }
        continue
    }
    if {[string match .ends* $line]} { if {$in} break; continue }
    if {!$in} continue
    set w [regexp -all -inline {\S+} $line]
    if {[regexp {^[xm]} [lindex $w 0]] && [llength $w] >= 6} {
        set model [lindex $w 5]
        if {[string match *nfet* $model]} { set ty n } elseif {[string match *pfet* $model]} { set ty p } else continue
        lappend devs [list $ty [lindex $w 1] [lindex $w 2] [lindex $w 3] [lindex $w 4]]
    }
}
if {$sports eq {}} { die "$net holds no subckt $sub: run `make B=$build check-$cell` (or point ACRO_SPICE_NET at a netlist of $sub)" }
foreach p $ports {
    if {[string tolower $p] ni $sports} { die "subckt $sub in $net has no port $p (ports: $sports): rebuild with `make B=$build check-$cell`" }
}
if {$devs eq {}} { die "subckt $sub in $net has no transistors" }

# ---- internal nodes by connection
proc sdpair {d} { list [lindex $d 1] [lindex $d 3] }
proc other {d n} { expr {[lindex $d 1] eq $n ? [lindex $d 3] : [lindex $d 1]} }
# nets on an NMOS gated by IN whose other side is not VGND, also on a PMOS to VPWR
proc dynnode {in} {
    global devs
    set c1 {}; set c2 {}
    foreach d $devs {
        lassign $d ty dr g s
        if {$ty eq "n" && $g eq $in && "vgnd" ni [list $dr $s]} { lappend c1 $dr $s }
        if {$ty eq "p" && [expr {$dr eq "vpwr"}] + [expr {$s eq "vpwr"}] == 1} { lappend c2 [other $d vpwr] }
    }
    set r [lsort -unique [lmap n $c1 { expr {$n in $c2 && $n ni {vpwr vgnd} ? $n : [continue]} }]]
    if {[llength $r] != 1} { die "cannot identify the dynamic node on D-input '$in' (candidates: [list $r]); is this an $::sub netlist?" }
    return [lindex $r 0]
}
# gates of PMOS between VPWR and node n
proc pgates {n} {
    global devs
    set r {}
    foreach d $devs { if {[lindex $d 0] eq "p" && [lsort [sdpair $d]] eq [lsort [list vpwr $n]]} { lappend r [lindex $d 2] } }
    return [lsort -unique $r]
}
if {!$diff} {
    set X [dynnode d]
    set inv {}
    foreach d $devs { if {[lindex $d 0] eq "n" && [lindex $d 2] eq $X && "vgnd" in [sdpair $d]} { lappend inv [other $d vgnd] } }
    set c [lmap g [pgates $X] { expr {$g ni $inv ? $g : [continue]} }]
    if {[llength $c] != 1} { die "cannot identify the precharge gate PRB (PMOS VPWR-X gates not driven from X: [list $c])" }
    set PRB [lindex $c 0]
    set dyn [list X $X]
} else {
    set SB [dynnode d]; set RB [dynnode dn]
    set c [lmap g [pgates $SB] { expr {$g in [pgates $RB] ? $g : [continue]} }]
    if {[llength $c] != 1} { die "cannot identify the precharge gate PRB (common gate of the PMOS VPWR-SB and VPWR-RB: [list $c])" }
    set PRB [lindex $c 0]
    set dyn [list SB $SB RB $RB]
}
set nodes "PRB=$PRB"; foreach {k v} $dyn { append nodes " $k=$v" }
puts "spmargin $cell: netlist $net; nodes $nodes"

# ---- stimulus: bit k is applied mid-cycle k and sampled at the edge (k+1)T
proc prbs {seed n} {
    set s $seed; set out {}
    for {set i 0} {$i < $n} {incr i} {
        set s [expr {(1664525 * $s + 1013904223) % 4294967296}]
        lappend out [expr {($s >> 16) & 1}]
    }
    return $out
}
set forced {0 0 1 1 0 0 1 0 1 0 1}
set head   [concat $forced [prbs 7 6]]            ;# margin runs (every VDDL point)
set calmb  [concat {0 0 0} [lrepeat $CALM 1] [lrepeat $CALM 0] 0]   ;# calm run
set c1 3                                          ;# calm D=1 block starts here
set c0 [expr {$c1 + $CALM}]                       ;# calm D=0 block
set nshort [llength $head]
set nlong  [llength $calmb]
proc clkpwl {n} {
    global T TR
    set p "0 0"
    for {set k 1} {$k <= $n} {incr k} {
        set tu [expr {$k*$T}]; set td [expr {$tu + $T/2}]
        append p [format " %.6e 0 %.6e 1 %.6e 1 %.6e 0" [expr {$tu-$TR/2}] [expr {$tu+$TR/2}] [expr {$td-$TR/2}] [expr {$td+$TR/2}]]
    }
    return $p
}
proc datapwl {bits} {
    global T TR
    set prev [lindex $bits 0]; set p "0 $prev"
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [lindex $bits $k]
        if {$b != $prev} {
            set t [expr {$k*$T + $T/2}]
            append p [format " %.6e %d %.6e %d" [expr {$t-$TR/2}] $prev [expr {$t+$TR/2}] $b]
            set prev $b
        }
    }
    return $p
}
# VDDL points of a corner: the sweep with points above VPWR replaced by VPWR,
# duplicates dropped; if fewer than 6 remain (ss: 3.3 -> 3.0 = VPWR), the
# corner's nominal VDDL is added.  Descending.
proc vddls {c} {
    global SWEEP
    set vp [acro::corner $c vpwr]
    set l [lsort -real -decreasing -unique [lmap v $SWEEP { format %.2f [expr {min($v, $vp)}] }]]
    if {[llength $l] < 6} { set l [lsort -real -decreasing -unique [concat $l [format %.2f [acro::corner $c vddl]]]] }
    return $l
}

set wd [file join [file normalize $build] $cell spmargin [file rootname [file tail $outfile]]]
file mkdir $wd
set vecs [list v(q) v(xdut.$PRB)]
if {$diff} { lappend vecs v(qn) }
foreach {k v} $dyn { lappend vecs v(xdut.$v) }
# instance by port name; extractor extras: body/substrate ports tied to their
# rail, any other unknown port left on its own net with 1 Gohm to ground
set inst "XDUT"; set extra {}
foreach p $sports {
    switch -regexp -- $p {
        {^(vsubs|vnb|sub|substrate)$} { append inst " vgnd" }
        {^vpb$}                       { append inst " vpwr" }
        default {
            append inst " $p"
            if {$p ni [string tolower $ports]} { lappend extra "Rx_[llength $extra] $p 0 1e9" }
        }
    }
}
append inst " $sub"
if {$extra ne {}} { set inst [join [concat $extra [list $inst]] \n] }
# one session per corner: a margin run per VDDL point (TMAX), then the calm
# run at the nominal VDDL (TMAX_CALM); D is switched between the two
# patterns by the source SEL
proc deck {c} {
    global models net wd vecs inst head calmb nshort nlong T STEP TMAX TMAX_CALM CL diff
    set vp [acro::corner $c vpwr]; set vnom [format %.2f [acro::corner $c vddl]]
    set d [list "* spmargin $c" {*}[acro::fetlib $c] ".include $net" ".temp [acro::corner $c temp]" ".option noinit"]
    lappend d "VPWR vpwr 0 $vp" "VGND vgnd 0 0" "VL vl 0 $vnom" "VSEL sel 0 0"
    lappend d "Vckn ckn 0 PWL([clkpwl $nlong])" "Bck clk 0 V=v(vl)*v(ckn)"
    lappend d "Vdm dm 0 PWL([datapwl $head])" "Vdc dc 0 PWL([datapwl $calmb])"
    lappend d "Bdn dnorm 0 V=v(dm)*(1-v(sel))+v(dc)*v(sel)" "Bd d 0 V=v(vl)*v(dnorm)"
    if {$diff} { lappend d "Bdb dn 0 V=v(vl)*(1-v(dnorm))" "CLQN qn 0 $CL" }
    lappend d "CLQ q 0 $CL" $inst ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    set i 0
    foreach v [vddls $c] {
        set f [file join $wd $c.$i.txt]; file delete $f
        lappend d "alter VL dc=$v" "tran $STEP [expr {($nshort+1)*$T}] 0 $TMAX" "linearize [join $vecs]" "wrdata $f [join $vecs]" "destroy all"
        incr i
    }
    set f [file join $wd $c.calm.txt]; file delete $f
    lappend d "alter VL dc=$vnom" "alter VSEL dc=1" "tran $STEP [expr {($nlong+1)*$T}] 0 $TMAX_CALM" "linearize [join $vecs]" "wrdata $f [join $vecs]"
    lappend d "quit" ".endc" ".end"
    set ch [open [file join $wd $c.sp] w]; puts $ch [join $d \n]; close $ch
}
foreach c $CORNERS { deck $c }
# run the sessions, at most JOBS at a time (one model thread each)
set env(OMP_NUM_THREADS) 1
set queue $CORNERS; set running {}
proc done {c ch lg} {
    global running
    puts -nonewline $lg [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1; catch {close $ch}; close $lg
        set running [lsearch -all -inline -not -exact $running $c]
    }
}
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $JOBS} {
        set c [lindex $queue 0]; set queue [lrange $queue 1 end]
        set lg [open [file join $wd $c.log] w]
        set ch [open "|ngspice -D num_threads=1 -b [file join $wd $c.sp] 2>@1" r]
        fconfigure $ch -blocking 0
        fileevent $ch readable [list done $c $ch $lg]
        lappend running $c
    }
    vwait running
}

# ---- waveforms (uniform grid after linearize)
proc wload {file} {
    set ch [open $file]; set names [regexp -all -inline {\S+} [gets $ch]]; set data [read $ch]; close $ch
    set n [llength $names]; set i 0
    foreach nm $names { set col($i) {} ; incr i }
    set i 0
    foreach v [regexp -all -inline {\S+} $data] { lappend col([expr {$i % $n}]) $v; incr i }
    set w [dict create]
    for {set i 0} {$i < $n} {incr i} { dict set w [lindex $names $i] $col($i) }
    return $w
}
proc idx {t} { expr {max(0, min($::npts-1, int(round($t/$::dt))))} }
# first crossing of lvl in dir (r|f) in [t0,t1]; {} if none
proc cross {vs lvl dir t0 t1} {
    set i [idx $t0]; set pv [lindex $vs $i]
    for {incr i} {$i <= [idx $t1]} {incr i} {
        set x [lindex $vs $i]
        if {($dir eq "r" && $pv < $lvl && $x >= $lvl) || ($dir eq "f" && $pv > $lvl && $x <= $lvl)} {
            return [expr {($i - 1 + ($lvl-$pv)/($x-$pv)) * $::dt}]
        }
        set pv $x
    }
    return {}
}
proc ext {vs op t0 t1} { tcl::mathfunc::$op {*}[lrange $vs [idx $t0] [idx $t1]] }
proc at {vs t} { lindex $vs [idx $t] }
proc ps {t} { format %d [expr {round($t*1e12)}] }
proc mv {v} { format %d [expr {round($v*1e3)}] }

# load a run's waveform; {} (and a FAIL) if missing or cut short
proc getrun {f n what log} {
    global T STEP fails
    if {![file exists $f]} { lappend fails "$what: ngspice wrote no waveform"; puts stderr "spmargin: see $log"; return {} }
    set w [wload $f]
    set ts [dict get $w time]; set ::npts [llength $ts]
    set ::dt [expr {([lindex $ts end] - [lindex $ts 0]) / ($::npts - 1)}]
    if {[lindex $ts end] < ($n+1)*$T - 2*$STEP} {
        lappend fails "$what: ngspice stopped at [ps [lindex $ts end]] ps"; puts stderr "spmargin: see $log"; return {}
    }
    return $w
}
set rows {}; set calm {}; set fails {}
foreach c $CORNERS {
    set vp [acro::corner $c vpwr]; set vnom [format %.2f [acro::corner $c vddl]]
    set log [file join $wd $c.log]
    set i -1
    foreach v [vddls $c] {
        incr i
        set n $nshort; set bits $head
        set w [getrun [file join $wd $c.$i.txt] $n "$c VDDL=$v" $log]
        if {$w eq {}} { lappend rows [format "%-3s %5.2f %5.2f %6s %4s %9s  FAIL" $c $vp $v - - -]; continue }
        set q [dict get $w v(q)]; set prb [dict get $w v(xdut.$PRB)]
        set qn [expr {$diff ? [dict get $w v(qn)] : {}}]
        # capture: Q (QN) 0.3 ns before the next edge; the first edge after
        # the operating point (power-up state of the latch) is not judged
        set nerr 0
        for {set k 2} {$k <= $n} {incr k} {
            set b [lindex $bits [expr {$k-1}]]; set tsmp [expr {($k+1)*$T - 0.3e-9}]
            set vq [at $q $tsmp]
            if {$b ? $vq < (1-$QGLITCH_FRAC)*$vp : $vq > $QGLITCH_FRAC*$vp} { incr nerr }
            if {$diff} { set vq [at $qn $tsmp]; if {!$b ? $vq < (1-$QGLITCH_FRAC)*$vp : $vq > $QGLITCH_FRAC*$vp} { incr nerr } }
        }
        # margin over the transitions
        set m {}; set ntr 0; set nopre 0
        for {set k 2} {$k <= $n} {incr k} {
            set b [lindex $bits [expr {$k-1}]]
            if {$b == [lindex $bits [expr {$k-2}]]} continue
            incr ntr
            set te [expr {$k*$T}]; set t1 [expr {$te + $T - $STEP}]
            set tp [cross $prb [expr {$vp-$VTP}] f $te $t1]
            if {$b || $diff} {
                set tq [cross [expr {$b ? $q : $qn}] [expr {$QSET_FRAC*$vp}] r $te $t1]
            } else {
                set tq [cross $q [expr {(1-$QSET_FRAC)*$vp}] f $te $t1]
            }
            if {$tp eq ""} { if {$b || $diff} { incr nopre }; continue }
            if {$tq eq ""} { set tq $t1 }
            lappend m [expr {$tp - $tq}]
        }
        set mm [expr {$m eq {} ? {} : [tcl::mathfunc::min {*}$m]}]
        set ok [expr {$nerr == 0 && $nopre == 0 && $mm ne {} && $mm > 0}]
        lappend rows [format "%-3s %5.2f %5.2f %6d %4d %9s  %s" $c $vp $v $ntr [expr {$nerr + $nopre}] [expr {$mm eq {} ? "-" : [ps $mm]}] [expr {$ok ? "PASS" : "FAIL"}]]
        if {$nerr} { lappend fails "$c VDDL=$v: $nerr capture errors" }
        if {$nopre} { lappend fails "$c VDDL=$v: $nopre transitions without a precharge event" }
        if {$mm ne {} && $mm <= 0} { lappend fails "$c VDDL=$v: precharge margin [ps $mm] ps <= 0" }
    }
    # calm blocks at the nominal VDDL
    set w [getrun [file join $wd $c.calm.txt] $nlong "$c calm" $log]
    if {$w eq {}} { lappend calm [format "%-3s %5.2f %5.2f  %3s %6s %8s %9s %8s %9s  FAIL" $c $vp $vnom - - - - - -]; continue }
    set q [dict get $w v(q)]; set prb [dict get $w v(xdut.$PRB)]
    set qn [expr {$diff ? [dict get $w v(qn)] : {}}]
    foreach {s b} [list $c1 1 $c0 0] {
        set t0 [expr {($s+2)*$T - $T/4}]; set t1 [expr {($s+$CALM)*$T + 0.4*$T}]
        set ncyc [expr {$CALM - 1}]
        set droop 0; set red 0
        foreach {k nd} $dyn {
            set vs [dict get $w v(xdut.$nd)]
            set droop [expr {max($droop, $vp - [ext $vs min $t0 $t1])}]
            set tt $t0
            while {[set tt [cross $vs [expr {$vp/2}] f $tt $t1]] ne ""} { incr red; set tt [expr {$tt + $STEP}] }
        }
        set pmin [ext $prb min $t0 $t1]
        set qdev [expr {$b ? $vp - [ext $q min $t0 $t1] : [ext $q max $t0 $t1]}]
        if {$diff} { set qdev [expr {max($qdev, $b ? [ext $qn max $t0 $t1] : $vp - [ext $qn min $t0 $t1])}] }
        set ok1 [expr {$droop < $XDROOP_MAX}]; set ok2 [expr {$pmin > $vp - $VTP}]; set ok3 [expr {$qdev < $QGLITCH_FRAC*$vp}]
        set ok [expr {$ok1 && $ok2 && $ok3 && $red == 0}]
        lappend calm [format "%-3s %5.2f %5.2f  D=%d %6d %8d %9.3f %8d %9d  %s" $c $vp $vnom $b $ncyc [mv $droop] $pmin [mv $qdev] $red [expr {$ok ? "PASS" : "FAIL"}]]
        if {$red} { lappend fails "$c calm D=$b: $red redundant transitions on [join [dict keys $dyn] /] (fell below VPWR/2)" }
        if {!$ok1} { lappend fails "$c calm D=$b: [join [dict keys $dyn] /] droop [mv $droop] mV >= [mv $XDROOP_MAX] mV" }
        if {!$ok2} { lappend fails "$c calm D=$b: PRB min [format %.3f $pmin] V <= VPWR-|Vtp| (precharge PMOS on)" }
        if {!$ok3} { lappend fails "$c calm D=$b: output glitch [mv $qdev] mV >= [format %.0f [expr {100*$QGLITCH_FRAC}]] % VPWR" }
    }
}

# ---- report
set o {}
set dn [join [dict keys $dyn] /]
set qs [expr {$diff ? "Q/QN" : "Q"}]
lappend o "spmargin $cell: self-precharge margin (subckt $sub)"
lappend o "CLK 100 MHz 0..VDDL, 50 ps edges; D 0..VDDL[expr {$diff ? {, DN = !D} : {}}]; 30 fF on $qs; |Vtp| = [format %.2f $VTP] V"
lappend o "VDDL points {$SWEEP}: above VPWR replaced by VPWR, duplicates dropped, nominal VDDL added if < 6 remain"
lappend o ""
lappend o "(a) margin = t(PRB < VPWR-|Vtp|) - t([expr {$diff ? {Q (0->1) / QN (1->0)} : {Q}}] > 90 % VPWR), min over $qs transitions"
if {!$diff} { lappend o "    (1->0 discharges no node: PRB must stay high; counted only if it falls, against Q < 10 % VPWR)" }
lappend o "    [llength $forced] forced + [expr {$nshort - [llength $forced]}] random bits per point (max step [ps $TMAX] ps); err = capture errors + transitions without precharge"
lappend o [format "%-3s %5s %5s %6s %4s %9s  %s" crn VPWR VDDL trans err margin_ps pass]
set o [concat $o $rows]
lappend o ""
lappend o "(b) calm: [expr {$CALM-1}] cycles of D=1 and of D=0 after Q settled, at nominal VDDL;"
lappend o "    $dn droop < [mv $XDROOP_MAX] mV (min > VPWR-[format %.2f $XDROOP_MAX] V), PRB min > VPWR-|Vtp|, $qs off-rail < [format %.0f [expr {100*$QGLITCH_FRAC}]] % VPWR, no fall of $dn below VPWR/2"
lappend o [format "%-3s %5s %5s  %3s %6s %8s %9s %8s %9s  %s" crn VPWR VDDL D cycles droop_mV PRBmin_V Qdev_mV redundant pass]
set o [concat $o $calm]
lappend o ""
foreach l $fails { lappend o "FAIL $l" }
lappend o [expr {[llength $fails] ? "RESULT FAIL ([llength $fails] failing)" : "RESULT PASS"}]
file mkdir [file dirname [file normalize $outfile]]
set ch [open $outfile w]; puts $ch [join $o \n]; close $ch
puts [join $o \n]
exit [expr {[llength $fails] ? 1 : 0}]
