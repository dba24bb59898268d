# Metastability / minimum D-to-Q bench (issue 5), one unit at one corner in
# ONE ngspice session (driven through a pipe; every run an `alter` of the D
# source and a `tran`).  ngspice runs one thread: `set num_threads=1` (it
# ignores OMP_NUM_THREADS and otherwise starts a second OpenMP thread that
# doubles the CPU time for the same results).
#   tclsh bench/meta/meta.tcl OUTDIR UNIT CORNER NETLIST [CDL]
# UNIT: spff_se_1 spff_diff_1 slls_1 cssa_1 sync2_1 sync3_1 dfxtp_1 (the kit's
# sky130_fd_sc_hd__dfxtp_1, NETLIST = the kit's hd spice file read where it
# lies), or static (the static stage of sync2_1 alone: its input QB forced by
# an ideal source).  Writes OUTDIR/UNIT_CORNER.dat (a Tcl dict read by
# bench/meta/report.tcl); waveforms of each run go to OUTDIR/UNIT_CORNER/.
#
# Every run: CLK (0..VDDL, 50 ps edges) rises at E0 = 0.5 ns (it samples the
# old data level: the cell starts from a known state), at E1 = E0 + G and
# then every period T, high for H each time; the data input (0..VDDL) is 0
# at E0; a rising test 'r' raises it at E1 - s, a falling test 'f' raises it
# after E0, lets an extra edge Ea = E0 + G capture the 1 (E1 moves on by G)
# and drops it at E1 - s (s = setup offset, D before the edge > 0).  The outcome:
# Q past VPWR/2 in the new direction at the judging time -- for a flip-flop
# just before E2 (the next edge), for a synchroniser of N stages just before
# E(N+1), the edge a downstream flop samples it with.
#   deep directions (synchronisers and static: both; spff_se_1, dfxtp_1:
#   rising) bisected NDEEP steps (the bracket of ~4 ns to 6e-17 s), then fit
#   points above s*; other directions NCOARSE steps.  Then D-to-Q on a grid
#   above each passing end, refined around its smallest value (NREFINE).
#   spff_diff_1 also: the shortest steady clock period it captures at (minper).
# Resolution time: from the CLK edge (50 %) where Q changes to its crossing
# of 70 % VPWR (rising) / 30 % (falling), i.e. out of the band the assertion
# forbids; internal nodes (netmap.tcl: stage 1's QB, sync3_1's SB2) from the
# sampling edge E1 to their 50 % crossing.  D-to-Q: D 50 % (of VDDL) to Q 50 %.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tech corners.tcl]
source [file join $here ng.tcl]
source [file join $here netmap.tcl]

lassign $argv out unit corner net cdl
set out [file normalize $out]
set wd [file join $out ${unit}_$corner]
file delete -force $wd; file mkdir $wd

set TR 50e-12          ;# input edges 0-100 %
set CL 30e-15          ;# on every output
set E0 0.5e-9
set TMAX 50e-12       ;# ngspice maximum time step (tran 50p ... 0 50p); the
                       ;# local truncation error control sets the step in every transition
