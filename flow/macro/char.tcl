# Characterisation of acrosync_x8 on its extracted netlist (tclsh), for the
# macro's Liberty: ONE ngspice session per corner.
#   tclsh flow/macro/char.tcl CORNER NETLIST WORKDIR DATA
# Stated choices:
#  * CLK and D swing 0..VDDL of the corner; CLK and D slew 0.15 ns (20-80 %,
#    the library's quoted slew); 100 MHz, CLK high 5 ns.
#  * CLK->Q[i]: rising_edge tables over the load (1-D: 5, 12, 30 fF) at that
#    CLK slew; CLK at 50 % of VDDL to Q at 50 % of VPWR; Q transition 20-80 %.
#    One transient per load, all 8 lanes loaded alike: D = 0, 1, 0 at edges
#    e0, e1, e2, so Q rises after e2 and falls after e3.
#  * pin capacitance by charge: CLK over a rising and a falling CLK edge, D[i]
#    over a D edge while CLK is low (quote load run; windows from 0.5 ns before
#    to 2 ns after the edge), divided by VDDL.
#  * setup/hold of D[i] to CLK rising, all 8 lanes and the four constraints
#    in each transient (edges e0..e8; every test edge captures the
#    complement of the stored value: setup of a rising D at e1, hold of a
#    falling D at e3, setup of a falling D at e5, hold of a rising D at e7).
#    Criterion: the edge captures the intended value (Q one edge later,
#    sampled 0.3 ns before the next edge; Q of a synchroniser is the capture,
#    two edges on, not a delayed copy of the first stage, so a CLK->Q
#    pushout does not apply; setup and hold then bound one capture instant
#    from both sides).  Search: the lanes are one cell on one spine, so they
#    share it: in each of NIT rounds the 8 lanes take 8 points evenly inside
#    the bracket (SU / HO below) and the bracket shrinks 9-fold (3 rounds:
#    12 / 11 ps); the passing end plus a 50 ps guard is quoted, and a last
#    run puts every lane and test at the quoted values, each of which must
#    pass.  A bracket end that
#    never moved is an error (the bound is outside the bracket).
#  * ngspice: print step 20 ps, maximum internal step 1 ns (table and search
#    runs) -- the step control resolves the edges.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tech corners.tcl]
source [file join $root tech charspec.tcl]

set NL    8
set P     10e-9
set HI    5e-9
set TA    2.5e-9          ;# 50 % point of edge e0
set TD    7.5e-9          ;# D moves this long after a CLK rise (CLK low)
set LOADS {0.005 0.012 0.030}
set NIT   3                ;# search rounds (8 points each, 9-fold shrink)
set GUARD 50e-12           ;# quoted setup/hold = passing end + GUARD
set SU    {-4.5e-9 4.0e-9} ;# setup bracket (fail, pass)
set HO    {-3.5e-9 4.5e-9} ;# hold bracket (fail, pass)
set TSTEP 20e-12
set TMAX  1e-9

lassign $argv corner netlist wd data
foreach v {netlist wd data} { set $v [file normalize [set $v]] }
file mkdir $wd [file dirname $data]
if {[catch {
    set lib  [acro::corner $corner lib]
    set temp [acro::corner $corner temp]
    set vp   [acro::corner $corner vpwr]
    set vl   [acro::corner $corner vddl]
    set models [acro::models]
} err]} { puts stderr "macro char: $err"; exit 2 }
if {![file exists $netlist]} { puts stderr "macro char: no netlist $netlist"; exit 2 }
set raw [file join $wd $corner.raw.txt]
file delete -force $raw $data
set sub [lindex [regexp -inline -line -nocase {^\.subckt\s+(\S+)} [read [set ch [open $netlist]]]] 1]; close $ch

