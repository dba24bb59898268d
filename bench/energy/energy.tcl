# Clock / data energy bench (issue 7): SPFF against the other level-converting
# flip-flops and the kit's sky130_fd_sc_hd__dfxtp_1.
#   tclsh bench/energy/energy.tcl OUTDIR CELL=NETLIST...
#     CELL: spff_se_1 spff_diff_1 slls_1 cssa_1 lsclk_1; NETLIST: the extracted
#     tt_<cell>_flat.pex.spice (or a stand-in of that form, marked as such).
#   NOSIM=1 re-measures the waveforms already in OUTDIR; ENERGY_CORNERS=tt
#   runs one corner only (development).
# Writes OUTDIR/energy_tt.txt, energy_ss.txt, energy_vddl.png (from the tt
# table) and energy_target.res.
#
# One ngspice process per corner (tt and ss run side by side), driven through
# a pipe (ngspice -p) in two steps:
#   1. <c>.sp: every cell twice -- the energy copy (own sources, 0/25/50/75/100 %
#      data activity) and a D-to-Q copy whose D arrives at a coarse series of
#      setup offsets (200 ps steps), one rise and one fall per offset;
#   2. <c>.fine.sp: D-to-Q copies only, 25 ps steps below each cell's coarse
#      best offset (one copy for the rise, one for the fall).
# Every measurement is made here from the `wrdata` files.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tech corners.tcl]
source [file join $here netcount.tcl]
source [file join $here png.tcl]

set T    5e-9       ;# 200 MHz
set TR   50e-12     ;# input edges, 0-100 %
set CL   30e-15     ;# on Q and on QN
set TMAX 50e-12     ;# largest time step
if {[info exists env(ENERGY_TMAX)]} { set TMAX $env(ENERGY_TMAX) }
set OPTS ""        ;# further ngspice options
if {[info exists env(ENERGY_OPTS)]} { set OPTS $env(ENERGY_OPTS) }
set CORNERS {tt ss}
if {[info exists env(ENERGY_CORNERS)]} { set CORNERS $env(ENERGY_CORNERS) }
# D-to-CLK setup offsets (D before the edge > 0), ps: coarse, then fine around the best
set COARSE {}; for {set s 2600} {$s >= -1000} {incr s -200} { lappend COARSE $s }
set FINE_DN 175; set FINE_STEP 25
set K0 3            ;# first edge of a D-to-Q series
# the paper's rows (tests/fixtures/paper_table1.txt) and our cells
set PAPER {spff_se_1 "SPFF (single-ended)" spff_diff_1 "SPFF (differential)" slls_1 SLLS cssa_1 CSSA}
set KIT sky130_fd_sc_hd__dfxtp_1

lassign $argv out
set out [file normalize $out]
file mkdir $out
set nets [dict create]
foreach a [lrange $argv 1 end] {
    lassign [split $a =] c p
    dict set nets $c [file normalize $p]
}
foreach c {spff_se_1 spff_diff_1 slls_1 cssa_1 lsclk_1} {
    if {![dict exists $nets $c]} { error "energy.tcl: no netlist given for $c" }
    if {![file exists [dict get $nets $c]]} { error "energy.tcl: [dict get $nets $c] missing (build it: make check-$c)" }
}
if {![info exists env(PDK_ROOT)]} { error "energy.tcl: PDK_ROOT is not set" }
set kitnet [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {![file exists $kitnet]} { error "energy.tcl: no kit netlist at $kitnet" }
proc tcl::mathfunc::sum {args} { set s 0.0; foreach a $args { set s [expr {$s+$a}] }; return $s }

# ---------------------------------------------------------------- units
# A unit is the cell under test (cssa_1: with the lsclk_1 making its CKH):
#   name label kit standin count insts
# insts: {netlist subckt kinds}; kinds: per port the node kind
#   d dn ck ckh q qn (signals), vh (VDDH = VPWR), vl (VDDL), gnd
proc subckt_of {file} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line -nocase {^\.subckt\s+(\S+)\s+(.*)$} $t -> s p]} { error "no .subckt in $file" }
    set ports {}; foreach x $p { if {[string first = $x] < 0} { lappend ports $x } }
    return [list $s $ports [string match "*STAND-IN*" [lindex [split $t \n] 0]]]
}
set PINMAP {D d DN dn CLK ck CKH ckh Q q QN qn VPWR vh VGND gnd VDDL vl A ck X ckh}
set units {}
foreach {c label extra} {spff_se_1 spff_se_1 {} spff_diff_1 spff_diff_1 {} slls_1 slls_1 {} cssa_1 cssa_1+lsclk_1 lsclk_1} {
    set insts {}; set standin 0
    foreach x [concat $c $extra] {
        lassign [subckt_of [dict get $nets $x]] sub ports si
        set standin [expr {$standin || $si}]
        lappend insts [list [dict get $nets $x] $sub [lmap p $ports {dict get $PINMAP $p}]]
    }
    set cnt [netcount::count [dict get $nets $c] [lindex $insts 0 1]]
    if {$extra ne ""} {
        set c2 [netcount::count [dict get $nets $extra] [lindex $insts 1 1]]
        set cnt [list "[lindex $cnt 0]+[lindex $c2 0]" "[lindex $cnt 1]+[lindex $c2 1]"]
    }
    lappend units [dict create name $c label $label insts $insts standin $standin count $cnt kit 0]
}
# the kit's flip-flop, all on the 1.8 V side: VPWR = VPB = VDDL
lappend units [dict create name dfxtp_1 label dfxtp_1 standin 0 kit 1 \
    insts [list [list $kitnet $KIT {ck d gnd gnd vl vl q}]] count [netcount::count $kitnet $KIT]]
