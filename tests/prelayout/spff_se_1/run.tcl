# spff_se_1 pre-layout bench:  tclsh tests/prelayout/spff_se_1/run.tcl
# Decks written here and run as parallel ngspice processes (one per deck):
#   tt.sp / ss.sp       48 random cycles (seed 7), 52 calm D=1, 52 calm D=0;
#                       30 fF on Q; CLK through a 0 V meter (pin charge).
#   su_tt.sp / su_ss.sp 17 copies of the cell, D arriving 0.5 ns before ...
#                       0.3 ns after the edge (rise at 2T, fall at 4T): min D-to-Q.
#   vddl.sp             tt, VDDL = 3.3 3.0 2.6 2.3 2.0 1.65 V by `alter`, 16 cycles each.
# Set NOSIM=1 to re-measure existing waveforms only.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
cd $here
set cell spff_se_1
set cdl [file join $PL(root) cells $cell $cell.cdl]
set T $PL(T)
set rnd [prbs 7 48]
set bits [concat $rnd [lrepeat 52 1] [lrepeat 52 0]]
set ncyc [llength $bits]
set tstop [expr {($ncyc+1)*$T}]
set offs {}; for {set s 500} {$s >= -300} {incr s -50} { lappend offs [expr {$s*1e-12}] }
set VPTH 0.8   ;# |Vtp| used for "precharge PMOS on": gate below VPWR-0.8 V
set vecs "v(clk) v(d) v(q) v(xdut.x) v(xdut.prb) v(xdut.qi) i(vpd) i(vckm)"

proc maindeck {corner vp vl} {
    global cdl bits ncyc tstop T PL vecs
    set d [deckhead $corner "spff_se_1 bench"]
    lappend d ".include $cdl" "VPD VPD 0 $vp" "VGND VGND 0 0" "VL vl 0 $vl"
    lappend d "Vckn ckn 0 PWL([clkpwl $ncyc])" "Bck ck0 0 V=v(vl)*v(ckn)" "VCKM ck0 CLK 0"
    lappend d "Vdn dnorm 0 PWL([datapwl $bits])" "Bd D 0 V=v(vl)*v(dnorm)"
    lappend d "XDUT D CLK Q VPD VGND acrosync_hv__spff_se_1" "CLQ Q 0 $PL(cl)"
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend d "tran 10p $tstop" "wrdata $corner.main.txt $vecs" "quit" ".endc" ".end"
    return $d
}
proc sudeck {corner vp vl} {
    global cdl offs T PL
    set d [deckhead $corner "spff_se_1 D-to-Q sweep"]
    lappend d ".include $cdl" "VPWR VPWR 0 $vp" "VGND VGND 0 0" "VL vl 0 $vl"
    lappend d "Vckn ckn 0 PWL([clkpwl 5])" "Bck clk 0 V=v(vl)*v(ckn)"
    set j 0; set vs {}; set tr $PL(tr)
    foreach s $offs {
        set a [expr {2*$T-$s}]; set b [expr {4*$T-$s}]
        lappend d "Vdn$j dn$j 0 PWL(0 0 [expr {$a-$tr/2}] 0 [expr {$a+$tr/2}] 1 [expr {$b-$tr/2}] 1 [expr {$b+$tr/2}] 0)"
        lappend d "Bd$j d$j 0 V=v(vl)*v(dn$j)"
        lappend d "XC$j d$j clk q$j VPWR VGND acrosync_hv__spff_se_1" "CL$j q$j 0 $PL(cl)"
        lappend vs v(d$j) v(q$j); incr j
    }
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    lappend d "tran 10p [expr {5.5*$T}]" "wrdata su_$corner.txt v(clk) $vs" "quit" ".endc" ".end"
    return $d
}
set vbits [prbs 11 16]
proc vddldeck {} {
    global cdl PL T vbits
    set n [llength $vbits]
    set d [deckhead tt "spff_se_1 VDDL sweep"]
    lappend d ".include $cdl" "VPD VPD 0 3.3" "VGND VGND 0 0" "VL vl 0 3.3"
    lappend d "Vckn ckn 0 PWL([clkpwl $n])" "Bck CLK 0 V=v(vl)*v(ckn)"
    lappend d "Vdn dnorm 0 PWL([datapwl $vbits])" "Bd D 0 V=v(vl)*v(dnorm)"
    lappend d "XDUT D CLK Q VPD VGND acrosync_hv__spff_se_1" "CLQ Q 0 $PL(cl)"
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
    foreach v {3.3 3.0 2.6 2.3 2.0 1.65} {
        lappend d "alter VL dc=$v" "tran 10p [expr {($n+1)*$T}]" "wrdata vddl_$v.txt v(clk) v(d) v(q) v(xdut.x) v(xdut.prb)"
    }
    lappend d "quit" ".endc" ".end"
    return $d
}
foreach c {tt ss} { wdeck $c.sp [maindeck $c $VP($c) $VL($c)]; wdeck su_$c.sp [sudeck $c $VP($c) $VL($c)] }
wdeck vddl.sp [vddldeck]
if {![info exists env(NOSIM)]} { spice_all {tt.sp ss.sp su_tt.sp su_ss.sp vddl.sp} }