set NDEEP 26           ;# bisection steps of the deep direction (~4 ns -> 6e-17 s)
set NCOARSE 7          ;# ... of the other direction and of the D-to-Q-only units (~30 ps)
set GRID {50e-12 150e-12 400e-12 800e-12}  ;# D-to-Q runs above a boundary's passing end
set NREFINE 2          ;# rounds of D-to-Q refinement around the smallest D-to-Q (2 runs each)
set NPER 6             ;# bisection steps of the minimum clock period (minper units)
set NCYC 6             ;# captures judged in a minimum-period run
# unit: kind (ff|sync|static), gap G = E1-E0, period T, CLK high H, brackets
# {fail pass} of s per direction, the deep directions ("": none), stages N,
# inner nodes {CDL name, the stage k whose edge E(k) moves them}, and the
# offsets above the metastable point run after the bisection for the fit.  G and H respect each cell's hold after E0 and its
# minimum pulse widths at ss (Liberty); T = 10 ns lets spff_se_1 resolve
# (its metastable output takes up to ~8 ns; spff_diff_1 at ss needs more than
# 5 ns at s = 1 ns, and G = 10 ns: the 'r' run starts from the operating point
# with Q = 1, E0 writes the 0 and Q falls only after CLK falls, ~4 ns); the
# synchronisers run at 200 MHz
# with CLK high 1.8 ns / low 3.2 ns: with 2.5 ns low at ss the SPFF clock
# front end (its CKB pull-up is weak) does not recover, stage 1 starts a
# capture before the next edge and the new QB races through stage 2.
set UNITS {
    spff_se_1   {kind ff     G 5e-9  T 10e-9 H 2.5e-9 br {r {-3.0e-9 1.0e-9} f {-2.5e-9 1.0e-9}} deep r nodes {QB 1} fit {1e-11 1e-12 1e-13}}
    spff_diff_1 {kind ff     G 10e-9 T 10e-9 H 2.5e-9 br {r {-2.5e-9 1.0e-9} f {-2.5e-9 1.0e-9}} deep "" nodes {} minper {5e-9 10e-9}}
    slls_1      {kind ff     G 10e-9 T 10e-9 H 3.0e-9 br {r {-2.0e-9 8.0e-9} f {-2.0e-9 8.0e-9}} deep "" nodes {}}
    cssa_1      {kind ff     G 3e-9  T 5e-9  H 1.5e-9 br {r {-1.5e-9 2.0e-9} f {-1.5e-9 2.0e-9}} deep "" nodes {}}
    dfxtp_1     {kind ff     G 3e-9  T 5e-9  H 1.5e-9 br {r {-1.0e-9 2.0e-9} f {-1.0e-9 2.0e-9}} deep r nodes {} fit {1e-11 1e-12 1e-13 1e-14 1e-15}}
    sync2_1     {kind sync   G 5e-9  T 5e-9  H 1.8e-9 br {r {-3.0e-9 1.0e-9} f {-2.5e-9 1.0e-9}} deep {r f} nodes {QB 1} N 2 fit {1e-13 3e-14 1e-14 3e-15 1e-15}}
    sync3_1     {kind sync   G 5e-9  T 5e-9  H 1.8e-9 br {r {-3.0e-9 1.0e-9} f {-2.5e-9 1.0e-9}} deep {r f} nodes {QB 1 SB2 2} N 3 fit {1e-13 3e-14 1e-14 3e-15 1e-15}}
    static      {kind static G 5e-9  T 5e-9  H 1.8e-9 br {f {-2.0e-9 2.0e-9} r {-2.0e-9 2.0e-9}} deep {f r} nodes {} cell sync2_1 fit {1e-12 1e-13 1e-14 1e-15}}
}
if {![dict exists $UNITS $unit]} { error "meta.tcl: unknown unit $unit" }
set U [dict get $UNITS $unit]
dict with U {}
if {![info exists N]} { set N 1 }
if {![info exists fit]} { set fit {} }
# the test edge of the stimulated input (0-100 %): TR, or the unit's trin
set TRI [expr {[info exists trin] ? $trin : $TR}]
if {[info exists env(META_TRIN)]} { set TRI $env(META_TRIN) }
set vp [acro::corner $corner vpwr]; set vl [acro::corner $corner vddl]
set kit [expr {$unit eq "dfxtp_1"}]
if {$kit} { set vp 1.8; set vl 1.8 }   ;# the kit's flip-flop at 1.8 V (VPWR = VPB = D, CLK swing)