proc kinds {u} {
    set s {}
    foreach i [dict get $u insts] { foreach k [lindex $i 2] { if {$k ni $s} { lappend s $k } } }
    return $s
}

# ---------------------------------------------------------------- stimulus
# bits(k) is applied at k*T + T/2; the edge at (k+1)*T samples it.  One
# segment per activity: warm-up + measured cycles, toggles per 4 cycles by
# pattern; the measured cycles hold as many rises as falls of D and of Q.
set PAT {0 0000 25 1000 50 1010 75 1110 100 1111}
set SEGS {0:D=0 0 0 2 4  0:D=1 0 1 2 4  25 25 x 1 8  50 50 x 1 4  75 75 x 1 8  100 100 x 1 4}
set bits {0}; set segs {}
foreach {lbl act lvl warm meas} $SEGS {
    set base [llength $bits]
    set p [dict get $PAT $act]
    for {set j 0} {$j < $warm+$meas} {incr j} {
        set prev [lindex $bits end]
        if {$lvl ne "x"} { set b [expr {$j == 0 ? $lvl : $prev}] } else { set b [expr {$prev ^ [string index $p [expr {$j%4}]]}] }
        lappend bits $b
    }
    lappend segs $lbl [expr {$base+$warm}] [expr {$base+$warm+$meas}]
}
set NCYC [expr {max([llength $bits], $K0 + 2*[llength $COARSE] + 1)}]
set TSTOP [expr {($NCYC+1)*$T}]
proc clkpwl {v ncyc} {
    global T TR
    set p "0 0"
    for {set k 1} {$k <= $ncyc} {incr k} {
        set tu [expr {$k*$T}]; set td [expr {$tu + $T/2}]
        append p [format " %.6e 0 %.6e %g %.6e %g %.6e 0" [expr {$tu-$TR/2}] [expr {$tu+$TR/2}] $v [expr {$td-$TR/2}] $v [expr {$td+$TR/2}]]
    }
    return $p
}
proc datapwl {v bits inv} {
    global T TR
    set prev [expr {[lindex $bits 0] ^ $inv}]
    set p "0 [expr {$prev*$v}]"
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set b [expr {[lindex $bits $k] ^ $inv}]
        if {$b != $prev} {
            set t [expr {$k*$T + $T/2}]
            append p [format " %.6e %g %.6e %g" [expr {$t-$TR/2}] [expr {$prev*$v}] [expr {$t+$TR/2}] [expr {$b*$v}]]
            set prev $b
        }
    }
    return $p
}
# D-to-Q series: for each offset s (ps, descending) D rises at k*T - s and
# falls one period later (k+1), so a missed capture only happens at the small
# offsets at the end.
proc seriespwl {v offs inv} {
    global T TR K0
    set lo [expr {$inv*$v}]; set hi [expr {(1-$inv)*$v}]
    set p "0 $lo"; set k $K0
    foreach s $offs {
        foreach {a b} [list $lo $hi $hi $lo] {
            set t [expr {$k*$T - $s*1e-12}]
            append p [format " %.6e %g %.6e %g" [expr {$t-$TR/2}] $a [expr {$t+$TR/2}] $b]
            incr k
        }
    }
    return $p
}
proc deckhead {c title} {
    global units
    set d [list "* $title ($c)" ".lib [acro::models] [acro::corner $c lib]" ".temp [acro::corner $c temp]" ".option noinit klu $::OPTS"]
    set inc {}
    foreach u $units { foreach i [dict get $u insts] { if {[lindex $i 0] ni $inc} { lappend inc [lindex $i 0] } } }
    foreach f $inc { lappend d ".include $f" }
    return $d
}
# a unit's instance(s), sources and loads with node suffix s; D from dpwl (a proc)
proc unitlines {u s vh vl ncyc dcmd} {
    global CL
    set ks [kinds $u]; set d {}
    if {"vh" in $ks} { lappend d "Vvh$s vh$s 0 $vh" }
    if {"vl" in $ks} { lappend d "Vvl$s vl$s 0 $vl" }
    lappend d "Vck$s ck$s 0 PWL([clkpwl $vl $ncyc])"
    lappend d "Vd$s d$s 0 PWL([{*}$dcmd 0])"
    if {"dn" in $ks} { lappend d "Vdn$s dn$s 0 PWL([{*}$dcmd 1])" }
    set j 0
    foreach i [dict get $u insts] {
        lassign $i net sub kinds
        lappend d "Xu$s$j [lmap k $kinds {expr {$k eq "gnd" ? 0 : "$k$s"}}] $sub"
        incr j
    }
    foreach q {q qn} { if {$q in $ks} { lappend d "Vm$q$s $q$s ${q}l$s 0" "C$q$s ${q}l$s 0 $CL" } }
    return $d
}
proc maindeck {c} {
    global units bits NCYC TSTOP TMAX COARSE
    set vh [acro::corner $c vpwr]; set vl [acro::corner $c vddl]
    set d [deckhead $c "energy bench"]
    set vecs {}
    set n 0
    foreach u $units {
        set ks [kinds $u]
        lappend d {*}[unitlines $u _$n $vh $vl $NCYC [list datapwl $vl $bits]]
        foreach k {vh vl} { if {$k in $ks} { lappend vecs i(v${k}_$n) } }
        lappend vecs i(vck_$n) v(ck_$n) i(vd_$n) v(d_$n)
        if {"dn" in $ks} { lappend vecs i(vdn_$n) v(dn_$n) }
        foreach q {q qn} { if {$q in $ks} { lappend vecs i(vm${q}_$n) v(${q}_$n) } }
        lappend d {*}[unitlines $u _c$n $vh $vl $NCYC [list seriespwl $vl $COARSE]]
        lappend vecs v(d_c$n) v(q_c$n)
        incr n
    }
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend d "tran 10p $TSTOP 0 $TMAX" "wrdata $c.main.txt $vecs" "echo @@DONE" ".endc" ".end"
    return $d
}
# fine series: per unit a rise copy (_r) and a fall copy (_f), offsets in fine
proc finedeck {c fine} {
    global units TMAX T
    set vh [acro::corner $c vpwr]; set vl [acro::corner $c vddl]
    set d [deckhead $c "D-to-Q fine series"]
    set vecs {}; set nc 0
    set n 0
    foreach u $units {
        foreach rf {r f} {
            set offs [dict get $fine $n $rf]
            set nc [expr {max($nc, 3 + 2*[llength $offs] + 1)}]
            lappend d {*}[unitlines $u _$rf$n $vh $vl [expr {3 + 2*[llength $offs] + 1}] [list seriespwl $vl $offs]]
            lappend vecs v(d_$rf$n) v(q_$rf$n)
        }
        incr n
    }
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend d "tran 10p [expr {($nc+1)*$T}] 0 $TMAX" "wrdata $c.fine.txt $vecs" "echo @@DONE" ".endc" ".end"
    return $d
}
proc wfile {file lines} { set f [open $file w]; puts $f [join $lines \n]; close $f }

