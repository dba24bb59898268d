# Metastability report from the bench's runs (tclsh).
#   tclsh bench/meta/report.tcl DIR OUT.txt ASSERT.res
# DIR holds <unit>_<corner>.dat from bench/meta/meta.tcl for every unit at tt
# and ss.  Writes the report table (OUT.txt, committed as reports/meta.txt)
# and the acceptance assertion (ASSERT.res: PASS|FAIL ...).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tech corners.tcl]
lassign $argv dir out ares

set CORNERS {tt ss}
set YEAR 3.15576e7
# fits: unit, observable key, label, largest offset of the exponential region,
# edge the observable is timed from (q: where Q changes; or a stage number)
# and the data direction (r: rising D; static: f = QB forced falling, as for a
# rising D; r = QB rising, as for a falling D)
set FITS {
    spff_se_1 tres  "Q 70/30 % after E1"          3e-11 q r
    spff_se_1 n:qb  "QB 50 % after E1"            3e-11 1 r
    static    tres  "Q 70/30 % after E1, QB falling" 1e-11 q f
    static    tres  "Q 70/30 % after E1, QB rising"  1e-11 q r
    sync2_1   tres  "Q 70/30 % after E2, D rising"  1e-13 q r
    sync2_1   tres  "Q 70/30 % after E2, D falling" 1e-13 q f
    sync3_1   n:sb2 "SB2 50 % after E2, D rising"   1e-13 2 r
    sync3_1   n:sb2 "SB2 50 % after E2, D falling"  1e-13 2 f
    sync3_1   tres  "Q 70/30 % after E3, D rising"  1e-13 q r
    dfxtp_1   tres  "Q 70/30 % after E1 (kit, 1.8 V)" 1e-11 q r
}
set DQUNITS {spff_se_1 spff_diff_1 slls_1 cssa_1 sync2_1 sync3_1 dfxtp_1}
set ASSERT {sync2_1 sync3_1}
set FCLK {50e6 100e6 200e6}
set FDATA {0.1 0.5}

