# shared pre-layout bench for the synchronisers sync2_1 / sync3_1 (sourced by
# their run.tcl with the stage count N).  Decks are run two ngspice processes
# at a time (tt and ss side by side):
#   tt.sp / ss.sp     48 random cycles (seed 7) + 16 calm D=1 + 16 calm D=0,
#                     30 fF on Q, CLK through a 0 V meter.  An spff_se_1 on
#                     its own supply VPS sees the same D and CLK: the energy
#                     difference at 0 % activity is the clock energy of the
#                     static stages (CKD/N3 driving their gates).
#                     Q sampled 0.3 ns before each edge must equal D delayed
#                     by N edges, >= 95 % VPWR / <= 5 %.  Hold margin of every
#                     static stage: its input A (QB, SB2) crossing VPWR/2 after
#                     the edge minus N3 (TG1 NMOS gate) falling through VPWR/2.
#                     Stage 1 as in the spff_se_1 bench: precharge gate PRB
#                     below VPWR-0.8 V only after QI reached 90 %; calm
#                     segments keep X > VPWR/2 and PRB > VPWR-0.8 V.
#   su_tt.sp / su_ss.sp  17 copies, D arriving 0.5 ns before ... 0.3 ns after
#                     the edge (rise at 2T, fall at 4T): every sample of Q must
#                     still be a clean level, and Q must follow D once.
#   tau_<c>_<i>.sp    tau of the stage-2 master loop (M2 <-> MB2): stage 2's
#                     input QB held at a DC level V while CLK is low, then
#                     CLK rises and the master closes on it; the balance
#                     level Vc is bracketed by 17-point grids (6 rounds,
#                     each keeping the two intervals around the copy that
#                     resolved last), then the resolution time (last |M2-MB2| <=
#                     VPWR/2 after the edge) at V = Vc +- 1e-2..1e-4 V is
#                     fitted against -ln|V-Vc|: the slope is tau.
# Set NOSIM=1 to re-measure existing waveforms only, NOMAIN=1 to re-run only
# the tau decks.
proc syncbench {cell N} {
    global PL VP VL env
    set cdl  [file join $PL(root) cells $cell $cell.cdl]
    set ref  [file join $PL(root) cells spff_se_1 spff_se_1.cdl]
    set T $PL(T)
    set bits [concat [prbs 7 48] [lrepeat 16 1] [lrepeat 16 0]]
    set n [llength $bits]
    set sim [expr {![info exists env(NOSIM)]}]
    set ins {qb}; for {set k 2} {$k < $N} {incr k} { lappend ins sb$k }
    # ---- main and D-sweep decks
    set offs {}; for {set s 500} {$s >= -300} {incr s -50} { lappend offs [expr {$s*1e-12}] }
    foreach c {tt ss} {
        set vp $VP($c); set vl $VL($c)
        set d [deckhead $c "$cell bench"]
        lappend d ".include $cdl" ".include $ref" "VPD VPD 0 $vp" "VPS VPS 0 $vp" "VGND VGND 0 0" "VL vl 0 $vl"
        lappend d "Vckn ckn 0 PWL([clkpwl $n])" "Bck ck0 0 V=v(vl)*v(ckn)" "VCKM ck0 CLK 0" "VCKR ck0 CLKR 0"
        lappend d "Vdn dnorm 0 PWL([datapwl $bits])" "Bd D 0 V=v(vl)*v(dnorm)"
        lappend d "XDUT D CLK Q VPD VGND acrosync_hv__$cell" "CLQ Q 0 $PL(cl)"
        lappend d "XREF D CLKR QR VPS VGND acrosync_hv__spff_se_1" "CLQR QR 0 $PL(cl)"
        set vs "v(clk) v(d) v(q) v(qr) v(xdut.n3) v(xdut.x) v(xdut.prb) v(xdut.qi) [join [lmap a $ins {format v(xdut.%s) $a}]] i(vpd) i(vps) i(vckm)"
        lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        lappend d "tran 10p [expr {($n+1)*$T}]" "wrdata $c.txt $vs" "quit" ".endc" ".end"
        wdeck $c.sp $d
        set ncy [expr {4 + $N + 1}]
        set d [deckhead $c "$cell D-to-edge sweep"]
        lappend d ".include $cdl" "VPWR VPWR 0 $vp" "VGND VGND 0 0" "VL vl 0 $vl"
        lappend d "Vckn ckn 0 PWL([clkpwl $ncy])" "Bck clk 0 V=v(vl)*v(ckn)"
        set j 0; set vv {}; set tr $PL(tr)
        foreach s $offs {
            set a [expr {2*$T-$s}]; set b [expr {4*$T-$s}]
            lappend d "Vdn$j dn$j 0 PWL(0 0 [expr {$a-$tr/2}] 0 [expr {$a+$tr/2}] 1 [expr {$b-$tr/2}] 1 [expr {$b+$tr/2}] 0)"
            lappend d "Bd$j d$j 0 V=v(vl)*v(dn$j)"
            lappend d "XC$j d$j clk q$j VPWR VGND acrosync_hv__$cell" "CL$j q$j 0 $PL(cl)"
            lappend vv v(q$j); incr j
        }
        lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        lappend d "tran 10p [expr {($ncy+0.5)*$T}]" "wrdata su_$c.txt v(clk) $vv" "quit" ".endc" ".end"
        wdeck su_$c.sp $d
    }
    if {$sim && ![info exists env(NOMAIN)]} { spice_all {tt.sp ss.sp}; spice_all {su_tt.sp su_ss.sp} }
    # ---- tau: bracket the balance point, then fit
    set np 16; set nr 6
    foreach c {tt ss} { set blo($c) 0.0; set bhi($c) $VP($c) }
    for {set it 0} {$it <= $nr} {incr it} {
        set decks {}
        foreach c {tt ss} {
            if {$it < $nr} {
                set tv($c) {}
                for {set i 0} {$i <= $np} {incr i} { lappend tv($c) [expr {$blo($c) + ($bhi($c)-$blo($c))*$i/$np}] }
            } else {
                set vc($c) [expr {($blo($c)+$bhi($c))/2}]
                set tv($c) {}; set dv($c) {}
                foreach e {-2 -3 -4} { foreach sg {1 -1} { lappend dv($c) [expr {$sg*pow(10,$e)}]; lappend tv($c) [expr {$vc($c) + $sg*pow(10,$e)}] } }
            }
            set f tau_${c}_$it
            if {$sim} { taudeck $f $cdl $cell $c $VP($c) $VL($c) $tv($c) }
            lappend decks $f.sp
        }
        if {$sim} { spice_all $decks }
        foreach c {tt ss} {
            if {[catch {tauread tau_${c}_$it [llength $tv($c)] $VP($c)} r]} { puts "tau $c round $it: $r"; set r {} }
            if {$it == $nr} { set res($c) $r; continue }
            if {$r eq {}} { set blo($c) 0; set bhi($c) 0; continue }
            # next bracket: the two intervals around the copy that took the
            # longest to resolve (closest to the balance point)
            set im 0; set tm -1
            for {set i 0} {$i <= $np} {incr i} {
                set t [lindex $r $i 1]
                if {$t ne "" && $t > $tm} { set tm $t; set im $i }
            }
            set nlo [lindex $tv($c) [expr {max(0,$im-1)}]]; set bhi($c) [lindex $tv($c) [expr {min($np,$im+1)}]]; set blo($c) $nlo
        }
    }
    foreach c {tt ss} {
        # least-squares slope of t against -ln|dV|
        set xs {}; set ys {}
        foreach d $dv($c) x $res($c) {
            if {[lindex $x 1] eq ""} continue
            lappend xs [expr {-log(abs($d))}]; lappend ys [lindex $x 1]
        }
        set tau($c) ""
        if {[llength $xs] >= 4} {
            set m [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
            foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
            set tau($c) [expr {($m*$sxy - $sx*$sy)/($m*$sxx - $sx*$sx)}]
        }
    }
    # ---- measurements
    foreach c {tt ss} {
        set vp $VP($c); set vl $VL($c)
        set w [wload $c.txt]
        set nerr 0; set hi 1e9; set lo -1e9; set trs {}; set tfs {}
        for {set j $N} {$j < $n} {incr j} {
            set want [lindex $bits [expr {$j-$N}]]
            set v [at $w q [expr {($j+1)*$T - 0.3e-9}]]
            if {$want} { set hi [expr {min($hi,$v)}]; if {$v < 0.95*$vp} { incr nerr } } else {
                set lo [expr {max($lo,$v)}]; if {$v > 0.05*$vp} { incr nerr } }
            if {$j > $N && $want != [lindex $bits [expr {$j-$N-1}]]} {
                set te [expr {$j*$T}]
                set tc [cross $w clk [expr {$vl/2}] r [expr {$te-0.2e-9}]]
                set tq [cross $w q [expr {$vp/2}] [expr {$want ? "r" : "f"}] $tc [expr {$te+$T/2}]]
                if {$tq ne ""} { if {$want} { lappend trs [expr {$tq-$tc}] } else { lappend tfs [expr {$tq-$tc}] } }
            }
        }
        check "$c Q = D delayed $N edges: errors / [expr {$n-$N}]" $nerr [expr {$nerr==0}]
        check "$c Q high min (>=95% VPWR)" [format %.3f $hi] [expr {$hi >= 0.95*$vp}] V
        check "$c Q low max (<=5% VPWR)" [format %.3f $lo] [expr {$lo <= 0.05*$vp}] V
        info_row "$c CLK-to-Q rise (max/min)" "[ns [lmax $trs]]/[ns [lmin $trs]]" ns
        info_row "$c CLK-to-Q fall (max/min)" "[ns [lmax $tfs]]/[ns [lmin $tfs]]" ns
        # stage 1 (the SPFF devices, now with CKD/N3 also clocking the static
        # stages): precharge after the latch has its 1, and calm dynamic nodes
        set m {}
        for {set k 2} {$k < 48} {incr k} {
            if {[lindex $bits [expr {$k-1}]] != 1} continue
            set te [expr {$k*$T}]
            if {[cross $w xdut.x [expr {$vp/2}] f $te [expr {$te+$T/2}]] eq ""} continue
            set tp [cross $w xdut.prb [expr {$vp-0.8}] f $te [expr {$te+$T/2}]]
            set tq [cross $w xdut.qi [expr {0.9*$vp}] r $te [expr {$te+$T/2}]]
            if {$tp ne "" && $tq ne ""} { lappend m [expr {$tp-$tq}] }
        }
        check "$c stage 1: PRB-on after QI 90%, min ([llength $m] rises)" [ns [lmin $m]] [expr {[llength $m] > 0 && [lmin $m] > 0}] ns
        foreach {lbl k0 k1} {"D=1" 51 63 "D=0" 67 79} {
            set t0 [expr {$k0*$T}]; set t1 [expr {$k1*$T}]
            set xm [vmin $w xdut.x $t0 $t1]; set pm [vmin $w xdut.prb $t0 $t1]
            check "$c stage 1 calm $lbl: X min / PRB min" [format %.2f/%.2f $xm $pm] [expr {$xm > $vp/2 && $pm > $vp-0.8}] V
        }
        # hold margin of every static stage input
        set k 2
        foreach a $ins {
            set hm {}
            for {set e 2} {$e < $n} {incr e} {
                set te [expr {$e*$T}]
                set tn [cross $w xdut.n3 [expr {$vp/2}] f [expr {$te-0.2e-9}] [expr {$te+$T/2}]]
                set ta [cross $w xdut.$a [expr {$vp/2}] e [expr {$te-0.2e-9}] [expr {$te+$T/2}]]
                if {$tn ne "" && $ta ne ""} { lappend hm [expr {$ta-$tn}] }
            }
            check "$c stage $k hold: [string toupper $a] change - N3 fall, min ([llength $hm])" [ns [lmin $hm]] [expr {[llength $hm] > 0 && [lmin $hm] > 0}] ns
            incr k
        }
        foreach {lbl k0 k1} {"0% act. D=1" 51 63 "0% act. D=0" 67 79} {
            set t0 [expr {$k0*$T}]; set t1 [expr {$k1*$T}]
            set e  [expr {-$vp*[integ $w i(vpd) $t0 $t1]/($k1-$k0)}]
            set er [expr {-$vp*[integ $w i(vps) $t0 $t1]/($k1-$k0)}]
            info_row "$c E/cycle $lbl: $cell / spff_se_1 / diff" [format "%.1f/%.1f/%.1f" [expr {$e*1e15}] [expr {$er*1e15}] [expr {($e-$er)*1e15}]] fJ
        }
        set tog 0; for {set k 1} {$k < 48} {incr k} { if {[lindex $bits $k] != [lindex $bits [expr {$k-1}]]} { incr tog } }
        set t0 [expr {(2+$N)*$T}]; set t1 [expr {48*$T}]; set nc [expr {48-2-$N}]
        set e [expr {-$vp*[integ $w i(vpd) $t0 $t1]/$nc}]
        set er [expr {-$vp*[integ $w i(vps) $t0 $t1]/$nc}]
        info_row "$c E/cycle random ([format %.0f [expr {100.0*$tog/47}]]% act.) incl. load: sync/spff" [format "%.1f/%.1f" [expr {$e*1e15}] [expr {$er*1e15}]] fJ
        set cmax 0
        foreach k {58 74} {
            set te [expr {$k*$T}]
            set qc [integ $w i(vckm) [expr {$te-0.1e-9}] [expr {$te+1.0e-9}]]
            set cmax [expr {max($cmax, abs($qc)/$vl)}]
        }
        info_row "$c CLK pin capacitance" [format %.2f [expr {$cmax*1e15}]] fF
        # D near the edge
        set s [wload su_$c.txt]
        set bad 0; set follow 0
        for {set j 0} {$j < [llength $offs]} {incr j} {
            set got {}
            for {set e 1} {$e <= 4+$N} {incr e} {
                set v [at $s q$j [expr {($e+1)*$T - 0.3e-9}]]
                if {$v > 0.05*$vp && $v < 0.95*$vp} { incr bad }
                lappend got [expr {$v > $vp/2}]
            }
            if {[string first 1 [join $got ""]] >= 0 && [lindex $got end] == 0} { incr follow }
        }
        check "$c D at edge -0.5..+0.3 ns: unclean Q samples" $bad [expr {$bad == 0}]
        check "$c   copies whose Q follows D (rise, fall)" "$follow/[llength $offs]" [expr {$follow == [llength $offs]}]
        if {$c eq "tt"} {
            check "tt tau stage-2 master loop (target <=60)" [psf $tau(tt)] [expr {$tau(tt) ne "" && $tau(tt) <= 60e-12}] ps
        } else {
            info_row "ss tau stage-2 master loop" [psf $tau(ss)] ps
        }
    }
    table "$cell pre-layout"
    exit [expr {$PL(fail) != 0}]
}
# tau deck: copies of the cell; stage 2's input A = QB is held by an ideal
# DC source at v[j] (overriding the SPFF inverter) while CLK is low (master
# transparent: M2 = v, MB2 on the inverter curve), then CLK rises at
# TAU_EDGE and the master closes on that marginal state and resolves.  CLK
# starts low, where the operating point is unique; every copy sees the same
# waveforms but for v, so the outcome is a continuous function of v.
set TAU_EDGE 1e-9
proc taudeck {file cdl cell corner vp vl vs} {
    global PL TAU_EDGE
    set tr $PL(tr)
    set d [deckhead $corner "$cell tau"]
    lappend d ".include $cdl" "VPD VPWR 0 $vp" "VGND VGND 0 0" "VD D 0 0"
    lappend d "VCK CLK 0 PWL(0 0 [expr {$TAU_EDGE-$tr/2}] 0 [expr {$TAU_EDGE+$tr/2}] $vl)"
    lappend d ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear"
    set j 0; set vec {}
    foreach v $vs {
        lappend d "X$j D CLK q$j VPWR VGND acrosync_hv__$cell" "C$j q$j 0 $PL(cl)"
        lappend d [format "VA$j x$j.qb 0 %.12f" $v]
        lappend vec v(x$j.m2) v(x$j.mb2); incr j
    }
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=12"
    lappend d "tran 1p [expr {$TAU_EDGE+2e-9}] 0 1p" "wrdata $file.txt $vec" "quit" ".endc" ".end"
    wdeck $file.sp $d
}
# per copy: {side t}: side = final M2 > MB2, t = last time after the CLK edge
# at which |M2-MB2| <= VPWR/2, from the edge
proc tauread {file n vp} {
    # line by line: a row with a wrong field count (ngspice sometimes prints
    # a lone first time value) is skipped instead of shifting every column
    set f [open $file.txt]; set names [string tolower [gets $f]]
    set w [dict create]; foreach nm $names { regexp {^v\((.*)\)$} $nm -> nm; dict set w $nm {} }
    set keys [dict keys $w]
    while {[gets $f line] >= 0} {
        if {[llength $line] != [llength $keys]} continue
        foreach k $keys v $line { dict lappend w $k $v }
    }
    close $f
    set r {}
    set ts [dict get $w time]
    for {set j 0} {$j < $n} {incr j} {
        set m [dict get $w x$j.m2]; set mb [dict get $w x$j.mb2]
        set side [expr {[lindex $m end] > [lindex $mb end]}]
        set tr ""
        foreach t $ts a $m b $mb { if {$t >= $::TAU_EDGE && abs($a-$b) <= $vp/2} { set tr [expr {$t - $::TAU_EDGE}] } }
        lappend r [list $side $tr]
    }
    return $r
}
proc psf {t} { if {$t eq ""} { return NaN }; return [format %.1f [expr {$t*1e12}]] }