# ---------------------------------------------------------------- waveforms
proc wload {file} {
    set f [open $file]; set hdr [gets $f]; set data [read $f]; close $f
    set names [lmap x [regexp -all -inline {\S+} $hdr] {string tolower $x}]
    set n [llength $names]
    set cols [lrepeat $n {}]
    set i 0
    foreach v [regexp -all -inline {\S+} $data] { lset cols $i end+1 $v; if {[incr i] == $n} { set i 0 } }
    set w [dict create]
    foreach k $names c $cols { regexp {^v\((.*)\)$} $k -> k; dict set w $k $c }
    return $w
}
proc bsearch {ts t} {
    set lo 0; set hi [expr {[llength $ts]-1}]
    while {$lo < $hi} {
        set m [expr {($lo+$hi+1)/2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi [expr {$m-1}] }
    }
    return $lo
}
# cumulative trapezoid integral of sign*i.
#   mode plain: all of it;  pos: its positive part (charge into a load);
#   drive: only where the source drives high (vector vs rising or high, not
#   falling) -- the charge a CMOS driver would take from its supply.
proc cumint {ts is sign mode {vs {}}} {
    set c 0.0; set out [list 0.0]
    set pt [lindex $ts 0]; set pi [expr {$sign*[lindex $is 0]}]; set pv [lindex $vs 0]
    if {$mode eq "pos" && $pi < 0} { set pi 0.0 }
    set n [llength $ts]
    for {set k 1} {$k < $n} {incr k} {
        set t [lindex $ts $k]; set i [expr {$sign*[lindex $is $k]}]
        if {$mode eq "pos" && $i < 0} { set i 0.0 }
        set g 1.0
        if {$mode eq "drive"} {
            set v [lindex $vs $k]
            if {($v <= 1e-3 && $pv <= 1e-3) || $v < $pv - 1e-6} { set g 0.0 }
            set pv $v
        }
        set c [expr {$c + $g*0.5*($i+$pi)*($t-$pt)}]
        lappend out $c
        set pt $t; set pi $i
    }
    return $out
}
proc atc {ts cs t} {
    set i [bsearch $ts $t]
    set t0 [lindex $ts $i]; set c0 [lindex $cs $i]
    if {$i+1 >= [llength $ts]} { return $c0 }
    set t1 [lindex $ts [expr {$i+1}]]; set c1 [lindex $cs [expr {$i+1}]]
    if {$t1 == $t0} { return $c0 }
    return [expr {$c0 + ($c1-$c0)*($t-$t0)/($t1-$t0)}]
}
proc between {ts cs t0 t1} { expr {[atc $ts $cs $t1] - [atc $ts $cs $t0]} }
proc cross {ts vs lvl dir t0 t1} {
    set i [bsearch $ts $t0]; set n [llength $ts]
    set pv [lindex $vs $i]; set pt [lindex $ts $i]
    for {incr i} {$i < $n} {incr i} {
        set t [lindex $ts $i]; set x [lindex $vs $i]
        if {$t > $t1} { return {} }
        if {($dir eq "r" && $pv < $lvl && $x >= $lvl) || ($dir eq "f" && $pv > $lvl && $x <= $lvl)} {
            return [expr {$pt + ($lvl-$pv)*($t-$pt)/($x-$pv)}]
        }
        set pv $x; set pt $t
    }
    return {}
}
# D-to-Q of a series copy: list of {offset_ps dir delay_s}, captured ones only
proc series {w ts sfx offs vl vq} {
    global T K0
    set dv [dict get $w d$sfx]; set qv [dict get $w q$sfx]
    set r {}; set k $K0
    foreach s $offs {
        foreach dir {r f} {
            set te [expr {$k*$T}]; set ta [expr {$te - $s*1e-12}]
            set td [cross $ts $dv [expr {$vl/2}] $dir [expr {$ta-0.2e-9}] [expr {$ta+0.2e-9}]]
            if {$td ne ""} {
                set tq [cross $ts $qv [expr {$vq/2}] $dir $td [expr {$te+$T-1e-12}]]
                if {$tq ne ""} { lappend r [list $s $dir [expr {$tq-$td}]] }
            }
            incr k
        }
    }
    return $r
}
# smallest delay of one direction: {offset delay} or {}
proc best {list dir} {
    set b {}
    foreach x $list {
        lassign $x s d v
        if {$d eq $dir && ($b eq {} || $v < [lindex $b 1])} { set b [list $s $v] }
    }
    return $b
}

# ---------------------------------------------------------------- simulate
proc ngwait {p c} {
    global out
    set log [open $out/$c.log a]
    while {[gets $p line] >= 0} {
        puts $log $line
        if {[string match *@@DONE* $line]} { close $log; return }
    }
    close $log
    error "ngspice ($c) ended early: see $out/$c.log"
}
proc finegrid {c} {
    # per unit and direction: below the coarse best down to -FINE_DN (the
    # smallest D-to-Q lies just above the offset where capture ends)
    global units out COARSE FINE_DN FINE_STEP
    set vl [acro::corner $c vddl]; set vh [acro::corner $c vpwr]
    set w [wload $out/$c.main.txt]; set ts [dict get $w time]
    set fine [dict create]; set n 0
    foreach u $units {
        set vq [expr {[dict get $u kit] ? $vl : $vh}]
        set r [series $w $ts _c$n $COARSE $vl $vq]
        foreach rf {r f} {
            set b [best $r $rf]
            set s0 [expr {$b eq {} ? 0 : [lindex $b 0]}]
            set offs {}
            for {set s [expr {$s0-$FINE_STEP}]} {$s >= $s0-$FINE_DN} {incr s -$FINE_STEP} { lappend offs $s }
            dict set fine $n $rf $offs
        }
        incr n
    }
    return $fine
}
cd $out
if {![info exists env(NOSIM)]} {
    foreach c $CORNERS {
        file delete -force $c.log $c.main.txt $c.fine.txt
        wfile $c.sp [maindeck $c]
        set pipe($c) [open "|ngspice -p 2>>$out/$c.log" r+]
        fconfigure $pipe($c) -buffering line
        puts $pipe($c) "source $c.sp"
    }
    foreach c $CORNERS { ngwait $pipe($c) $c }
    foreach c $CORNERS {
        wfile $c.fine.sp [finedeck $c [finegrid $c]]
        puts $pipe($c) "source $c.fine.sp"
    }
    foreach c $CORNERS { ngwait $pipe($c) $c; puts $pipe($c) quit; catch {close $pipe($c)} }
    foreach c $CORNERS {
        set f [open $c.log]; set t [read $f]; close $f
        if {[regexp -line {^.*(Error|singular|Timestep too small|aborted).*$} $t m]} { puts "ngspice $c: $m" }
    }
}

# ---------------------------------------------------------------- measure
proc measure {c} {
    global units segs bits T NCYC COARSE
    set vh [acro::corner $c vpwr]; set vl [acro::corner $c vddl]
    set w [wload $c.main.txt]
    set ts [dict get $w time]
    set res [dict create]
    set fine [finegrid $c]
    set fw [wload $c.fine.txt]; set fts [dict get $fw time]
    set dbg {}
    set n 0
    foreach u $units {
        set s _$n; set ks [kinds $u]
        set kit [dict get $u kit]
        set vq [expr {$kit ? $vl : $vh}]   ;# the supply of the output stage
        set Q [dict create]
        foreach src {ck d dn} {
            if {$src in $ks} { dict set Q $src [cumint $ts [dict get $w i(v$src$s)] -1 drive [dict get $w $src$s]] }
        }
        foreach k {vh vl} { if {$k in $ks} { dict set Q $k [cumint $ts [dict get $w i(v$k$s)] -1 plain] } }
        foreach q {q qn} { if {$q in $ks} { dict set Q m$q [cumint $ts [dict get $w i(vm$q$s)] 1 pos] } }
        set E [dict create]
        foreach {lbl k0 k1} $segs {
            set t0 [expr {$k0*$T - $T/4}]; set t1 [expr {$k1*$T - $T/4}]
            set m [expr {double($k1-$k0)}]
            set el 0.0; set eh 0.0; set eload 0.0
            foreach k {ck d dn vl} { if {[dict exists $Q $k]} { set el [expr {$el + $vl*[between $ts [dict get $Q $k] $t0 $t1]}] } }
            if {[dict exists $Q vh]} { set eh [expr {$vh*[between $ts [dict get $Q vh] $t0 $t1]}] }
            foreach k {mq mqn} { if {[dict exists $Q $k]} { set eload [expr {$eload + $vq*[between $ts [dict get $Q $k] $t0 $t1]}] } }
            if {$kit} { set el [expr {$el - $eload}] } else { set eh [expr {$eh - $eload}] }
            dict set E $lbl [list [expr {$el/$m}] [expr {$eh/$m}] [expr {$eload/$m}]]
        }
        dict set E 0 [lmap a [dict get $E 0:D=0] b [dict get $E 0:D=1] {expr {($a+$b)/2}}]
        # CLK pin capacitance: charge into CLK over each calm rising edge and high phase / VDDL
        set cs {}
        foreach {lbl k0 k1} [lrange $segs 0 5] {
            for {set k $k0} {$k < $k1} {incr k} {
                set te [expr {$k*$T}]
                lappend cs [expr {[between $ts [dict get $Q ck] [expr {$te-0.2e-9}] [expr {$te+$T/2-0.2e-9}]]/$vl}]
            }
        }
        set cclk [expr {[tcl::mathfunc::sum {*}$cs]/[llength $cs]}]
        # capture: Q 0.3 ns before the next edge equals the bit sampled
        set nerr 0
        set qv [dict get $w q$s]
        for {set k 2} {$k < [llength $bits]} {incr k} {
            set v [lindex $qv [bsearch $ts [expr {($k+1)*$T - 0.3e-9}]]]
            set want [lindex $bits [expr {$k-1}]]
            if {($want && $v < 0.9*$vq) || (!$want && $v > 0.1*$vq)} { incr nerr }
        }
        # minimum D-to-Q: coarse and fine series
        set all [series $w $ts _c$n $COARSE $vl $vq]
        foreach rf {r f} { lappend all {*}[lsearch -all -inline -index 1 [series $fw $fts _$rf$n [dict get $fine $n $rf] $vl $vq] $rf] }
        set dq [dict create]
        foreach rf {r f} {
            set b [best $all $rf]
            dict set dq $rf [if {$b eq {}} { list NaN } else { lindex $b 1 }]
            dict set dq s$rf [lindex $b 0]
            # best at the latest offset tried: the series did not find the end of capture
            dict set dq edge$rf [expr {$b ne {} && [lindex $b 0] <= [lindex $COARSE end]}]
        }
        foreach x [lsort -index 0 -integer -decreasing $all] { lappend dbg [format "%-12s %6d ps  %s %7.1f ps" [dict get $u name] {*}[lrange $x 0 1] [expr {[lindex $x 2]*1e12}]] }
        dict set res [dict get $u name] [dict create E $E cclk $cclk nerr $nerr dq $dq]
        incr n
    }
    set ch [open dq_$c.txt w]; puts $ch [join $dbg \n]; close $ch
    return $res
}

# ---------------------------------------------------------------- report
proc readpaper {} {
    global root
    set f [open [file join $root tests fixtures paper_table1.txt]]; set t [read $f]; close $f
    set rows [dict create]; set caption {}
    foreach line [split $t \n] {
        if {[regexp {^(.*\S)\s+(\d+)\s+(\d+)\s+(-?\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s*$} $line -> nm cnt dq su pw pdp ratio]} {
            dict set rows $nm [list $cnt $dq $pdp]
        } elseif {[string trim $line] ne ""} { lappend caption [string trim $line] }
    }
    return [list $rows $caption]
}
proc ps {t} { if {$t eq "NaN"} { return "-" }; format %.0f [expr {$t*1e12}] }
proc fj {e} { format %.2f [expr {$e*1e15}] }
proc report {c res} {
    global units segs T PAPER COARSE FINE_STEP FINE_DN
    set vh [acro::corner $c vpwr]; set vl [acro::corner $c vddl]
    set V "[format %.2f $vh]/[format %.2f $vl] V"
    set L {}
    lappend L "# Clock/data energy of the level-converting flip-flops, corner $c"
    lappend L "# Written by bench/energy/energy.tcl (make stage-energy; make energy-bless commits it). Do not edit."
    lappend L "# Models: kit sky130.lib.spice section [acro::corner $c lib], [acro::corner $c temp] C. VDDH = VPWR = [format %.2f $vh] V, VDDL = [format %.2f $vl] V."
    lappend L "# sky130_fd_sc_hd__dfxtp_1 (kit netlist, read from PDK_ROOT) runs on the VDDL side: VPWR = VPB = [format %.2f $vl] V."
    lappend L "# Clock 200 MHz (T = 5 ns), 0..VDDL, 50 ps edges; D (and DN = !D) 0..VDDL, changing T/2 after an edge."
    lappend L "# Load 30 fF on Q and on QN. Load energy excluded: the charge into each load (through a 0 V meter,"
    lappend L "#   positive part) times the supply of the output stage (VDDH; dfxtp_1: VDDL) is measured and subtracted."
    lappend L "# VDDL side: VDDL x the charge the ideal CLK, D and DN sources deliver while driving high (rising or high,"
    lappend L "#   as a CMOS driver on VDDL would draw it), plus the VDDL pin (slls_1, lsclk_1) and dfxtp_1's supply."
    lappend L "#   VDDH side: VPWR (cssa_1: with lsclk_1's VPWR)."
    lappend L "# ngspice time step <= [format %.0f [expr {$::TMAX*1e12}]] ps (checked against 10 ps: dfxtp_1's energies ~3% lower here, the others within 1%)."
    lappend L "# Activity: share of cycles in which D changes (toggles per 4 cycles: 25% 1000, 50% 1010, 75% 1110);"
    lappend L "#   4 or 8 cycles measured (as many rises as falls) after warm-up; 0% is the mean of a calm D=0"
    lappend L "#   and a calm D=1 run.  CLK pin: charge per calm rising edge / VDDL."
    lappend L "# Minimum D-to-Q: D 50% VDDL to Q 50% of its supply, smallest over setup offsets (D before the edge)"
    lappend L "#   [lindex $COARSE 0]..[lindex $COARSE end] ps in 200 ps steps, then $FINE_STEP ps steps down to $FINE_DN ps below the best;"
    lappend L "#   rise / fall, D-Q = the larger;"
    lappend L "#   '<' = still falling at the latest offset tried.  PDP = total energy per cycle at 50% x D-Q / T."
    if {[lsearch -exact [lmap u $units {dict get $u standin}] 1] >= 0} {
        lappend L "# STAND-IN: the cell's CDL without parasitics (its layout is not in CELLS yet); not a final figure."
    }
    lappend L ""
    set fmt "%-15s %-10s %-12s %-8s %-7s %-13s %-7s %-9s %s"
    lappend L [format $fmt cell netlist devices "CLK pin" "D-Q" "rise / fall" PDP PDP+load capture]
    lappend L [format $fmt "" "" card/logical fF/edge ps ps fJ fJ errors]
    set pdp [dict create]
    foreach u $units {
        set nm [dict get $u name]; set r [dict get $res $nm]
        set dq [dict get $r dq]
        lassign [dict get $r E 50] el eh eload
        set dr [dict get $dq r]; set df [dict get $dq f]
        if {"NaN" in [list $dr $df]} { set d NaN; set p -; set pl - } else {
            set d [expr {max($dr,$df)}]
            set p [format %.2f [expr {($el+$eh)*1e15*$d/$T}]]
            set pl [format %.2f [expr {($el+$eh+$eload)*1e15*$d/$T}]]
        }
        set mk [expr {[dict get $dq edger] || [dict get $dq edgef] ? "<" : ""}]
        dict set pdp $nm [list [ps $d]$mk $p $pl]
        set net [expr {[dict get $u kit] ? "kit" : ([dict get $u standin] ? "STAND-IN" : "extracted")}]
        lappend L [format $fmt [dict get $u label] $net [join [dict get $u count] /] \
            [format %.2f [expr {[dict get $r cclk]*1e15}]] [ps $d]$mk "[ps $dr] / [ps $df]" $p $pl [dict get $r nerr]]
    }
    set bad [lmap u $units {expr {[dict get $res [dict get $u name] nerr] ? [dict get $u label] : [continue]}}]
    if {$bad ne {}} {
        lappend L "  capture errors: [join $bad {, }] missed samples at this corner at 200 MHz (Q checked 0.3 ns before"
        lappend L "  the next edge): their energies and delays describe a failing flip-flop."
    }
    foreach {title idx} {"VDDL-side energy per cycle" 0 "VDDH-side energy per cycle" 1 "Total energy per cycle, load excluded" 2} {
        lappend L "" "$title (fJ) at data activity:"
        lappend L [format "%-15s %8s %8s %8s %8s %8s %8s %8s" cell 0%:D=0 0%:D=1 0% 25% 50% 75% 100%]
        foreach u $units {
            set E [dict get $res [dict get $u name] E]
            set row [format %-15s [dict get $u label]]
            foreach a {0:D=0 0:D=1 0 25 50 75 100} {
                lassign [dict get $E $a] el eh
                append row [format " %8s" [fj [expr {$idx == 0 ? $el : ($idx == 1 ? $eh : $el+$eh)}]]]
            }
            lappend L $row
        }
    }
    lassign [readpaper] prow caption
    lappend L "" "The paper's Table 1, for comparison only (tests/fixtures/paper_table1.txt, cut by make_table1.sh):"
    foreach x $caption { lappend L "  | $x" }
    lappend L "  Its power includes the 30 fF load; ours: PDP without it and PDP+load with it, at $V."
    set fmt "%-15s %-20s %-8s %-6s %-7s | %-12s %-6s %-7s %s"
    lappend L [format $fmt cell "paper row" devices D-Q PDP devices D-Q PDP PDP+load]
    lappend L [format $fmt "" "" "" ps fJ card/logical ps fJ fJ]
    foreach u $units {
        set nm [dict get $u name]
        if {![dict exists $PAPER $nm]} continue
        set pn [dict get $PAPER $nm]
        if {![dict exists $prow $pn]} { error "paper_table1.txt has no row '$pn'" }
        lassign [dict get $prow $pn] pc pd pp
        lassign [dict get $pdp $nm] dq p pl
        lappend L [format $fmt [dict get $u label] $pn $pc $pd $pp [join [dict get $u count] /] $dq $p $pl]
    }
    # target: spff_se_1 VDDL-side energy at 0 % <= dfxtp_1's clock energy / 3,
    # both flip-flops capturing every sample
    set a [fj [lindex [dict get $res spff_se_1 E 0] 0]]
    set b [fj [lindex [dict get $res dfxtp_1 E 0] 0]]
    set ne [expr {[dict get $res spff_se_1 nerr] + [dict get $res dfxtp_1 nerr]}]
    set ok [expr {$a <= $b/3.0 && $ne == 0}]
    lappend L "" "Target: spff_se_1 VDDL-side energy per cycle at 0% activity <= 1/3 of dfxtp_1's clock energy"
    lappend L "  (dfxtp_1 at 0% activity, at [format %.2f $vl] V: all it draws from its supply and its CLK and D sources):"
    lappend L "  $a fJ vs $b fJ / 3 = [format %.2f [expr {$b/3.0}]] fJ (ratio [format %.3f [expr {$a/$b}]])[expr {$ne ? ", but with $ne capture error(s)" : ""}]: [expr {$ok ? "met" : "NOT met"}]"
    # not a target, but the whole picture: both supplies at 0 %
    lassign [dict get $res spff_se_1 E 0] sl sh
    set tb [fj [expr {[lindex [dict get $res dfxtp_1 E 0] 0] + [lindex [dict get $res dfxtp_1 E 0] 1]}]]
    set ta [fj [expr {$sl + $sh}]]
    lappend L "  Beside it (not a target): the total, VDDL + VDDH side, at 0 %: spff_se_1 $ta fJ vs dfxtp_1 $tb fJ\
 (x[format %.0f [expr {$ta/$tb}]]): the SPFF's full-swing internal clock chain and its ratioed stages run from VDDH every cycle."
    return [list [join $L \n] $ok $a $b]
}

set plotseries {}
foreach c $CORNERS {
    set res [measure $c]
    lassign [report $c $res] txt ok a b
    set f [open energy_$c.txt w]; puts $f $txt; close $f
    puts "energy: wrote $out/energy_$c.txt"
    if {$c eq "tt"} {
        set f [open energy_target.res w]
        set ne [dict get $res spff_se_1 nerr]
        puts $f "[expr {$ok ? "PASS" : "FAIL"}] spff_se_1 VDDL-side energy at 0% $a fJ vs dfxtp_1 clock energy $b fJ / 3 (tt, [acro::corner tt vddl] V)[expr {$ne ? "; spff_se_1 misses $ne samples at 200 MHz" : ""}]"
        close $f
        # the plot from the rounded table values
        foreach u $units {
            set pts {}
            foreach x {0 25 50 75 100} { lappend pts $x [fj [lindex [dict get $res [dict get $u name] E $x] 0]] }
            set lab [dict get $u label]
            if {[dict get $u standin]} { append lab " (stand-in)" }
            if {[dict get $res [dict get $u name] nerr]} { append lab " (fails)" }
            lappend plotseries [list $lab $pts]
        }
        plot::lines energy_vddl.png "VDDL-side energy per cycle, tt [format %.2f/%.2f [acro::corner tt vpwr] [acro::corner tt vddl]] V, 200 MHz, 30 fF load excluded" \
            "data activity" "VDDL-side energy per cycle (fJ)" {0 25 50 75 100} $plotseries
        puts "energy: wrote $out/energy_vddl.png"
    }
}