proc load {u c} {
    global dir
    set f [file join $dir ${u}_$c.dat]
    if {![file exists $f]} { return [dict create error "no $f (the bench did not finish)"] }
    set ch [open $f]; set r [read $ch]; close $ch
    return $r
}
set D [dict create]
foreach c $CORNERS {
    foreach u [lsort -unique [concat $DQUNITS static]] { dict set D $u $c [load $u $c] }
}
proc sstar {r dir} { expr {([dict get $r lo $dir] + [dict get $r hi $dir])/2.0} }
proc width {r dir} { expr {[dict get $r hi $dir] - [dict get $r lo $dir]} }
set RMIN 0.95   ;# below it a resolution fit is not one exponential (no T0, no MTBF)
# least squares t = a - tau ln(dt): {tau a T0 R2 n dtmin dtmax}, or {} (fewer than 4 points)
proc fit {r key dtmax edge dir} {
    set ss [sstar $r $dir]; set w [width $r $dir]
    set Nq [expr {[dict get $r kind] eq "static" ? 1 : [dict get $r N]}]
    set k [expr {$edge eq "q" ? $Nq : $edge}]
    set tmax [expr {0.85 * ($Nq + 1 - $k) * [dict get $r T]}]
    set xs {}; set ys {}
    foreach x [dict get $r rec] {
        lassign $x d s m
        if {$d ne $dir || ![dict get $m ok] || ![dict exists $m $key]} continue
        set t [dict get $m $key]
        set dt [expr {$s - $ss}]
        if {$t eq "" || $t > $tmax || $dt < 10*$w || $dt > $dtmax} continue
        lappend xs [expr {log($dt)}]; lappend ys $t
    }
    set n [llength $xs]
    if {$n < 4} { return {} }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    set a [expr {($sy - $b*$sx)/$n}]
    set my [expr {$sy/$n}]; set sst 0.0; set ssr 0.0
    foreach x $xs y $ys { set sst [expr {$sst + ($y-$my)**2}]; set ssr [expr {$ssr + ($y-$a-$b*$x)**2}] }
    set tau [expr {-$b}]
    set r2 [expr {$sst > 0 ? 1.0 - $ssr/$sst : 0.0}]
    # a flat curve (tau < 1 ps: the observable does not see the metastability)
    if {$tau < 1e-12 || [catch {expr {2.0*exp($a/$tau)}} T0]} { set T0 NaN; set tau flat }
    return [list $tau $a $T0 $r2 $n [expr {exp([tcl::mathfunc::min {*}$xs])}] [expr {exp([tcl::mathfunc::max {*}$xs])}]]
}
# stage 1's delivery: {rho tmax n} from the passing runs of direction dir
# whose QB (n:qb, from E1) crosses within 1 ns before the latest crossing
proc rho {r dir} {
    set ps {}
    foreach x [dict get $r rec] {
        lassign $x d s m
        if {$d ne $dir || ![dict get $m ok] || ![dict exists $m n:qb] || [dict get $m n:qb] eq ""} continue
        lappend ps [list [dict get $m n:qb] $s]
    }
    if {$ps eq {}} { return [list "" "" 0] }
    set tm [tcl::mathfunc::max {*}[lmap x $ps {lindex $x 0}]]
    set ps [lmap x $ps {expr {[lindex $x 0] >= $tm - 1e-9 ? $x : [continue]}}]
    set n [llength $ps]
    if {$n < 3} { return [list "" $tm $n] }
    set st 0.0; set ss 0.0
    foreach x $ps { lassign $x t s; set st [expr {$st+$t}]; set ss [expr {$ss+$s}] }
    set mt [expr {$st/$n}]; set ms [expr {$ss/$n}]
    set c 0.0; set v 0.0
    foreach x $ps { lassign $x t s; set c [expr {$c + ($t-$mt)*($s-$ms)}]; set v [expr {$v + ($t-$mt)**2}] }
    if {$v <= 0} { return [list "" $tm $n] }
    return [list [expr {abs($c/$v)}] $tm $n]
}
# how long after its CLK edge stage 2 still samples a QB moving in the
# direction stage 1 gives for data direction d: -s* of the static stage
proc aperture {c d} {
    global D
    set r [dict get $D static $c]
    if {[dict exists $r error]} { return "" }
    return [expr {-[sstar $r [expr {$d eq "r" ? "f" : "r"}]]}]
}
proc ps {t} { if {$t eq "" || $t eq "NaN"} { return "-" }; format %.0f [expr {$t*1e12}] }
proc ps1 {t} { if {$t eq "" || $t eq "NaN" || $t eq "flat"} { return "-" }; format %.1f [expr {$t*1e12}] }
proc sci {x} { if {$x eq "" || $x eq "NaN"} { return "-" }; format %.2e $x }