proc g6 {x} { return [format %.6g $x] }
set f [expr {$::acro::quote_slew * 1e-9 / ($::acro::slew_hi - $::acro::slew_lo)}]   ;# full ramp
proc tk {k} { return [expr {$::TA + $k * $::P}] }
set vh [expr {$vp / 2.0}]
set v20 [expr {$vp * $::acro::slew_lo}]; set v80 [expr {$vp * $::acro::slew_hi}]
if {$::acro::quote_load ni $LOADS} { puts stderr "macro char: the quote load must be on the load index"; exit 2 }

set d {}
set npa 0
# alter a PWL source: v0, then edges {t50 value}; t50 may be an expression
# of control variables (given as a string that is not a number)
proc pwl {src v0 edges} {
    global d npa f
    set pts [list 0 $v0]; set cur $v0
    foreach e $edges {
        lassign $e t v
        foreach {dt vv} [list [expr {-$f/2}] $cur [expr {$f/2}] $v] {
            if {[string is double -strict $t]} {
                lappend pts [g6 [expr {$t + $dt}]] $vv
            } else {
                incr npa
                lappend d "let pa$npa = $t [expr {$dt < 0 ? "-" : "+"}] [g6 [expr {abs($dt)}]]"
                lappend pts "\$&pa$npa" $vv
            }
        }
        set cur $v
    }
    lappend d "alter @$src\[pwl\] = \[ [join $pts { }] \]"
}
proc clkpwl {n} {
    global vl HI
    set e {}
    for {set k 0} {$k < $n} {incr k} { lappend e [list [tk $k] $vl] [list [expr {[tk $k] + $HI}] 0] }
    pwl vclk 0 $e
}

lappend d "* acrosync_x8 characterisation at $corner" {*}[acro::fetlib $corner] ".include $netlist" ".temp $temp" ".option noinit"
lappend d "VPWR vpwr 0 $vp" "VGND vgnd 0 0" "VCLK clk 0 PWL(0 0 1 0)"
set conn clk
for {set i 0} {$i < $NL} {incr i} { lappend d "VD$i d$i 0 PWL(0 0 1 0)"; lappend conn d$i }
for {set i 0} {$i < $NL} {incr i} { lappend d "CL$i q$i 0 1e-15"; lappend conn q$i }
lappend conn vpwr vgnd
lappend d "XDUT [join $conn { }] $sub"
set sv {v(clk) i(VCLK)}
for {set i 0} {$i < $NL} {incr i} { lappend sv v(d$i) i(VD$i) v(q$i) }
lappend d ".save [join $sv { }]" ".control" "set num_threads=1" "set noaskquit"

# ---- CLK->Q tables (one run per load), pin charges in the quote-load run
foreach c $LOADS {
    clkpwl 4
    for {set i 0} {$i < $NL} {incr i} {
        pwl vd$i 0 [list [list [expr {[tk 0] + $TD}] $vl] [list [expr {[tk 1] + $TD}] 0]]
        lappend d "alter CL$i = [g6 [expr {$c * 1e-12}]]"
    }
    lappend d "tran $TSTEP [g6 [expr {[tk 3] + 6e-9}]] 0 $TMAX"
    for {set i 0} {$i < $NL} {incr i} {
        foreach k {2 3} ed {RISE FALL} tg {r f} {
            set td [g6 [expr {[tk $k] - 1.3e-9}]]
            lappend d "meas tran d$tg$i TRIG v(clk) VAL=[g6 [expr {$vl/2.0}]] TD=$td RISE=1 TARG v(q$i) VAL=[g6 $vh] TD=$td $ed=1"
            if {$ed eq "RISE"} {
                lappend d "meas tran t$tg$i TRIG v(q$i) VAL=[g6 $v20] TD=$td RISE=1 TARG v(q$i) VAL=[g6 $v80] TD=$td RISE=1"
            } else {
                lappend d "meas tran t$tg$i TRIG v(q$i) VAL=[g6 $v80] TD=$td FALL=1 TARG v(q$i) VAL=[g6 $v20] TD=$td FALL=1"
            }
        }
        lappend d "echo \"CKQ $c $i \$&dr$i \$&tr$i \$&df$i \$&tf$i\" >> $raw"
    }
    if {$c == $::acro::quote_load} {
        # charge = difference of the running integral at the window ends
        # (ngspice's "meas ... INTEG" misreads uneven time steps: it gave
        # 1.8x the trapezoid sum on this run)
        proc charge {name vec a b} {
            global d
            lappend d "meas tran ${name}0 FIND $vec AT=[g6 $a]" "meas tran ${name}1 FIND $vec AT=[g6 $b]" "let $name = ${name}1 - ${name}0"
        }
        lappend d "let qclk = integ(i(VCLK))"
        charge ccr qclk [expr {[tk 1] - 0.5e-9}] [expr {[tk 1] + 2e-9}]
        charge ccf qclk [expr {[tk 1] + $HI - 0.5e-9}] [expr {[tk 1] + $HI + 2e-9}]
        lappend d "echo \"CCAP \$&ccr \$&ccf\" >> $raw"
        for {set i 0} {$i < $NL} {incr i} {
            lappend d "let qd$i = integ(i(VD$i))"
            charge dcr$i qd$i [expr {[tk 0] + $TD - 0.5e-9}] [expr {[tk 0] + $TD + 2e-9}]
            charge dcf$i qd$i [expr {[tk 1] + $TD - 0.5e-9}] [expr {[tk 1] + $TD + 2e-9}]
            lappend d "echo \"DCAP $i \$&dcr$i \$&dcf$i\" >> $raw"
        }
    }
    lappend d "destroy all"
}