# ---------------------------------------------------------------- deck
proc subckt_ports {file sub} {
    set f [open $file]; set t [read $f]; close $f
    if {![regexp -line -nocase "^\\.subckt\\s+[string map {. \\.} $sub]\\s+(.*)$" $t -> p]} { error "no .subckt $sub in $file" }
    return [lmap x $p {expr {[string first = $x] < 0 ? $x : [continue]}}]
}
set cellname [expr {$unit eq "static" ? $cell : $unit}]
set sub [expr {$kit ? "sky130_fd_sc_hd__dfxtp_1" : "tt_${cellname}_flat"}]
set ports [subckt_ports $net $sub]
set d [list "* metastability bench: $unit at $corner"]
# (the kit's hd cells use the legacy special_nfet models: the whole library)
if {$kit} { lappend d ".lib [acro::models] [acro::corner $corner lib]" } else { lappend d {*}[acro::fetlib $corner] }
lappend d ".include $net" ".temp [acro::corner $corner temp]" ".option noinit klu reltol=1e-4"
lappend d "VPWR VPWR 0 $vp" "VGND VGND 0 0" "VVDDL VDDL 0 $vl"
if {$kit} { lappend d "VVPB VPB 0 $vp" "VVNB VNB 0 0" }
# the clock: E0, E1 = E0 + X + G, then every T; X = G adds an edge Ea = E0 + G
# (set per run: see 'run')
set X 0
proc E {k} { global E0 G T X; return [expr {$k == 0 ? $E0 : $E0 + $X + $G + ($k-1)*$T}] }
proc clkpwl {} {
    global N TR vl H X E0 G
    set ts [list $E0]
    if {$X > 0} { lappend ts [expr {$E0 + $G}] }
    for {set k 1} {$k <= $N + 1} {incr k} { lappend ts [E $k] }
    set pwl "0 0"
    foreach t $ts {
        append pwl [format " %.6e 0 %.6e %g %.6e %g %.6e 0" [expr {$t-$TR/2}] [expr {$t+$TR/2}] $vl [expr {$t+$H-$TR/2}] $vl [expr {$t+$H+$TR/2}]]
    }
    return $pwl
}
lappend d "VCLK CLK 0 PWL([clkpwl])"
set outs {}
foreach p $ports {
    switch -- [string toupper $p] {
        D - DN - CLK - VPWR - VGND - VDDL - VPB - VNB {}
        CKH { lappend d "ECKH CKH 0 CLK 0 [expr {double($vp)/$vl}]" }
        Q - QN { lappend outs [string toupper $p] }
        default { error "unit $unit: unexpected port $p" }
    }
}
if {"DN" in [string toupper $ports]} { lappend d "VREFDN refdn 0 $vl" "EDN DN 0 refdn D 1" }
foreach o $outs { lappend d "CL$o $o 0 $CL" }
# the stimulated input: D, or (static unit) the static stage's input node QB
set map {}
if {$nodes ne {} || $unit eq "static"} {
    set want [dict keys $nodes]; if {$unit eq "static"} { lappend want QB }
    set map {}
    # a subckt's inner node as a top-level name: xdut.<node>
    # META_MAPNET: match against this netlist instead (a damaged copy keeps the
    # good one's net names but no longer matches the CDL)
    set mnet [expr {[info exists env(META_MAPNET)] ? $env(META_MAPNET) : $net}]
    dict for {k v} [netmap::find $cdl acrosync_hv__$cellname $mnet $sub $want] { dict set map $k xdut.$v }
}
if {$unit eq "static"} {
    lappend d "VD D 0 0" "VA [dict get $map qb] 0 PWL(0 0 1 0)"
    set src VA; set amp $vp
} else {
    lappend d "VD D 0 PWL(0 0 1 0)"
    set src VD; set amp $vl
}
lappend d "XDUT [join $ports { }] $sub" ".end"
set f [open [file join $wd deck.sp] w]; puts $f [join $d \n]; close $f

# ---------------------------------------------------------------- timing
# Q takes the new value at E(Nq) and is judged just before E(Nq+1)
set Nq [expr {$kind eq "static" ? 1 : $N}]
set vecs [concat v(CLK) v(D) [lmap o $outs {format v(%s) $o}] [lmap n [dict values $map] {format v(%s) $n}]]
if {$unit eq "static"} { set vecs [concat v(CLK) v([dict get $map qb]) [lmap o $outs {format v(%s) $o}]] }