set L {}
lappend L "# Metastability and minimum D-to-Q of the level-converting flip-flops and synchronisers"
lappend L "# Written by bench/meta/report.tcl from bench/meta/meta.tcl (make stage-meta; make meta-bless commits it). Do not edit."
lappend L "# Netlists: Magic-extracted build/<cell>/chk/tt_<cell>_flat.pex.spice; sky130_fd_sc_hd__dfxtp_1 from the kit's"
lappend L "#   hd spice netlist under PDK_ROOT, at 1.8 V (VPWR = VPB = D and CLK swing) at both corners."
lappend L "# Models: the kit's sky130.lib.spice section (FET part), 25 C. One ngspice session per cell and corner."
lappend L "# CLK and D 0..VDDL with 50 ps edges (cssa_1: CKH = CLK x VPWR/VDDL, ideal; DN = VDDL - D); 30 fF on Q (and QN)."
lappend L "# ngspice time step <= 50 ps and reltol 1e-4 (50 ps checked against 20 ps: D-to-Q within 1 ps)."
lappend L "# Each run: CLK edge E0 samples the old level, the test edge E1, then every period T (synchronisers: 200 MHz,"
lappend L "#   CLK high 1.8 ns); the data edge at E1 - s (setup offset s; D before the edge > 0).  Outcome: Q past VPWR/2"
lappend L "#   in the new direction just before the next edge after the one where Q changes (a flip-flop: E2; syncN: E(N+1))."
lappend L "# Metastable point s*: bisection of s from a ~4 ns bracket to 6e-17 s (synchronisers and the static stage: both"
lappend L "#   data directions; spff_se_1, dfxtp_1: rising D; the other directions to ~30 ps).  Fits t = a - tau ln(s - s*)"
lappend L "#   on the passing side over the exponential region: s - s* from 10 x the final bracket up to 3e-11 s (spff_se_1),"
lappend L "#   1e-11 s (static, dfxtp_1), 1e-13 s (synchronisers); t above 85 % of the window to the judging edge left out"
lappend L "#   (end effects); T0 = 2 exp(a/tau).  Resolution time t: from the CLK edge where the observable changes (50 % of"
lappend L "#   VDDL) to Q past 70 % / 30 % of VPWR (out of the band the assertion forbids) or an inner node (netmap.tcl:"
lappend L "#   matched to the CDL) past 50 %."
lappend L "# static: the static stage of sync2_1 alone, its input QB forced by an ideal 50 ps edge (0..VPWR) (checked at tt"
lappend L "#   with an 800 ps edge: s* moves, the resolution times at s - s* = 1e-12..1e-15 s stay within 3 ps)."
lappend L "# Seen while setting up: with CLK low for only 2.5 ns (50 % duty at 200 MHz) at ss the SPFF clock front end"
lappend L "#   (weak CKB pull-up) does not recover; stage 1 starts a capture before the next edge and the new QB races"
lappend L "#   through stage 2 (sync3_1: D 3 ns after E1 came out one edge early) -- hence CLK high 1.8 ns here."
lappend L "#   spff_diff_1 at ss: Q completes only after the CLK falling edge (rise D-to-Q 3.8 ns at CLK high 2.5 ns): it"
lappend L "#   runs with E1 10 ns after E0 (from the operating point E0 must write a 0 first)."