# ---- setup / hold, all lanes and four constraints per run.  Each test edge
# captures the complement of the value stored by the edge before it (as the
# library's flip-flop characterisation): e0 stores 0, e1 tests a rising D
# (setup), e2 stores 0, e3 tests a D that rose and falls after it (hold),
# e4 stores 1, e5 tests a falling D (setup), e6 stores 1, e7 tests a D that
# fell and rises after it (hold).  Q one edge after a test edge is sampled
# 0.3 ns before the next edge.
for {set i 0} {$i < $NL} {incr i} { lappend d "alter CL$i = [g6 [expr {$::acro::quote_load * 1e-12}]]" }
set tests {sr hf sf hr}
foreach t $tests {
    set br [expr {$t in {sr sf} ? $SU : $HO}]
    lappend d "set lo_$t = [g6 [lindex $br 0]]" "set hi_$t = [g6 [lindex $br 1]]"
}
# one run: lane i of test t at offset m_$t$i; pass_$t$i set to 1 or 0
proc srun {} {
    global d NL tests vl TSTEP TMAX vh
    clkpwl 9
    for {set i 0} {$i < $NL} {incr i} {
        pwl vd$i 0 [list \
            [list "[g6 [tk 1]] - \$m_sr$i" $vl] [list [g6 [expr {[tk 1] + 6e-9}]] 0] \
            [list [g6 [expr {[tk 2] + 5.5e-9}]] $vl] [list "[g6 [tk 3]] + \$m_hf$i" 0] \
            [list [g6 [expr {[tk 3] + 6e-9}]] $vl] [list "[g6 [tk 5]] - \$m_sf$i" 0] \
            [list [g6 [expr {[tk 5] + 6e-9}]] $vl] [list [g6 [expr {[tk 6] + 6e-9}]] 0] \
            [list "[g6 [tk 7]] + \$m_hr$i" $vl]]
    }
    lappend d "tran $TSTEP [g6 [expr {[tk 9] - 0.2e-9}]] 0 $TMAX"
    for {set i 0} {$i < $NL} {incr i} {
        foreach t $tests k {3 5 7 9} up {1 1 0 0} {
            lappend d "meas tran q$t$i FIND v(q$i) AT=[g6 [expr {[tk $k] - 0.3e-9}]]"
            lappend d "if q$t$i [expr {$up ? "gt" : "lt"}] [g6 $vh]" "set pass_$t$i = 1" "else" "set pass_$t$i = 0" "end"
        }
    }
    lappend d "destroy all"
}
# rounds: the 8 lanes take 8 points evenly inside the bracket of each test;
# the new bracket is the highest failing point below the lowest point from
# which every higher one passes (a 9-fold shrink per round)
lappend d "set it = 0" "while \$it lt $NIT"
for {set i 0} {$i < $NL} {incr i} {
    foreach t $tests { lappend d "let m = (\$lo_$t) + [expr {$i+1}]*((\$hi_$t) - (\$lo_$t))/[expr {$NL+1}]" "set m_$t$i = \"\$&m\"" }
}
srun
foreach t $tests {
    lappend d "set stop = 0" "set nlo = \"\$lo_$t\"" "set nhi = \"\$hi_$t\""
    for {set i [expr {$NL-1}]} {$i >= 0} {incr i -1} {
        lappend d "if \$stop eq 0" "if \$pass_$t$i eq 1" "set nhi = \"\$m_$t$i\"" "else" "set nlo = \"\$m_$t$i\"" "set stop = 1" "end" "end"
    }
    lappend d "set lo_$t = \"\$nlo\"" "set hi_$t = \"\$nhi\""
}
lappend d "let it1 = \$it + 1" "set it = \"\$&it1\"" "end"
# check run: every lane and every test at the quoted value, the passing end
# plus GUARD (at the bare passing end, lanes that all move at once and
# tests that all sit at their edges at once flipped some results at ss/ff)
foreach t $tests { lappend d "let q = (\$hi_$t) + [g6 $GUARD]" "set q_$t = \"\$&q\"" }
for {set i 0} {$i < $NL} {incr i} { foreach t $tests { lappend d "set m_$t$i = \"\$q_$t\"" } }
srun
for {set i 0} {$i < $NL} {incr i} {
    foreach t $tests { lappend d "echo \"BIS $t $i \$lo_$t \$hi_$t \$q_$t \$pass_$t$i\" >> $raw" }
}
lappend d "quit" ".endc" ".end"
set deck [file join $wd $corner.sp]
set ch [open $deck w]; puts $ch [join $d \n]; close $ch
set ::env(OMP_NUM_THREADS) 1
# libgomp's idle thread spins otherwise (~20 % of the CPU of a run); results are the same
set ::env(OMP_WAIT_POLICY) passive
set t0 [clock milliseconds]
catch {exec ngspice -b $deck > [file join $wd $corner.log] 2>@1}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
if {![file exists $raw]} { puts stderr "macro char $corner: ngspice wrote nothing (see [file join $wd $corner.log])"; exit 1 }

