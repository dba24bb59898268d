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
set FITS {
    spff_se_1 tres  "Q 70/30 % after E1"          3e-11 q
    spff_se_1 n:qb  "QB 50 % after E1"            3e-11 1
    static    tres  "Q 70/30 % after E1 (QB forced)" 1e-11 q
    sync2_1   tres  "Q 70/30 % after E2"          1e-13 q
    sync3_1   n:sb2 "SB2 50 % after E2"           1e-13 2
    sync3_1   tres  "Q 70/30 % after E3"          1e-13 q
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
# least squares t = a - tau ln(dt): {tau a T0 R2 n dtmin dtmax}, or {} (fewer than 4 points)
proc fit {r key dtmax edge} {
    set dir [dict get $r deep]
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
lappend L "# Metastable point s*: bisection of s (rising D; static: falling input) from a ~4 ns bracket to 6e-17 s;"
lappend L "#   fits t = a - tau ln(s - s*) on the passing side over the exponential region: s - s* from 10 x the final"
lappend L "#   bracket up to 3e-11 s (spff_se_1), 1e-11 s (static), 1e-13 s (synchronisers: stage 2 sees a marginal QB"
lappend L "#   only there); t above 85 % of the window to the judging edge left out (end effects); T0 = 2 exp(a/tau)."
lappend L "#   Resolution time t: from the CLK edge where the observable changes (50 % of VDDL) to Q past 70 % / 30 % of"
lappend L "#   VPWR (out of the band the assertion forbids) or an inner node (netmap.tcl: matched to the CDL) past 50 %."
lappend L "# static: the static stage of sync2_1 alone, its input QB forced by an ideal 50 ps edge (0..VPWR)."
lappend L "# Seen while setting up: with CLK low for only 2.5 ns (50 % duty at 200 MHz) at ss the SPFF clock front end"
lappend L "#   (weak CKB pull-up) does not recover; stage 1 starts a capture before the next edge and the new QB races"
lappend L "#   through stage 2 (sync3_1: D 3 ns after E1 came out one edge early) -- hence CLK high 1.8 ns here."
lappend L "#   spff_diff_1 at ss: Q completes only after the CLK falling edge (rise D-to-Q 3.8 ns at CLK high 2.5 ns)."

set mtbfpar [dict create]
foreach c $CORNERS {
    set vp [acro::corner $c vpwr]; set vl [acro::corner $c vddl]
    lappend L "" "== corner $c: [acro::corner $c lib], VPWR [format %.2f $vp] V, VDDL [format %.2f $vl] V =="
    lappend L "" "Resolution-time fits:"
    set fmt "%-10s %-32s %7s %10s %7s %3s %-19s %s"
    lappend L [format $fmt unit observable "tau ps" "T0 s" R^2 n "s - s* range (s)" "s* (ps) / final bracket (s)"]
    foreach {u key lab dtmax edge} $FITS {
        set r [dict get $D $u $c]
        if {[dict exists $r error]} { lappend L [format "%-10s %-32s %s" $u $lab "no data: [dict get $r error]"]; continue }
        set f [fit $r $key $dtmax $edge]
        set dir [dict get $r deep]
        set sx [format "%s / %.1e" [ps1 [sstar $r $dir]] [width $r $dir]]
        if {$f eq {}} {
            lappend L [format $fmt $u $lab - - - - "(fewer than 4 points)" $sx]
        } else {
            lassign $f tau a T0 r2 n d0 d1
            if {$tau eq "flat"} {
                lappend L [format $fmt $u $lab flat - - $n "[format %.0e $d0] .. [format %.0e $d1]" $sx]
                continue
            }
            lappend L [format $fmt $u $lab [ps1 $tau] [sci $T0] [format %.4f $r2] $n "[format %.0e $d0] .. [format %.0e $d1]" $sx]
            dict set mtbfpar $c $u:$key [list $tau $a $T0 $r2]
        }
    }
    lappend L "(spff_se_1: its resolution (dynamic X node, self-timed precharge) is not one exponential -- R^2 says how"
    lappend L " far; flat: the observable's delay does not depend on s: the stage before it never passes a marginal level.)"
    # D-to-Q
    lappend L "" "Minimum D-to-Q (D 50 % to Q 50 %, 30 fF) and the setup s at that point; syncN: Q changes at E(N),"
    lappend L "(N-1) x 5 ns later (the last column removes them).  Offsets tried: the bisection's and 50/150/400/800 ps above"
    lappend L "each boundary's passing end (s*_r, s*_f bound: to ~30 ps; deep direction: to 6e-17 s)."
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
    # the assertion: sync Q at its sampling edge with D at the worst offsets
    lappend L "" "Q at the sampling edge (the edge after the one where Q changes) with D at the two ends of the final bracket:"
    foreach u $ASSERT {
        set r [dict get $D $u $c]
        if {[dict exists $r error]} { lappend L "  $u: no data"; continue }
        set w [dict get $r worst r]
        lassign [dict get $w hi] shi vhi; lassign [dict get $w lo] slo vlo
        lappend L [format "  %-8s s = s* %+.1e s: Q %.3f V;  s* %+.1e s: Q %.3f V  (band %.2f..%.2f V)" $u \
            [expr {$shi - [sstar $r r]}] $vhi [expr {$slo - [sstar $r r]}] $vlo [expr {0.3*$vp}] [expr {0.7*$vp}]]
    }
}

# ---------------------------------------------------------------- MTBF
set RMIN 0.95   ;# below it a resolution fit is not one exponential
lappend L "" "== MTBF =="
lappend L "MTBF = 1 / (Tw fc fd).  Failure: the synchroniser's Q still in the 30..70 % band at the next edge after the"
lappend L "one where Q changes (the downstream flop's own aperture not counted).  Tw from the fits above (T = 1/fc):"
lappend L "  sync2_1: Tw = T0_q exp(-T/tau_q)                     (q: sync2_1's Q after E2, the fit above, bench at 5 ns)"
lappend L "  sync3_1: Tw = T0_b exp(-(T - s*_s)/tau_b) / tau_b * T0_s exp(-T/tau_s)"
lappend L "           (b: sync3_1's SB2 after E2; stage 3 = the static stage alone (s): it samples its input up to -s*_s"
lappend L "           after the CLK edge).  Conservative: a period longer than the bench's 5 ns also gives stage 1 more"
lappend L "           time to settle before E2, which is not credited (spff_se_1's resolution is not one exponential)."
lappend L "  A fit with R^2 < $RMIN is not one exponential and gives no MTBF (\"-\", Tw blank): sync2_1's stage 1 then"
lappend L "  moves QB by a jump across s*, so stage 2 never sees a marginal input in the bench's bisection."
set fmt "%-7s %-7s %8s %8s %12s %12s"
lappend L [format $fmt cell corner "fc MHz" "fd MHz" "MTBF years" "Tw s"]
set targ {}
foreach u {sync2_1 sync3_1} {
    foreach c $CORNERS {
        set p [expr {[dict exists $mtbfpar $c] ? [dict get $mtbfpar $c] : {}}]
        set pts {}
        foreach fc $FCLK { foreach fr $FDATA { lappend pts $fc [expr {$fr*$fc}] } }
        if {$u eq "sync2_1" && $c eq "ss"} { lappend pts 200e6 50e6 }
        foreach {fc fd} $pts {
            set T [expr {1.0/$fc}]
            set tw ""
            if {$u eq "sync2_1" && [dict exists $p sync2_1:tres]} {
                lassign [dict get $p sync2_1:tres] tq aq T0q rq
                if {$rq >= $RMIN} { set tw [expr {$T0q*exp(-$T/$tq)}] }
            }
            if {$u eq "sync3_1" && [dict exists $p sync3_1:n:sb2] && [dict exists $p static:tres]} {
                lassign [dict get $p sync3_1:n:sb2] tb ab T0b rb
                lassign [dict get $p static:tres] ts as T0s rs
                set sss [sstar [dict get $D static $c] f]
                if {$rb >= $RMIN && $rs >= $RMIN} { set tw [expr {$T0b*exp(-($T-$sss)/$tb)/$tb * $T0s*exp(-$T/$ts)}] }
            }
            set my [expr {$tw eq "" || $tw <= 0 ? "" : 1.0/($tw*$fc*$fd)/$YEAR}]
            lappend L [format $fmt $u $c [format %.0f [expr {$fc/1e6}]] [format %.0f [expr {$fd/1e6}]] [sci $my] [sci $tw]]
            if {$u eq "sync2_1" && $c eq "ss" && $fc == 200e6 && $fd == 50e6} { set targ $my }
        }
    }
}
# ---------------------------------------------------------------- targets
set ts [expr {[dict exists $mtbfpar tt static:tres] ? [lindex [dict get $mtbfpar tt static:tres] 0] : ""}]
lappend L "" "Targets:"
lappend L "  static stage tau at tt <= 60 ps: [ps1 $ts] ps: [expr {$ts ne "" && $ts <= 60e-12 ? "met" : "NOT met"}]"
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