# PR margin: for each cycle where Q rises, time the precharge gate PRB first
# falls below VPWR-|Vtp| minus the time Q reaches 90 % VPWR.
proc prmargin {w vp vl bits {t0 0}} {
    global T VPTH
    set m {}
    for {set k 2} {$k < [llength $bits]} {incr k} {
        if {[lindex $bits [expr {$k-1}]] != 1} continue
        set te [expr {$k*$T}]
        set tx [cross $w xdut.x [expr {$vp/2}] f $te [expr {$te+$T/2}]]
        if {$tx eq ""} continue
        set tp [cross $w xdut.prb [expr {$vp-$VPTH}] f $te [expr {$te+$T/2}]]
        set tq [cross $w q [expr {0.9*$vp}] r $te [expr {$te+$T/2}]]
        if {$tq eq ""} { set tq [expr {$te - 0.0}]; if {[at $w q $te] < 0.9*$vp} { lappend m -1; continue } }
        if {$tp ne ""} { lappend m [expr {$tp-$tq}] }
    }
    return $m
}
foreach c {tt ss} {
    set vp $VP($c); set vl $VL($c)
    set w [wload $c.main.txt]
    lassign [capture $w q $bits $vp $vl] nerr hi lo trs tfs
    check "$c capture errors / [expr {[llength $bits]-1}] edges" $nerr [expr {$nerr==0}]
    check "$c Q high min (>=95% VPWR)" [format %.3f $hi] [expr {$hi >= 0.95*$vp}] V
    check "$c Q low max (<=5% VPWR)" [format %.3f $lo] [expr {$lo <= 0.05*$vp}] V
    info_row "$c CLK-to-Q rise (max/min)" "[ns [lmax $trs]]/[ns [lmin $trs]]" ns
    info_row "$c CLK-to-Q fall (max/min)" "[ns [lmax $tfs]]/[ns [lmin $tfs]]" ns
    set m [prmargin $w $vp $vl [lrange $bits 0 48]]
    check "$c PR-after-Q90 margin min ([llength $m] rises)" [ns [lmin $m]] [expr {[lmin $m] > 0}] ns
    # calm segments: cycles 50..99 (D=1) and 102..151 (D=0); skip 2 cycles
    foreach {lbl k0 k1} {"D=1" 51 100 "D=0" 103 152} {
        set t0 [expr {$k0*$T}]; set t1 [expr {$k1*$T}]
        set xm [vmin $w xdut.x $t0 $t1]; set pm [vmin $w xdut.prb $t0 $t1]
        set qlo [vmin $w q $t0 $t1]; set qhi [vmax $w q $t0 $t1]
        check "$c calm $lbl: Q glitch (Q min/max)" [format %.2f/%.2f $qlo $qhi] [expr {$lbl eq "D=1" ? $qlo >= 0.95*$vp : $qhi <= 0.05*$vp}] V
        check "$c calm $lbl: X min (>50% VPWR)" [format %.3f $xm] [expr {$xm > $vp/2}] V
        check "$c calm $lbl: PRB min (>VPWR-0.8)" [format %.3f $pm] [expr {$pm > $vp-$VPTH}] V
        set e [expr {-$vp*[integ $w i(vpd) $t0 $t1]/($k1-$k0)}]
        info_row "$c energy/cycle, 0% activity $lbl" [format %.1f [expr {$e*1e15}]] fJ
    }
    # 50 % activity: the random part (toggle rate printed); minus nothing (load included)
    set tog 0; for {set k 1} {$k < 48} {incr k} { if {[lindex $bits $k] != [lindex $bits [expr {$k-1}]]} { incr tog } }
    set e [expr {-$vp*[integ $w i(vpd) [expr {2*$T}] [expr {48*$T}]]/46.0}]
    set nr [expr {$tog/2.0}]
    info_row "$c energy/cycle, random D ([format %.0f [expr {100.0*$tog/47}]]% act.) incl. load" [format %.1f [expr {$e*1e15}]] fJ
    info_row "$c   same, load CV^2 removed" [format %.1f [expr {($e - $nr/47.0*$PL(cl)*$vp*$vp)*1e15}]] fJ
    # CLK pin charge on calm edges (D=1 and D=0) -> effective capacitance
    set cmax 0
    foreach k {80 130} {
        set te [expr {$k*$T}]
        set qc [integ $w i(vckm) [expr {$te-0.1e-9}] [expr {$te+1.0e-9}]]
        set cmax [expr {max($cmax, abs($qc)/$vl)}]
    }
    check "$c CLK pin capacitance (<=1.5 fF target)" [format %.2f [expr {$cmax*1e15}]] [expr {$cmax <= 1.5e-15}] fF
    # min D-to-Q
    set s [wload su_$c.txt]
    set dqr {}; set dqf {}
    for {set j 0} {$j < [llength $offs]} {incr j} {
        set td [cross $s d$j [expr {$vl/2}] r [expr {1.5*$T}]]
        set tq [cross $s q$j [expr {$vp/2}] r $td [expr {3*$T-1e-12}]]
        if {$tq ne ""} { lappend dqr [expr {$tq-$td}] }
        set td [cross $s d$j [expr {$vl/2}] f [expr {3.5*$T}]]
        set tq [cross $s q$j [expr {$vp/2}] f $td [expr {5*$T-1e-12}]]
        if {$tq ne ""} { lappend dqf [expr {$tq-$td}] }
    }
    set mr [lmin $dqr]; set mf [lmin $dqf]
    check "$c min D-to-Q rise/fall (tt target <=0.8)" "[ns $mr]/[ns $mf]" [expr {$c ne "tt" || max($mr,$mf) <= 0.8e-9}] ns
}
foreach v {3.3 3.0 2.6 2.3 2.0 1.65} {
    set w [wload vddl_$v.txt]
    lassign [capture $w q $vbits 3.3 $v] nerr hi lo trs tfs
    set m [prmargin $w 3.3 $v $vbits]
    check "tt VDDL=$v: errors, margin min, clk-q r/f" "$nerr [ns [lmin $m]] [ns [lmax $trs]]/[ns [lmax $tfs]]" [expr {$nerr==0 && [lmin $m] > 0}] ns
}
table "spff_se_1 pre-layout"
exit [expr {$PL(fail) != 0}]