set mtbfpar [dict create]
foreach c $CORNERS {
    set vp [acro::corner $c vpwr]; set vl [acro::corner $c vddl]
    lappend L "" "== corner $c: [acro::corner $c lib], VPWR [format %.2f $vp] V, VDDL [format %.2f $vl] V =="
    lappend L "" "Resolution-time fits:"
    set fmt "%-10s %-32s %7s %10s %7s %3s %-19s %s"
    lappend L [format $fmt unit observable "tau ps" "T0 s" R^2 n "s - s* range (s)" "s* (ps) / final bracket (s)"]
    foreach {u key lab dtmax edge dir} $FITS {
        set r [dict get $D $u $c]
        if {[dict exists $r error]} { lappend L [format "%-10s %-32s %s" $u $lab "no data: [dict get $r error]"]; continue }
        set f [fit $r $key $dtmax $edge $dir]
        set sx [format "%s / %.1e" [ps1 [sstar $r $dir]] [width $r $dir]]
        if {$f eq {}} {
            lappend L [format $fmt $u $lab - - - - "(fewer than 4 points)" $sx]
        } else {
            lassign $f tau a T0 r2 n d0 d1
            if {$tau eq "flat"} {
                lappend L [format $fmt $u $lab flat - - $n "[format %.0e $d0] .. [format %.0e $d1]" $sx]
                continue
            }
            # T0 = 2 exp(a/tau) of a fit that is not one exponential (R^2 < RMIN)
            # means nothing and swings with the last digits of the runs: not printed
            if {$r2 >= $::RMIN} { set T0s [sci $T0] } else { set T0s - }
            lappend L [format $fmt $u $lab [ps1 $tau] $T0s [format %.4f $r2] $n "[format %.0e $d0] .. [format %.0e $d1]" $sx]
            dict set mtbfpar $c $u:$key:$dir [list $tau $a $T0 $r2]
        }
    }
    lappend L "(spff_se_1: its resolution (dynamic X node, self-timed precharge) is not one exponential -- R^2 says how"
    lappend L " far; flat: the observable's delay does not depend on s: the stage before it never passes a marginal level."
    lappend L " The synchronisers' own fits are shown, not used for MTBF: stage 1 amplifies a step of s by ~100..1000 in"
    lappend L " QB's timing, so the bisection cannot place QB finer than ~1e-14 s in stage 2's aperture; see MTBF.)"
    # D-to-Q
    lappend L "" "Minimum D-to-Q (D 50 % to Q 50 %, 30 fF) and the setup s at that point; syncN: Q changes at E(N),"
    lappend L "(N-1) x 5 ns later (the last column removes them).  Offsets tried: the bisection's, 50/150/400/800 ps above"
    lappend L "each boundary's passing end, then 2 rounds of the midpoints next to the smallest D-to-Q so far (s*_r, s*_f"
    lappend L "bound: the bisection's passing end, to ~30 ps, or to 6e-17 s in a deep direction)."
    set fmt "%-12s %9s %9s %9s %9s %8s %9s %11s %11s"
    lappend L [format $fmt cell "rise D-Q" "setup" "fall D-Q" "setup" "D-Q" "-(N-1)T" "s*_r bound" "s*_f bound"]
    lappend L [format $fmt "" ps ps ps ps ps ps ps ps]
    foreach u $DQUNITS {
        set r [dict get $D $u $c]
        if {[dict exists $r error]} { lappend L [format "%-12s %s" $u "no data: [dict get $r error]"]; continue }
        set best [dict create r {} f {}]
        foreach x [dict get $r rec] {
            lassign $x d s m
            if {![dict get $m ok] || ![dict exists $m dq] || [dict get $m dq] eq ""} continue
            set b [dict get $best $d]
            if {$b eq {} || [dict get $m dq] < [lindex $b 0]} { dict set best $d [list [dict get $m dq] $s] }
        }
        lassign [dict get $best r] dr sr; lassign [dict get $best f] df sf
        set dm [expr {$dr eq "" || $df eq "" ? "" : max($dr,$df)}]
        set N [dict get $r N]
        set lab [expr {$u eq "dfxtp_1" ? "dfxtp_1(kit)" : $u}]
        lappend L [format $fmt $lab [ps $dr] [ps $sr] [ps $df] [ps $sf] [ps $dm] \
            [expr {$dm eq "" ? "-" : [ps [expr {$dm - ($N-1)*[dict get $r T]}]]}] [ps [dict get $r hi r]] [ps [dict get $r hi f]]]
    }
    # spff_diff_1: the shortest steady clock period it still captures at
    foreach u $DQUNITS {
        set r [dict get $D $u $c]
        if {[dict exists $r error] || ![dict exists $r pmin] || [dict get $r pmin] eq {}} continue
        lassign [dict get $r pmin] plo phi
        lappend L [format "%s: shortest steady CLK period (50 %% duty, D toggling each cycle, setup P/4) at which it still" $u]
        lappend L [format "  captures %d edges in a row: %s" [dict get $r ncyc] [expr {$plo eq "" ? [format "%.2f ns or less (the shortest tried)" [expr {$phi*1e9}]] : [format "%.2f ns (fails at %.2f ns)" [expr {$phi*1e9}] [expr {$plo*1e9}]]}]]
    }
    # the assertion: sync Q at its sampling edge with D at the worst offsets
    lappend L "" "Q at the sampling edge (the edge after the one where Q changes) with D at the two ends of the final bracket:"
    foreach u $ASSERT {
        set r [dict get $D $u $c]
        if {[dict exists $r error]} { lappend L "  $u: no data"; continue }
        foreach d {r f} {
            if {![dict exists $r worst $d]} continue
            set w [dict get $r worst $d]
            lassign [dict get $w hi] shi vhi; lassign [dict get $w lo] slo vlo
            lappend L [format "  %-8s D %-7s s = s* %+.1e s: Q %.3f V;  s* %+.1e s: Q %.3f V  (band %.2f..%.2f V)" $u \
                [expr {$d eq "r" ? "rising" : "falling"}] [expr {$shi - [sstar $r $d]}] $vhi [expr {$slo - [sstar $r $d]}] $vlo [expr {0.3*$vp}] [expr {0.7*$vp}]]
        }
    }
    # stage 1's delivery of QB into stage 2's aperture
    lappend L "" "Stage 1 of the synchronisers: QB's 50 % crossing (from E1) against s on the passing side; rho = |ds/dt_QB| by"
    lappend L "least squares over the runs whose QB crosses within 1 ns before the latest crossing; stage 2 samples QB up"
    lappend L "to -s*_static after its CLK edge, i.e. T - s*_static after E1 (T = 5 ns; static: QB forced in the same direction):"
    set fmt "%-8s %-8s %12s %12s %4s %14s"
    lappend L [format $fmt cell "D" "latest QB ns" "aperture ns" n "rho"]
    foreach u {sync2_1 sync3_1} {
        set r [dict get $D $u $c]
        if {[dict exists $r error]} { lappend L "$u: no data"; continue }
        foreach d {r f} {
            set q [rho $r $d]
            set ap [aperture $c $d]
            dict set mtbfpar $c rho:$u:$d $q
            lassign $q rh tm n
            lappend L [format $fmt $u [expr {$d eq "r" ? "rising" : "falling"}] [expr {$tm eq "" ? "-" : [format %.3f [expr {$tm*1e9}]]}] \
                [expr {$ap eq "" ? "-" : [format %.3f [expr {([dict get $r T] + $ap)*1e9}]]}] $n [sci $rh]]
        }
    }
}