# one run.  r: the input is 0 from the start (E0 samples it) and rises at
# E1 - s.  f: the input is 0 from the start, rises at E0 + 0.6 G (after E0's
# hold, before Ea's setup), the extra edge Ea captures the 1 -- so the cell
# holds a 1 by a real capture, not by the operating point (from which the
# SPFF's reset path does not work at ss) -- and it falls at E1 - s.
set nrun 0
proc run {dir s} {
    global src amp TR TRI TSTOP TJ TMAX wd vecs nrun X G E0 Nq
    set X [expr {$dir eq "r" ? 0 : $G}]
    set TJ [expr {[E [expr {$Nq+1}]] - 1e-12}]
    set TSTOP [expr {$TJ + 20e-12}]
    set a [expr {[E 1] - $s}]
    if {$dir eq "r"} {
        set pw [format "0 0 %.17g 0 %.17g %g" [expr {$a-$TRI/2}] [expr {$a+$TRI/2}] $amp]
    } else {
        set b [expr {$E0 + 0.6*$G}]
        set pw [format "0 0 %.17g 0 %.17g %g %.17g %g %.17g 0" [expr {$b-$TR/2}] [expr {$b+$TR/2}] $amp [expr {$a-$TRI/2}] $amp [expr {$a+$TRI/2}]]
    }
    set file [file join $wd run[incr nrun].txt]
    ng::cmd "alter @VCLK\[pwl\] = \[ [clkpwl] \]" "alter @$src\[pwl\] = \[ $pw \]" "tran $TMAX [format %.6e $TSTOP] 0 $TMAX" \
        "wrdata $file [join $vecs { }]" "destroy all"
    return [wload $file]
}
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
    while {$lo < $hi} { set m [expr {($lo+$hi+1)/2}]; if {[lindex $ts $m] <= $t} { set lo $m } else { set hi [expr {$m-1}] } }
    return $lo
}
proc at {w sig t} {
    set ts [dict get $w time]; set vs [dict get $w $sig]
    set i [bsearch $ts $t]
    if {$i+1 >= [llength $ts]} { return [lindex $vs $i] }
    set t0 [lindex $ts $i]; set t1 [lindex $ts $i+1]
    return [expr {[lindex $vs $i] + ([lindex $vs $i+1]-[lindex $vs $i])*($t-$t0)/($t1-$t0)}]
}
# first crossing of lvl in direction dir (r|f|e either) in [t0,t1], or ""
proc cross {w sig lvl dir t0 t1} {
    set ts [dict get $w time]; set vs [dict get $w $sig]
    set i [bsearch $ts $t0]; set n [llength $ts]
    set pv [lindex $vs $i]; set pt [lindex $ts $i]
    for {incr i} {$i < $n} {incr i} {
        set t [lindex $ts $i]; set x [lindex $vs $i]
        if {$t > $t1} { return "" }
        if {($dir ne "f" && $pv < $lvl && $x >= $lvl) || ($dir ne "r" && $pv > $lvl && $x <= $lvl)} {
            return [expr {$pt + ($lvl-$pv)*($t-$pt)/($x-$pv)}]
        }
        set pv $x; set pt $t
    }
    return ""
}
# measurements of one run (direction dir, offset s)
proc measure {w dir s} {
    global vp vl amp outs map unit T Nq TJ
    set up [expr {$dir eq "r"}]
    set in [expr {$unit eq "static" ? [string tolower [dict get $map qb]] : "d"}]
    set tin [cross $w $in [expr {$amp/2.0}] $dir [expr {[E 1] - $T}] $TJ]
    set tck [cross $w clk [expr {$vl/2.0}] r [expr {[E $Nq] - 0.2e-9}] [expr {[E $Nq] + 0.2e-9}]]
    # the static unit's Q falls for a rising input (QB -> M2 -> MB2 -> S2 -> SB2 -> Q)
    set qup [expr {$unit eq "static" ? !$up : $up}]
    set qd [expr {$qup ? "r" : "f"}]
    set vq [at $w q $TJ]
    set ok [expr {$qup ? $vq > $vp/2.0 : $vq < $vp/2.0}]
    set r [dict create ok $ok vq $vq tin $tin tck $tck]
    if {$ok} {
        set t50 [cross $w q [expr {$vp/2.0}] $qd [expr {[E $Nq] - 0.2e-9}] $TJ]
        set tres [cross $w q [expr {$vp*($qup ? 0.7 : 0.3)}] $qd [expr {[E $Nq] - 0.2e-9}] $TJ]
        dict set r t50 [expr {$t50 eq "" ? "" : $t50 - $tck}]
        dict set r tres [expr {$tres eq "" ? "" : $tres - $tck}]
        dict set r dq [expr {$t50 eq "" || $tin eq "" ? "" : $t50 - $tin}]
    }
    # inner nodes: first crossing of VPWR/2 (either way) after the edge E(k) that
    # moves them the new value, from that edge
    global nodes
    foreach {cn pn} $map {
        if {$unit eq "static"} continue
        set k [dict get $nodes [string toupper $cn]]
        set tk [cross $w clk [expr {$vl/2.0}] r [expr {[E $k] - 0.2e-9}] [expr {[E $k] + 0.2e-9}]]
        set tc [cross $w [string tolower $pn] [expr {$vp/2.0}] e [E $k] $TJ]
        dict set r n:$cn [expr {$tc eq "" ? "" : $tc - $tk}]
    }
    return $r
}

