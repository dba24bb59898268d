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
# progress: this unit's place among all cell x corner units of the run
# (ACRO_CHARCELLS / ACRO_CHARCORNERS from the Makefile)
if {$mode ne "check" && [info exists env(ACRO_CHARCELLS)] && [info exists env(ACRO_CHARCORNERS)]} {
    set pc [lsearch $env(ACRO_CHARCELLS) $cell]; set pk [lsearch $env(ACRO_CHARCORNERS) $corner]
    if {$pc >= 0 && $pk >= 0} {
        puts "char: cell [expr {$pc*[llength $env(ACRO_CHARCORNERS)] + $pk + 1}] of [expr {[llength $env(ACRO_CHARCELLS)]*[llength $env(ACRO_CHARCORNERS)]}]: $cell $corner started"
    }
}

# ---------------------------------------------------------------- kind ff
# Sequential cells, ONE ngspice session per cell and corner; setup, hold and
# minimum pulse widths by bisection in ngspice control loops.  Stated choices:
#  * CLK->Q (and QN): rising_edge NLDM tables over CLK slew x load (the charspec
#    index), D at the quoted slew with ample setup, every output loaded alike;
#    CLK 50 % of its swing (0..VDDL for a low-swing clock) to the output at 50 % VPWR.
#  * setup_rising / hold_rising: D slew x CLK slew on the 3x3 index cslews below
#    (a subset of the charspec slews, as the kit's own 3x3 tables), load =
#    quote load.  Criterion: CLK->Q pushout of 10 % -- Q must cross 50 % within
#    1.10 x the ample-setup delay at that CLK slew and hold its new value to the
#    end of the run; 8 bisection steps over a 10.5 ns bracket (41 ps), the
#    passing end is quoted (setup -3.0..7.5 ns, hold -6.0..4.5 ns: at ss the
#    master-slave slls_1 needs ~5 ns of setup and has a hold of -3.5 ns, the
#    pulsed spff_se_1 a setup of -1.7 ns and a hold of +2.9 ns).  rise_constraint = D rising (setup: captured 1;
#    hold: D rises after the edge that captured 0), fall_constraint likewise.
#  * min_pulse_width high / low on CLK at the quoted slew, same criterion, both
#    data polarities (the larger is quoted); bracket [full edge, 6 ns].
#  * energies: a CLK cycle with no output change (D = Q held, 0 and 1) gives the
#    CLK pin internal power (rise / fall, per CLK slew); the CLK->Q arcs carry the
#    energy of a capturing CLK rise above that of a no-change rise (split evenly
#    over the outputs, less C_load*VPWR^2 on the rising one); the D pin carries
#    the energy of a D edge while CLK is low (quoted slew, a scalar).
#  * complement pins (DN) are driven as !D by an ideal source; the clockhv pin
#    (CKH) is CLK scaled to VPWR by an ideal source (same edge times);
#    low-swing pins swing 0..VDDL of the corner.
#  * leakage: static supply power (VPWR and VDDL) in the 8 states of CLK, D and
#    the stored Q, averaged over 5 ns after 25 ns of settling in one transient.
if {$kind eq "ff"} {
    set cslews {0.05 0.40 1.50}   ;# constraint index (D slew x CLK slew), ns
    set NIT 8                     ;# bisection steps
    set SU {-3.0e-9 7.5e-9}       ;# setup bracket (fail, pass)
    set HO {-6.0e-9 4.5e-9}       ;# hold bracket (fail, pass)
    set PUSH 1.10                 ;# CLK->Q pushout criterion
    set P 16e-9                   ;# clock period of the runs ...
    set HI 7e-9                   ;# ... CLK high for 7 ns (50 %-50 %; slls_1 at ss needs it)
    set TD 9e-9                   ;# D moves 9 ns after a CLK rise (7 ns before the next):
                                  ;# slls_1 needs ~4 ns of setup at ss
    set TA 2.5e-9                 ;# 50 % point of the first CLK rise
    set TSF 20p                   ;# maximum time step of the table runs
    set TSB 200p                  ;# ... and of the bisection runs (pass/fail only)
    set clk [dict get $info clock]
    set ckh [dict get $info clockhv]
    # synchronisers (cell.tcl 'stages N'): Q follows D N rising edges late.
    # CLK->Q is measured at the edge where Q changes (the N-th after D
    # changes); setup, hold and the data-pin energy on the first (sampling)
    # edge, judged on Q after the N-th; min pulse widths with every one of
    # the N edges narrowed; leakage states with all N stages holding Q.
    set N [dict get $info stages]
    if {![string is integer -strict $N] || $N < 1} { puts stderr "char: $cell: stages '$N' is not a positive integer"; exit 2 }
    set NP [expr {($N-1)*$P}]     ;# from the sampling edge to the edge where Q changes
    if {$N > 1} {
        # a late D is still captured when stage 1 resolves within the period (the
        # next stage absorbs the push-out): the capture boundary lies beyond -3 ns
        # at slow CLK edges
        set SU {-6.0e-9 7.5e-9}
        # ngspice aborts ('timestep too small') on sync3_1 at a CLK breakpoint
        # with a 20 ps maximum step (CLK slew 0.15 ns); 19 ps does not
        set TSF 19p
    }
    set comp [dict get $info complement]
    set dps {}
    foreach p $ins { if {$p ne $clk && $p ne $ckh && ![dict exists $comp $p]} { lappend dps $p } }
    if {$clk eq "" || $clk ni $ins || [llength $dps] != 1} {
        puts stderr "char: $cell: kind ff needs a clock input and one data input (clock '$clk', data '$dps')"; exit 2
    }
    set dp [lindex $dps 0]
    set pol {}
    foreach o $outs {
        if {![dict exists $info next $o]} { puts stderr "char: $cell: no 'next $o' in cell.tcl"; exit 2 }
        set f1 [acro::evalfn [dict get $info next $o] [dict create $dp 1]]
        set f0 [acro::evalfn [dict get $info next $o] [dict create $dp 0]]
        if {$f1 == $f0} { puts stderr "char: $cell: next $o does not depend on $dp"; exit 2 }
        dict set pol $o $f1
    }
    set q ""
    foreach o $outs { if {[dict get $pol $o]} { set q $o; break } }
    if {$q eq ""} { puts stderr "char: $cell: no output follows $dp"; exit 2 }
    set haveL [expr {"VDDL" in [dict get $info ports]}]
    set vc [amp $clk]; set vd [amp $dp]
    set vh [expr {$vp/2.0}]
    set v20 [expr {$vp*$::acro::slew_lo}]; set v80 [expr {$vp*$::acro::slew_hi}]
    set cq $::acro::quote_load
    set slews $::acro::slew_index; set loads $::acro::load_index
    if {$mode eq "check"} { set slews [list $::acro::check_slew]; set loads [list $::acro::check_load] }
    if {$mode ne "check" && ($cq ni $loads || $::acro::quote_slew ni $slews)} { puts stderr "char: quote load/slew must be on the table index"; exit 2 }
    foreach s $cslews { if {$s ni $::acro::slew_index} { puts stderr "char: constraint slew $s not on the slew index"; exit 2 } }
    proc ffull {s} { return [expr {$s*1e-9/($::acro::slew_hi - $::acro::slew_lo)}] }
    proc g6 {x} { return [format %.6g $x] }
    proc t50 {k} { global TA P; return [expr {$TA + $k*$P}] }
    set df [ffull $::acro::quote_slew]
    set d {}
    # PWL of source V<src>: initial value v0, edges {t50 value} with full ramp f;
    # a t50 that is not a number is an expression of control vectors (bisection)
    set npa 0
    proc pwl {src v0 edges f} {
        global d npa
        set pts [list 0 $v0]; set cur $v0
        foreach e $edges {
            lassign $e t v
            foreach {dt vv} [list [expr {-$f/2}] $cur [expr {$f/2}] $v] {
                if {[string is double -strict $t]} {
                    lappend pts [g6 [expr {$t+$dt}]] $vv
                } else {
                    incr npa
                    lappend d "let pa$npa = $t [expr {$dt < 0 ? "-" : "+"}] [g6 [expr {abs($dt)}]]"
                    lappend pts "\$&pa$npa" $vv
                }
            }
            set cur $v
        }
        lappend d "alter @V$src\[pwl\] = \[ [join $pts { }] \]"
    }
    # a regular clock: rises (50 %) at t50(k), k = 0..n-1, high for P/2
    proc clkpwl {n f} {
        global clk vc HI
        set e {}
        for {set k 0} {$k < $n} {incr k} { lappend e [list [t50 $k] $vc] [list [expr {[t50 $k]+$HI}] 0] }
        pwl $clk 0 $e $f
    }
    proc loadall {c} { global d outs; foreach o $outs { lappend d "alter CL$o = [g6 [expr {$c*1e-12}]]" } }
    # supply energy over [a,b]: meas lines, returns the echo tokens (VPWR, VDDL charge)
    proc energy {name a b} {
        global d haveL
        lappend d "meas tran ${name}p INTEG i(VPWR) FROM=[g6 $a] TO=[g6 $b]"
        if {$haveL} {
            lappend d "meas tran ${name}l INTEG i(VVDDL) FROM=[g6 $a] TO=[g6 $b]"
            return "\$&${name}p \$&${name}l"
        }
        return "\$&${name}p 0"
    }
    # energy over the R windows of cycles ks (one window: as energy)
    proc energyr {name ks} {
        global d haveL
        if {[llength $ks] == 1} { return [energy $name {*}[win R [lindex $ks 0]]] }
        set sp {}; set sl {}
        foreach k $ks { energy ${name}_$k {*}[win R $k]; lappend sp ${name}_${k}p; lappend sl ${name}_${k}l }
        lappend d "let ${name}p = [join $sp +]"
        if {$haveL} { lappend d "let ${name}l = [join $sl +]"; return "\$&${name}p \$&${name}l" }
        return "\$&${name}p 0"
    }
    proc charge {name src a b} {
        global d
        lappend d "meas tran $name INTEG i(V$src) FROM=[g6 $a] TO=[g6 $b]"
        return "\$&$name"
    }
    # windows of cycle k: R = CLK rise and capture, F = CLK fall, W = D edge while CLK low
    proc win {w k} {
        global P HI TD
        set t [t50 $k]
        switch $w {
            R { return [list [expr {$t - 1.35e-9}] [expr {$t + $HI - 1.35e-9}]] }
            F { return [list [expr {$t + $HI - 1.35e-9}] [expr {$t + $TD - 0.3e-9}]] }
            W { return [list [expr {$t + $TD - 0.3e-9}] [expr {$t + $P - 1.35e-9}]] }
        }
    }
    lappend d "* characterisation of $cell (flip-flop) at $corner" {*}[acro::fetlib $corner] ".include $net" ".temp $temp" ".option noinit"
    lappend d "VPWR VPWR 0 $vp" "VGND VGND 0 0"
    if {$haveL} { lappend d "VVDDL VDDL 0 $vl" }
    lappend d "V$dp $dp 0 PWL(0 0 1 0)" "V$clk $clk 0 PWL(0 0 1 0)"
    # complement pins: ideal !D;  clockhv: ideal CLK scaled to its swing
    dict for {p of} $comp {
        lappend d "VREF$p ref$p 0 [amp $of]" "E$p x$p 0 ref$p $of [g6 [expr {double([amp $p])/[amp $of]}]]" "V$p x$p $p 0"
    }
    if {$ckh ne ""} { lappend d "E$ckh x$ckh 0 $clk 0 [g6 [expr {double([amp $ckh])/$vc}]]" "V$ckh x$ckh $ckh 0" }
    foreach o $outs { lappend d "CL$o $o 0 1e-15" }
    lappend d "XDUT [join [dict get $info ports] { }] tt_${cell}_flat"
    set sv {}
    foreach p $ins { lappend sv "v($p)" "i(V$p)" }
    foreach o $outs { lappend sv "v($o)" }
    if {$haveL} { lappend sv "i(VVDDL)" }
    lappend d ".save [join $sv { }] i(VPWR)"
    lappend d ".control" "set num_threads=1" "set noaskquit"
    # ---- CLK->Q tables: e0 captures 0, e1 captures 1, e2 captures 0
    # e0 .. e(2N): D rises after e0 and falls after eN; Q rises at eN, falls at e2N
    set tstop [lindex [win R [expr {2*$N}]] 1]
    set si 0
    foreach s $slews {
        set cf [ffull $s]
        foreach c $loads {
            clkpwl [expr {2*$N+1}] $cf
            pwl $dp 0 [list [list [expr {[t50 0]+$TD}] $vd] [list [expr {[t50 $N]+$TD}] 0]] $df
            loadall $c
            lappend d "tran $TSF [g6 $tstop]"
            foreach o $outs {
                foreach k [list $N [expr {2*$N}]] etag {a b} {
                    set td [g6 [expr {[t50 $k] - 1.3e-9}]]
                    set up [expr {[dict get $pol $o] == ($k == $N)}]
                    set ed [expr {$up ? "RISE" : "FALL"}]
                    lappend d "meas tran d$etag$o TRIG v($clk) VAL=[g6 [expr {$vc/2.0}]] TD=$td RISE=1 TARG v($o) VAL=[g6 $vh] TD=$td $ed=1"
                    if {$up} {
                        lappend d "meas tran t$etag$o TRIG v($o) VAL=[g6 $v20] TD=$td RISE=1 TARG v($o) VAL=[g6 $v80] TD=$td RISE=1"
                    } else {
                        lappend d "meas tran t$etag$o TRIG v($o) VAL=[g6 $v80] TD=$td FALL=1 TARG v($o) VAL=[g6 $v20] TD=$td FALL=1"
                    }
                }
                lappend d "echo \"CKQ $s $c $o \$&da$o \$&ta$o \$&db$o \$&tb$o\" >> $data"
            }
            if {$mode ne "check"} {
                # every edge that moves the new value one stage on (N = 1: the capturing edge)
                set ks1 {}; set ks2 {}
                for {set k 1} {$k <= $N} {incr k} { lappend ks1 $k; lappend ks2 [expr {$N+$k}] }
                set e1 [energyr er1 $ks1]
                set e2 [energyr er2 $ks2]
                lappend d "echo \"CKE $s $c $e1 $e2\" >> $data"
                if {$c == $cq} { lappend d "set drefr$si = \"\$&da$q\"" "set dreff$si = \"\$&db$q\"" }
                if {$s == $::acro::quote_slew && $c == [lindex $loads 0]} {
                    # D (and complement) pin charge and the D-edge energy, CLK low
                    set tk {}
                    foreach p [concat $dp [dict keys $comp]] {
                        lappend tk $p [charge qr$p $p {*}[win W 0]] [charge qf$p $p {*}[win W $N]]
                    }
                    lappend d "echo \"DCAP $tk\" >> $data"
                    lappend d "echo \"DPOW [energy ed1 {*}[win W 0]] [energy ed2 {*}[win W $N]]\" >> $data"
                }
            }
            lappend d "destroy"
        }
        incr si
    }
    if {$mode ne "check"} {
        # ---- no-change cycles: eN with D=0 held (N edges of D=0 before), D rises
        #      after eN, e(2N+1) with D=1 held (N = 1: e1, e2 captures 1, e3)
        set n3 [expr {2*$N+1}]
        foreach s $slews {
            set cf [ffull $s]
            clkpwl [expr {2*$N+2}] $cf
            pwl $dp 0 [list [list [expr {[t50 $N]+$TD}] $vd]] $df
            loadall [lindex $loads 0]
            lappend d "tran $TSF [g6 [lindex [win F $n3] 1]]"
            lappend d "echo \"NC $s [energy n1r {*}[win R $N]] [energy n1f {*}[win F $N]] [energy n3r {*}[win R $n3]] [energy n3f {*}[win F $n3]]\" >> $data"
            if {$s == $::acro::quote_slew} {
                foreach p [concat $clk $ckh] {
                    if {$p eq ""} continue
                    lappend d "echo \"CCAP $p [charge cr$p $p {*}[win R $N]] [charge cf$p $p {*}[win F $N]]\" >> $data"
                }
            }
            lappend d "destroy"
        }
        # ---- bisection: body makes the run for the control vector 'mid' and sets 'ok'
        proc search {id lo hi body} {
            global d NIT data
            lappend d "set lo = [g6 $lo]" "set hi = [g6 $hi]" "set it = 0" "while \$it lt $NIT"
            lappend d "let mid = (\$lo + \$hi)/2" "set mid = \"\$&mid\""
            uplevel 1 $body
            lappend d "echo \"BIS $id \$mid \$&ok\" >> $data"
            lappend d "if ok" "set hi = \"\$mid\"" "else" "set lo = \"\$mid\"" "end"
            lappend d "destroy" "let it1 = \$it + 1" "set it = \"\$&it1\"" "end"
            lappend d "echo \"SRCH $id \$hi\" >> $data"
        }
        # Q past 50 % in the direction of 'up' at time vector expr tck and at tst
        # (expressions of numbers and control variables: vectors do not outlive a run)
        # pass: Q in the new state at tck and at tse; with tpre, Q also still in
        # the old state at tpre (before the edge that must move it: a run whose
        # earlier edges failed cannot pass on a Q left over from the start)
        proc judge {up tck tse {tpre {}}} {
            global d q vh
            set cmp [expr {$up ? "gt" : "lt"}]
            lappend d "let tck = $tck" "let tse = $tse" "meas tran qa FIND v($q) AT=\$&tck" "meas tran qe FIND v($q) AT=\$&tse"
            if {$tpre eq {}} {
                lappend d "let ok = (qa $cmp [g6 $vh]) and (qe $cmp [g6 $vh])"
            } else {
                set old [expr {$up ? "lt" : "gt"}]
                lappend d "let tpr = $tpre" "meas tran qp FIND v($q) AT=\$&tpr"
                lappend d "let ok = (qa $cmp [g6 $vh]) and (qe $cmp [g6 $vh]) and (qp $old [g6 $vh])"
            }
        }
        # e0 at TA captures the old value, the test edge e1 at t1 = TA + 16 ns
        # (stages N: N-1 more edges follow e1, one period apart; Q is judged after
        # the last, at tq = t1 + (N-1) P)
        set t1 [expr {$TA + 16e-9}]
        set tq [expr {$t1 + $NP}]
        proc clk2 {cf} {
            global clk vc HI TA t1 N P
            set e [list [list $TA $vc] [list [expr {$TA+$HI}] 0] [list $t1 $vc] [list [expr {$t1+$HI}] 0]]
            for {set j 1} {$j < $N} {incr j} { lappend e [list [expr {$t1+$j*$P}] $vc] [list [expr {$t1+$j*$P+$HI}] 0] }
            pwl $clk 0 $e $cf
        }
        loadall $cq
        set ci 0
        foreach cs $cslews {
            set cf [ffull $cs]
            set k [lsearch $::acro::slew_index $cs]
            foreach ds $cslews {
                set dfs [ffull $ds]
                # setup: D settles 'mid' before the CLK edge e1 (e0 captured the old value)
                foreach dir {rise fall} up {1 0} {
                    set ref [expr {$up ? "\$drefr$k" : "\$dreff$k"}]
                    set v0 [expr {$up ? 0 : $vd}]; set v1 [expr {$up ? $vd : 0}]
                    search "setup $dir $ds $cs" {*}$SU {
                        clk2 $cf
                        pwl $dp $v0 [list [list "[g6 $t1] - mid" $v1]] $dfs
                        lappend d "let tst = [g6 $tq] + $PUSH*$ref + 0.6e-9" "set tst = \"\$&tst\"" "tran $TSB \$tst"
                        judge $up "[g6 $tq] + $PUSH*$ref" "\$tst - 0.05e-9"
                    }
                }
                # hold: D takes the new value 9 ns before e1 and leaves it 'mid' after
                foreach dir {rise fall} up {0 1} {
                    set ref [expr {$up ? "\$drefr$k" : "\$dreff$k"}]
                    set v0 [expr {$up ? 0 : $vd}]; set v1 [expr {$up ? $vd : 0}]
                    search "hold $dir $ds $cs" {*}$HO {
                        clk2 $cf
                        pwl $dp $v0 [list [list [g6 [expr {$t1 - 9.0e-9}]] $v1] [list "[g6 $t1] + mid" $v0]] $dfs
                        lappend d "tran $TSB [g6 [expr {$tq + 7.0e-9}]]"
                        judge $up "[g6 $tq] + $PUSH*$ref" [g6 [expr {$tq + 6.9e-9}]]
                    }
                }
            }
        }
        # ---- minimum pulse widths at the quoted slew, both data polarities
        set t1 [t50 1]
        set cf [ffull $::acro::quote_slew]
        set k [lsearch $::acro::slew_index $::acro::quote_slew]
        foreach up {1 0} {
            set ref [expr {$up ? "\$drefr$k" : "\$dreff$k"}]
            set v0 [expr {$up ? 0 : $vd}]; set v1 [expr {$up ? $vd : 0}]
            # high: e0 normal, e1 (.. eN, one period apart) high for 'mid'; D changes between e0 and e1
            search "mpw high $up" [expr {$cf + 2e-12}] 6.0e-9 {
                set e [list [list [t50 0] $vc] [list [expr {[t50 0]+$HI}] 0]]
                for {set j 1} {$j <= $N} {incr j} { lappend e [list [g6 [t50 $j]] $vc] [list "[g6 [t50 $j]] + mid" 0] }
                pwl $clk 0 $e $cf
                pwl $dp $v0 [list [list [expr {[t50 0]+$TD}] $v1]] $df
                lappend d "tran $TSB [g6 [expr {[t50 $N] + 6.5e-9}]]"
                judge $up "[g6 [t50 $N]] + $PUSH*$ref" [g6 [expr {[t50 $N] + 6.4e-9}]] [g6 [expr {[t50 $N] - 0.1e-9}]]
            }
            # low: e0 high for HI, low for 'mid', e1 (.. eN: each high for HI, low
            # for 'mid' before it); D changes HI/2 (3.5 ns) after e0: past the
            # longest hold (spff_se_1 at ss, ~2.6 ns) and before the longest
            # setup ahead of e1 (slls_1 at ss, ~3 ns); at 2.5 ns a hold miss at e0
            # passed the test on a Q that e0 had already set (now judged too)
            search "mpw low $up" [expr {$cf + 2e-12}] 6.0e-9 {
                set tf [expr {[t50 0]+$HI}]
                set e [list [list [t50 0] $vc] [list $tf 0] [list "[g6 $tf] + mid" $vc]]
                for {set j 2} {$j <= $N} {incr j} {
                    lappend e [list "[g6 [expr {$tf+($j-1)*$HI}]] + [expr {$j-1}]*mid" 0] [list "[g6 [expr {$tf+($j-1)*$HI}]] + $j*mid" $vc]
                }
                pwl $clk 0 $e $cf
                pwl $dp $v0 [list [list [expr {[t50 0]+$HI/2.0}] $v1]] $df
                set tfn [expr {$tf+($N-1)*$HI}]
                set nm [expr {$N == 1 ? "mid" : "$N*mid"}]
                lappend d "let tst = [g6 $tfn] + $nm + 6.0e-9" "set tst = \"\$&tst\"" "tran $TSB \$tst"
                judge $up "[g6 $tfn] + [expr {$N == 1 ? "" : "$N*"}]\$mid + $PUSH*$ref" "\$tst - 0.1e-9" \
                    "[g6 $tfn] + [expr {$N - 1}]*\$mid"
            }
        }
        # ---- leakage: 8 states (CLK, D, stored Q), 30 ns each (slow weak nodes settle)
        #      (stages N: N-1 clock pulses, one period apart, fill every stage
        #      with D before state 1 (D=0, for A = (N-1) P) and before state 5
        #      (D=1, B = A), so the stored Q is held by all N stages)
        set H 30e-9
        set cf [ffull $::acro::quote_slew]
        set A $NP; set B $NP
        set ce {}
        for {set j 0} {$j < $N-1} {incr j} { lappend ce [list [expr {1.5e-9+$j*$P}] $vc] [list [expr {1.5e-9+$j*$P+$HI}] 0] }
        lappend ce [list [expr {1.5e-9+$A}] $vc] [list [expr {2*$H+$A}] 0]
        for {set j 0} {$j < $N-1} {incr j} { lappend ce [list [expr {4*$H+2e-9+$A+$j*$P}] $vc] [list [expr {4*$H+2e-9+$A+$j*$P+$HI}] 0] }
        lappend ce [list [expr {4*$H+2e-9+$A+$B}] $vc] [list [expr {6*$H+$A+$B}] 0]
        pwl $clk 0 $ce $cf
        pwl $dp 0 [list [list [expr {$H+$A}] $vd] [list [expr {3*$H+$A}] 0] [list [expr {4*$H+$A}] $vd] [list [expr {5*$H+$A+$B}] 0] [list [expr {7*$H+$A+$B}] $vd]] $df
        loadall [lindex $loads 0]
        # Gear integration here: the trapezoidal rule rings by +-0.3 uA on the
        # quiet supply at this step, which swamps nA leakage (and gave negative
        # values); the window ends 1 ns before the next input edge.
        lappend d "option method=gear" "tran 500p [g6 [expr {8*$H+$A+$B}]]"
        set states {{1 0 0} {1 1 0} {0 1 0} {0 0 0} {1 1 1} {1 0 1} {0 0 1} {0 1 1}}
        set k 1
        foreach st $states {
            set b [expr {$k*$H + $A + ($k > 4 ? $B : 0) - 1e-9}]; set a [expr {$b - 5e-9}]
            lappend d "meas tran lp$k AVG i(VPWR) FROM=[g6 $a] TO=[g6 $b]"
            if {$haveL} { lappend d "meas tran ll$k AVG i(VVDDL) FROM=[g6 $a] TO=[g6 $b]" } else { lappend d "let ll$k = 0" }
            lappend d "meas tran lq$k FIND v($q) AT=[g6 $b]"
            lappend d "echo \"LEAK $st \$&lp$k \$&ll$k \$&lq$k\" >> $data"
            incr k
        }
    }
    # cost in the log: Newton iterations, time points, analysis time
    lappend d "rusage time totiter tranpoints" "quit" ".endc" ".end"
    set deck [file join $wd $tag.sp]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    set t0 [clock milliseconds]
    catch {exec ngspice -b $deck > [file join $wd $tag.log] 2>@1}
    set secs [expr {([clock milliseconds] - $t0)/1000.0}]
    if {![file exists $data]} { puts stderr "char: ngspice wrote nothing (see [file join $wd $tag.log])"; exit 1 }
    # ---- collect
    proc bad {msg} { global cell corner wd tag; puts stderr "char: $cell $corner: $msg (see [file join $wd $tag.log])"; exit 1 }
    proc num {v what} { if {![string is double -strict $v]} { bad "$what failed to measure" }; return $v }
    proc en {qp ql} { global vp vl; return [list [expr {-$qp*$vp}] [expr {-$ql*$vl}]] }
    set r [dict create cell $cell corner $corner kind ff vp $vp vl $vl clock $clk data $dp q $q pol $pol stages $N \
               complement $comp clockhv $ckh slews $slews loads $loads cslews $cslews \
               criterion "CLK->Q pushout [expr {round(($PUSH-1)*100)}] %" bisection "$NIT steps, [format %.0f [expr {([lindex $SU 1]-[lindex $SU 0])*1e12/(1<<$NIT)}]] ps" \
               ckq {} cke {} nc {} cap {} leak {}]
    set bis {}
    set ch [open $data]
    while {[gets $ch line] >= 0} {
        switch -- [lindex $line 0] {
            CKQ {
                lassign $line - s c o da ta db tb
                foreach v [list $da $ta $db $tb] tr {0 1 0 1} {
                    if {![string is double -strict $v] || ($tr && $v <= 0)} { bad "$o at CLK slew $s load $c failed to measure" }
                }
                dict set r ckq $o $s $c [list $da $ta $db $tb]
            }
            CKE  { lassign $line - s c a b e f; dict set r cke $s $c [list {*}[en [num $a E] $b] {*}[en [num $e E] $f]] }
            NC   { lassign $line - s a b e f g h i j
                   dict set r nc $s [list {*}[en [num $a nc] $b] {*}[en [num $e nc] $f] {*}[en [num $g nc] $h] {*}[en [num $i nc] $j]] }
            DCAP { foreach {p a b} [lrange $line 1 end] { dict set r cap $p [list [expr {abs([num $a cap])/[amp $p]}] [expr {abs([num $b cap])/[amp $p]}]] } }
            CCAP { lassign $line - p a b; dict set r cap $p [list [expr {abs([num $a cap])/[amp $p]}] [expr {abs([num $b cap])/[amp $p]}]] }
            DPOW { lassign $line - a b e f; dict set r dpow [list {*}[en [num $a E] $b] {*}[en [num $e E] $f]] }
            BIS  { set id [lrange $line 1 end-2]; dict lappend bis $id [lindex $line end] }
            SRCH { dict set r srch [lrange $line 1 end-1] [num [lindex $line end] search] }
            LEAK {
                lassign $line - ck dv qv ip il qq
                set qq [num $qq "Q in leakage state"]
                if {($qq > $vh) != $qv} { bad "stored Q is not $qv in leakage state CLK=$ck $dp=$dv" }
                dict lappend r leak [list $ck $dv $qv [expr {-[num $ip leak]*$vp - [num $il leak]*$vl}]]
            }
        }
    }
    close $ch
    if {$mode eq "check"} {
        source [file join $root flow libread.tcl]
        set s $::acro::check_slew; set c $::acro::check_load
        lassign [dict get $r ckq $q $s $c] da ta db tb
        set bad {}; set msgs {}
        foreach {tab val} [list cell_rise $da rise_transition $ta cell_fall $db fall_transition $tb] {
            set want [expr {[acro::lib_lookup $libfile $cell $q $clk $tab $s $c] * 1e-9}]
            set err [expr {abs($val - $want) / $want}]
            lappend msgs [format "%s %.1fps vs table %.1fps (%.1f%%)" $tab [expr {$val*1e12}] [expr {$want*1e12}] [expr {$err*100}]]
            if {$err > 0.10} { lappend bad $tab }
        }
        set res [expr {[info exists env(ACRO_CHECK_OUT)] ? $env(ACRO_CHECK_OUT) : [file join $bdir res libcheck_$corner.res]}]
        file mkdir [file dirname $res]
        set ok [expr {$bad eq {}}]
        set f [open $res w]; puts $f "[expr {$ok ? "PASS" : "FAIL"}] $clk->$q at slew $s ns, load $c pF: [join $msgs {; }]"; close $f
        puts "libcheck $cell $corner: [expr {$ok ? "PASS" : "FAIL"}] [join $msgs {; }]"
        exit 0
    }
    # every search must have seen a pass and a fail (else the bracket is wrong)
    dict for {id oks} $bis {
        if {"1" ni $oks} { bad "search '$id' never passed in its bracket" }
        if {"0" ni $oks && ![string match mpw* $id]} { bad "search '$id' never failed in its bracket (raise the bracket)" }
    }
    set sx {}
    foreach kind2 {setup hold} {
        foreach dir {rise fall} {
            set vals {}
            foreach ds $cslews { foreach cs $cslews { lappend vals [dict get $r srch "$kind2 $dir $ds $cs"] } }
            dict set r $kind2 $dir $vals
        }
    }
    foreach hl {high low} {
        dict set r mpw $hl [expr {max([dict get $r srch "mpw $hl 1"], [dict get $r srch "mpw $hl 0"])}]
    }
    dict set r cpu_s $secs
    set f [open [file join $wd $corner.data] w]; puts $f $r; close $f
    puts "char $cell $corner: flip-flop, [llength $outs] outputs, [llength [dict get $r leak]] leakage states, ngspice [format %.0f $secs] s"
    exit 0
}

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
lappend d "* characterisation of $cell at $corner" {*}[acro::fetlib $corner] ".include $net" ".temp $temp" ".option noinit"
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
lappend d ".control" "set num_threads=1" "set noaskquit"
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