# ---------------------------------------------------------------- MTBF
lappend L "" "== MTBF =="
lappend L "MTBF = 1 / (Tw fc fd), fd data transitions per second, rising and falling in turn: Tw = (Tw_r + Tw_f) / 2."
lappend L "Failure: the synchroniser's Q still in the 30..70 % band at the next edge after the one where Q changes (the"
lappend L "downstream flop's own aperture not counted).  A cascade of measured parts (T = 1/fc; d = r, f the D direction,"
lappend L "d' the direction of QB, the opposite one; stages 2 and 3 are the static stage, same devices in both cells):"
lappend L "  sync2_1: Tw_d = rho_d * T0_s,d' exp(-T/tau_s,d')"
lappend L "  sync3_1: Tw_d = rho_d * T0_s,d' exp(-(T - s*_s,d')/tau_s,d') / tau_s,d' * T0_s,d' exp(-T/tau_s,d')"
lappend L "  rho_d: the synchroniser's own stage 1 (the table above: the offset window per unit of QB delay through which"
lappend L "  stage 1 delivers QB late); s, tau_s, T0_s: the static stage alone, QB forced (fits above), its Q 70/30 %"
lappend L "  (the middle stage of sync3_1 is timed to its Q, which is later than SB2: Tw larger, conservative)."
lappend L "  rho is taken where the bench's latest QB falls and kept for every T: a QB that comes later (a longer T, or a"
lappend L "  latest QB before stage 2's aperture) needs stage 1 deeper in its metastability, where ds/dt_QB is smaller"
lappend L "  -- conservative; and a period longer than the bench's 5 ns gives stage 1 more time, also not credited."
lappend L "  A static fit with R^2 < $RMIN or no rho gives no MTBF (\"-\")."
# cross-check where sync2_1's own rising-D fit is one exponential
foreach c $CORNERS {
    set p [expr {[dict exists $mtbfpar $c] ? [dict get $mtbfpar $c] : {}}]
    if {![dict exists $p sync2_1:tres:r] || ![dict exists $p rho:sync2_1:r] || ![dict exists $p static:tres:f]} continue
    lassign [dict get $p sync2_1:tres:r] tq aq T0q rq
    set rh [lindex [dict get $p rho:sync2_1:r] 0]
    lassign [dict get $p static:tres:f] ts as T0s rs
    if {$rq < $RMIN || $rh eq ""} continue
    lappend L [format "  Check at %s (sync2_1's own D-rising fit has R^2 %.4f): at T = 5 ns its T0 exp(-T/tau) = %s s," $c $rq [sci [expr {$T0q*exp(-5e-9/$tq)}]] ]
    lappend L [format "  the cascade's Tw_r = %s s." [sci [expr {$rh*$T0s*exp(-5e-9/$ts)}]]]
}
set fmt "%-7s %-7s %8s %8s %12s %12s %12s"
lappend L [format $fmt cell corner "fc MHz" "fd MHz" "MTBF years" "Tw_r s" "Tw_f s"]
set targ {}
foreach u {sync2_1 sync3_1} {
    foreach c $CORNERS {
        set p [expr {[dict exists $mtbfpar $c] ? [dict get $mtbfpar $c] : {}}]
        set pts {}
        foreach fc $FCLK { foreach fr $FDATA { lappend pts $fc [expr {$fr*$fc}] } }
        if {$u eq "sync2_1" && $c eq "ss"} { lappend pts 200e6 50e6 }
        foreach {fc fd} $pts {
            set T [expr {1.0/$fc}]
            set tw {}
            foreach d {r f} {
                set dq [expr {$d eq "r" ? "f" : "r"}]
                set x ""
                if {[dict exists $p rho:$u:$d] && [dict exists $p static:tres:$dq]} {
                    set rh [lindex [dict get $p rho:$u:$d] 0]
                    lassign [dict get $p static:tres:$dq] ts as T0s rs
                    set sss [sstar [dict get $D static $c] $dq]
                    if {$rh ne "" && $rs >= $RMIN} {
                        if {$u eq "sync2_1"} {
                            set x [expr {$rh * $T0s*exp(-$T/$ts)}]
                        } else {
                            set x [expr {$rh * $T0s*exp(-($T-$sss)/$ts)/$ts * $T0s*exp(-$T/$ts)}]
                        }
                    }
                }
                lappend tw $x
            }
            lassign $tw twr twf
            set my [expr {$twr eq "" || $twf eq "" || $twr + $twf <= 0 ? "" : 1.0/(($twr+$twf)/2.0*$fc*$fd)/$YEAR}]
            lappend L [format $fmt $u $c [format %.0f [expr {$fc/1e6}]] [format %.0f [expr {$fd/1e6}]] [sci $my] [sci $twr] [sci $twf]]
            if {$u eq "sync2_1" && $c eq "ss" && $fc == 200e6 && $fd == 50e6} { set targ $my }
        }
    }
}
# ---------------------------------------------------------------- targets
set ts [expr {[dict exists $mtbfpar tt static:tres:f] ? [lindex [dict get $mtbfpar tt static:tres:f] 0] : ""}]
lappend L "" "Targets:"
lappend L "  static stage tau at tt <= 60 ps (QB forced falling): [ps1 $ts] ps: [expr {$ts ne "" && $ts <= 60e-12 ? "met" : "NOT met"}]"
lappend L "  sync2_1 MTBF at ss, 200 MHz clock, 50 MHz data > 1e9 years: [sci $targ] years: [expr {$targ ne "" && $targ > 1e9 ? "met" : "NOT met"}]"
file mkdir [file dirname $out]
set f [open $out w]; puts $f [join $L \n]; close $f

# ---------------------------------------------------------------- assertion
source [file join $here assert.tcl]
set ok 1; set msgs {}
foreach u $ASSERT {
    foreach c $CORNERS {
        lassign [meta_assert [dict get $D $u $c]] o m
        set ok [expr {$ok && $o}]; lappend msgs {*}$m
    }
}
file mkdir [file dirname $ares]
set f [open $ares w]
puts $f "[expr {$ok ? "PASS" : "FAIL"}] with D at the worst offsets (both ends of the final bracket) Q outside 30..70 % VPWR at its sampling edge: [join $msgs {; }]"
close $f
puts "meta: wrote $out; assertion [expr {$ok ? "PASS" : "FAIL"}]"