# a steady clock of period P (50 % duty) from E0, D toggling 0 1 0 1 ...
# 3P/4 after each edge (setup P/4, hold 3P/4); pass: Q past VPWR/2 on the
# level D had at each of the NCYC edges after E0, judged just before the
# next edge.  Returns 1 if every capture holds.
proc perrun {P} {
    global E0 TR vl vp TMAX wd nrun NCYC
    set pwl "0 0"
    for {set k 0} {$k <= $NCYC + 1} {incr k} {
        set t [expr {$E0 + $k*$P}]
        append pwl [format " %.6e 0 %.6e %g %.6e %g %.6e 0" [expr {$t-$TR/2}] [expr {$t+$TR/2}] $vl [expr {$t+$P/2-$TR/2}] $vl [expr {$t+$P/2+$TR/2}]]
    }
    set dp "0 0"; set lev 0
    for {set k 0} {$k <= $NCYC} {incr k} {
        set t [expr {$E0 + $k*$P + 0.75*$P}]
        set nl [expr {1 - $lev}]
        append dp [format " %.6e %g %.6e %g" [expr {$t-$TR/2}] [expr {$lev*$vl}] [expr {$t+$TR/2}] [expr {$nl*$vl}]]
        set lev $nl
    }
    set ts [expr {$E0 + ($NCYC+1)*$P}]
    set file [file join $wd run[incr nrun].txt]
    ng::cmd "alter @VCLK\[pwl\] = \[ $pwl \]" "alter @VD\[pwl\] = \[ $dp \]" "tran $TMAX [format %.6e [expr {$ts + 20e-12}]] 0 $TMAX" \
        "wrdata $file v(CLK) v(D) v(Q)" "destroy all"
    set w [wload $file]
    # edge k (k = 1..NCYC) captures the level D got after edge k-1: (k-1) even -> 1
    for {set k 1} {$k <= $NCYC} {incr k} {
        set want [expr {($k-1) % 2 == 0}]
        set v [at $w q [expr {$E0 + ($k+1)*$P - 1e-12}]]
        if {($want && $v < $vp/2.0) || (!$want && $v > $vp/2.0)} { return 0 }
    }
    return 1
}
# bisect the period between lo (fails) and hi (captures): {fail pass};
# {"" lo} when it already captures at lo; {} when it fails at hi
proc minperiod {lo hi} {
    global NPER
    if {![perrun $hi]} { return {} }
    if {[perrun $lo]} { return [list "" $lo] }
    for {set i 0} {$i < $NPER} {incr i} {
        set p [expr {($lo+$hi)/2.0}]
        if {[perrun $p]} { set hi $p } else { set lo $p }
    }
    return [list $lo $hi]
}

