# shared bench for cssa_1 / slls_1 (sourced by their run.tcl): one ngspice
# process per corner (tt, ss), 48 random cycles (seed 7) + 20 calm 1 + 20 calm 0,
# 30 fF on Q (and QN), Q checked 0.3 ns before each next edge, CLK-to-Q, energy.
#   inst : DUT instance line (nodes D DN CLK Q QN VPD VGND VDDL CKH available)
#   extra: extra netlist lines (e.g. the lsclk_1 that makes CKH, on supply VPL)
#   incs : CDL files to include;  qn: 1 if the cell has QN
proc ffbench {cell incs inst extra qn} {
    global PL VP VL env
    set T $PL(T)
    set bits [concat [prbs 7 48] [lrepeat 20 1] [lrepeat 20 0]]
    set n [llength $bits]
    set decks {}
    foreach c {tt ss} {
        set d [deckhead $c "$cell bench"]
        foreach f $incs { lappend d ".include $f" }
        lappend d "VPD VPD 0 $VP($c)" "VPL VPL 0 $VP($c)" "VGND VGND 0 0" "VL VDDL 0 $VL($c)"
        lappend d "Vckn ckn 0 PWL([clkpwl $n])" "Bck CLK 0 V=v(vddl)*v(ckn)"
        lappend d "Vdn dnorm 0 PWL([datapwl $bits])" "Bd D 0 V=v(vddl)*v(dnorm)" "Bdb DN 0 V=v(vddl)*(1-v(dnorm))"
        lappend d $inst {*}$extra "CLQ Q 0 $PL(cl)" "CLQN QN 0 $PL(cl)"
        lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        lappend d "tran 10p [expr {($n+1)*$T}]" "wrdata $c.txt v(clk) v(d) v(q) v(qn) i(vpd) i(vpl) i(vl)" "quit" ".endc" ".end"
        wdeck $c.sp $d; lappend decks $c.sp
    }
    if {![info exists env(NOSIM)]} { spice_all $decks }
    foreach c {tt ss} {
        set vp $VP($c); set vl $VL($c)
        set w [wload $c.txt]
        lassign [capture $w q $bits $vp $vl 0 clk [expr {$qn ? "qn" : ""}]] nerr hi lo trs tfs
        check "$c capture errors / [expr {$n-1}] edges" $nerr [expr {$nerr==0}]
        check "$c Q high min (>=95% VPWR)" [format %.3f $hi] [expr {$hi >= 0.95*$vp}] V
        check "$c Q low max (<=5% VPWR)" [format %.3f $lo] [expr {$lo <= 0.05*$vp}] V
        info_row "$c CLK-to-Q rise (max/min)" "[ns [lmax $trs]]/[ns [lmin $trs]]" ns
        info_row "$c CLK-to-Q fall (max/min)" "[ns [lmax $tfs]]/[ns [lmin $tfs]]" ns
        foreach {lbl k0 k1} {"0% act. D=1" 51 68 "0% act. D=0" 71 88 "random (~50% act.)" 2 48} {
            set t0 [expr {$k0*$T}]; set t1 [expr {$k1*$T}]
            set e  [expr {-$vp*[integ $w i(vpd) $t0 $t1]/($k1-$k0)}]
            set el [expr {-$vp*[integ $w i(vpl) $t0 $t1]/($k1-$k0)}]
            set ev [expr {-$vl*[integ $w i(vl) $t0 $t1]/($k1-$k0)}]
            info_row "$c energy/cycle $lbl: cell/VPL/VDDL" [format "%.0f/%.0f/%.0f" [expr {$e*1e15}] [expr {$el*1e15}] [expr {$ev*1e15}]] fJ
        }
    }
    table "$cell pre-layout"
    exit [expr {$PL(fail) != 0}]
}