# ---- checks and the data file
set txt [read [set ch [open $raw]]]; close $ch
set bad {}
set out {}
foreach line [split [string trim $txt] \n] {
    set k [lindex $line 0]
    foreach v [lrange $line [expr {$k eq "BIS" ? 3 : 1}] [expr {$k eq "BIS" ? 5 : "end"}]] {
        if {![string is double -strict $v]} { lappend bad "unmeasured value in '$line'" }
    }
    if {$k eq "BIS"} {
        lassign $line - t i lo hi q ok
        if {$ok ne "1"} { lappend bad "$t lane $i: fails at the quoted value" }
        set br [expr {$t in {sr sf} ? $SU : $HO}]
        if {abs($hi - [lindex $br 1]) < 1e-15} { lappend bad "$t lane $i: never passed in the bracket" }
        if {abs($lo - [lindex $br 0]) < 1e-15} { lappend bad "$t lane $i: never failed in the bracket" }
    }
    lappend out [expr {$k eq "BIS" ? [lrange $line 0 5] : $line}]
}
set ch [open $data w]
puts $ch "# acrosync_x8 $corner: vpwr $vp vddl $vl slew $::acro::quote_slew ns loads $LOADS pF"
puts $ch [join $out \n]
close $ch
puts "macro char $corner: [llength $out] lines, ngspice [format %.0f $secs] s"
if {$bad ne {}} { puts stderr "macro char $corner: [join [lrange $bad 0 5] {; }]"; file rename -force $data $data.bad; exit 1 }