# ---------------------------------------------------------------- session
set t0 [clock milliseconds]
# (ngspice writes its model check notes, e.g. bsim4v5.out, into the working folder)
cd $wd
ng::start [file join $wd ngspice.log]
ng::cmd "source [file join $wd deck.sp]" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
set rec {}   ;# {dir s result}
set worst {}
foreach dir [dict keys $br] {
    lassign [dict get $br $dir] lo hi
    set steps [expr {$dir in $deep ? $NDEEP : $NCOARSE}]
    # META_STEPS: fewer steps (the damaged case of the assertion)
    if {$dir in $deep && [info exists env(META_STEPS)]} { set steps $env(META_STEPS) }
    # the bracket must hold: 'hi' captures, 'lo' does not
    foreach which {hi lo} {
        set s [set $which]
        set m [measure [run $dir $s] $dir $s]
        lappend rec [list $dir $s $m]
        if {[dict get $m ok] != ($which eq "hi")} {
            ng::stop
            set f [open [file join $out ${unit}_$corner.dat] w]
            puts $f [dict create unit $unit corner $corner error "bracket [dict get $br $dir] does not hold for direction $dir (the $which end: Q [format %.3f [dict get $m vq]] V at the judging edge)"]
            close $f
            puts "meta $unit $corner: bracket does not hold"; exit 0
        }
    }
    for {set i 0} {$i < $steps} {incr i} {
        set s [expr {($lo+$hi)/2.0}]
        set m [measure [run $dir $s] $dir $s]
        lappend rec [list $dir $s $m]
        if {[dict get $m ok]} { set hi $s } else { set lo $s }
    }
    set bl($dir) $lo; set bh($dir) $hi
    # fit points: log-spaced offsets above the metastable point (passing side)
    if {$dir in $deep && ![info exists env(META_STEPS)]} {
        foreach x $fit { set s [expr {($lo+$hi)/2.0 + $x}]; lappend rec [list $dir $s [dict merge [measure [run $dir $s] $dir $s] {fitpt 1}]] }
    }
    # the worst offsets: both ends of the final bracket (Q at the judging edge)
    foreach x $rec {
        lassign $x dd ss m
        if {$dd eq $dir && $ss == $hi} { dict set worst $dir hi [list $ss [dict get $m vq]] }
        if {$dd eq $dir && $ss == $lo} { dict set worst $dir lo [list $ss [dict get $m vq]] }
    }
    # D-to-Q above the passing end
    if {$unit ne "static"} {
        foreach g $GRID { set s [expr {$hi+$g}]; lappend rec [list $dir $s [measure [run $dir $s] $dir $s]] }
        # then refine around the smallest D-to-Q so far: NREFINE rounds, each
        # trying the midpoints between the best offset and its neighbours
        for {set i 0} {$i < $NREFINE} {incr i} {
            set pts [lsort -real -unique [lmap x $rec {expr {[lindex $x 0] eq $dir && [dict get [lindex $x 2] ok] ? [lindex $x 1] : [continue]}}]]
            set best ""; set bs ""
            foreach x $rec {
                lassign $x dd ss m
                if {$dd ne $dir || ![dict get $m ok] || ![dict exists $m dq] || [dict get $m dq] eq ""} continue
                if {$best eq "" || [dict get $m dq] < $best} { set best [dict get $m dq]; set bs $ss }
            }
            if {$bs eq ""} break
            set k [lsearch -real $pts $bs]
            set try {}
            if {$k > 0} { lappend try [expr {([lindex $pts $k-1] + $bs)/2.0}] }
            if {$k+1 < [llength $pts]} { lappend try [expr {([lindex $pts $k+1] + $bs)/2.0}] }
            foreach s $try { if {abs($s - $bs) > 2e-12} { lappend rec [list $dir $s [measure [run $dir $s] $dir $s]] } }
        }
    }
}
# spff_diff_1 (minper {lo hi}): the shortest steady clock period (50 % duty)
# at which the cell still captures a toggling D, bisected NPER steps
set pmin {}
if {[info exists minper]} {
    lassign $minper plo phi
    set pmin [minperiod $plo $phi]
}
ng::stop
set secs [expr {([clock milliseconds]-$t0)/1000.0}]
set r [dict create unit $unit corner $corner vp $vp vl $vl G $G T $T H $H N $N kind $kind deep $deep runs $nrun \
    lo [array get bl] hi [array get bh] rec $rec worst $worst wall_s $secs map $map nodes $nodes pmin $pmin ncyc $NCYC]
set f [open [file join $out ${unit}_$corner.dat] w]; puts $f $r; close $f
puts "meta $unit $corner: $nrun runs, [format %.1f $secs] s[join [lmap d [array names bl] {format ", s*_%s in \[%.6g, %.6g\]" $d $bl($d) $bh($d)}] {}][expr {$pmin eq {} ? "" : ", min period [lindex $pmin 0]..[lindex $pmin 1]"}]"
