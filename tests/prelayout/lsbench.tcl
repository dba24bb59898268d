# shared bench for the level shifters lsbuf_1 / lsclk_1 (sourced by their run.tcl)
# one ngspice process per corner; the tt process also sweeps VDDL by `alter`.
# Checks: X follows A (random 40 bits, 100 Mb/s) with >=95 % / <=5 % levels,
# delays A(50 % VDDL) -> X(50 % VPWR) both edges, static supply current.
proc lsbench {cell cload dmax} {
    global PL VP VL env
    set cdl [file join $PL(root) cells $cell $cell.cdl]
    set T $PL(T)
    set bits [prbs 5 40]
    set n [llength $bits]
    set runs {tt {1.8 1.65} ss {1.6 1.65}}
    set decks {}
    foreach {c vls} $runs {
        set d [deckhead $c "$cell bench"]
        lappend d ".include $cdl" "VP VPWR 0 $VP($c)" "VG VGND 0 0" "VL VDDL 0 [lindex $vls 0]"
        lappend d "Van anorm 0 PWL([datapwl $bits])" "Ba A 0 V=v(vddl)*v(anorm)"
        lappend d "XDUT A X VPWR VGND VDDL acrosync_hv__$cell" "CL X 0 $cload"
        lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        foreach v $vls {
            lappend d "alter VL dc=$v" "tran 5p [expr {($n+1)*$T}]" "wrdata ${c}_$v.txt v(a) v(x) i(vp) i(vl)"
        }
        lappend d "quit" ".endc" ".end"
        wdeck $c.sp $d; lappend decks $c.sp
    }
    if {![info exists env(NOSIM)]} { spice_all $decks }
    foreach {c vls} $runs {
        set vp $VP($c)
        foreach vl $vls {
            set w [wload ${c}_$vl.txt]
            set nerr 0; set hi 9; set lo -9; set dr {}; set df {}
            for {set k 1} {$k < $n} {incr k} {
                set b [lindex $bits $k]
                set ts [expr {$k*$T + $T/2}]
                set v [at $w x [expr {$ts + $T - 0.3e-9}]]
                if {$b} { set hi [expr {min($hi,$v)}]; if {$v < 0.95*$vp} { incr nerr } } else { set lo [expr {max($lo,$v)}]; if {$v > 0.05*$vp} { incr nerr } }
                if {$b != [lindex $bits [expr {$k-1}]]} {
                    set ta [cross $w a [expr {$vl/2}] e [expr {$ts-0.1e-9}]]
                    set tx [cross $w x [expr {$vp/2}] e $ta [expr {$ts+$T/2}]]
                    if {$tx ne ""} { if {$b} { lappend dr [expr {$tx-$ta}] } else { lappend df [expr {$tx-$ta}] } } else { incr nerr }
                }
            }
            check "$c VDDL=$vl: errors / [expr {$n-1}] bits" $nerr [expr {$nerr == 0}]
            check "$c VDDL=$vl: X high min / low max" [format %.3f/%.3f $hi $lo] [expr {$hi >= 0.95*$vp && $lo <= 0.05*$vp}] V
            set ok [expr {$c ne "tt" || $vl != 1.8 || max([lmax $dr],[lmax $df]) <= $dmax}]
            check "$c VDDL=$vl: delay rise/fall (max)" "[ns [lmax $dr]]/[ns [lmax $df]]" $ok ns
            # static current in the last 2 ns before the first edge at A=0, and at A=1
            set i0 [expr {abs([at $w i(vp) [expr {$T/2 - 0.5e-9}]])}]
            set k1 [lsearch $bits 1]
            set i1 [expr {abs([at $w i(vp) [expr {($k1+1)*$T + $T/2 - 0.5e-9}]])}]
            set il1 [expr {abs([at $w i(vl) [expr {($k1+1)*$T + $T/2 - 0.5e-9}]])}]
            info_row "$c VDDL=$vl: static I(VPWR) A=0/A=1, I(VDDL) A=1" [format "%.2g/%.2g/%.2g" $i0 $i1 $il1] A
            set tog 0; for {set k 1} {$k < $n} {incr k} { if {[lindex $bits $k] != [lindex $bits [expr {$k-1}]]} { incr tog } }
            set e [expr {-($vp*[integ $w i(vp) $T [expr {$n*$T}]] + $vl*[integ $w i(vl) $T [expr {$n*$T}]])/$tog}]
            info_row "$c VDDL=$vl: energy per transition (VPWR+VDDL, incl. load)" [format %.1f [expr {$e*1e15}]] fJ
        }
    }
    table "$cell pre-layout"
    exit [expr {$PL(fail) != 0}]
}
