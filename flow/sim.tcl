# Post-layout simulation of one cell at one corner (tclsh).
#   tclsh flow/sim.tcl CELL CORNER BUILD
# Reads build/CELL/chk/tt_CELL_flat.pex.spice (extracted, C to ground and
# coupling, cthresh 0), runs ONE ngspice session, compares the sampled outputs
# with the Verilog model in Icarus on the same vectors.  Writes
# build/CELL/res/sim_CORNER.res: "PASS|FAIL <detail>".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tech template.tcl]
source [file join $root tech corners.tcl]
source [file join $root flow cellinfo.tcl]

# stated acceptance levels
set HI_FRAC   0.95   ;# a 1 must reach 95% of VPWR at the sample point
set LO_FRAC   0.05   ;# a 0 must stay below 5% of VPWR
set PERIOD    10e-9  ;# one vector per 10 ns
set TRISE     100e-12
set TSTEP     5e-12  ;# comb/tie: transient print step
set CLOAD     10e-15 ;# load on every output
set TIE_I     1e-6   ;# tie cells: DC load current
set TIE_MV    20     ;# tie output within 20 mV of its rail at TIE_I
set DECAP_MIN 1e-15  ;# decap_4 must give at least 1 fF
set LEAK_MAX  1e-9   ;# tap/fill: rail-to-rail current below 1 nA

lassign $argv cell corner build
set bdir [file join $build $cell]
set res  [file join $bdir res]
set out  [file join $res sim_$corner.res]
# a run that stops on an error leaves no result, not the last one
file delete $out
proc finish {ok msg} {
    global out
    set f [open $out w]; puts $f "[expr {$ok ? {PASS} : {FAIL}}] $msg"; close $f
    puts "sim [lindex $::argv 0] [lindex $::argv 1]: [expr {$ok ? {PASS} : {FAIL}}] $msg"
    exit 0
}
if {[catch {
    set lib  [acro::corner $corner lib]
    set temp [acro::corner $corner temp]
    set vp   [acro::corner $corner vpwr]
    set models [acro::models]
} err]} { puts stderr "sim: $err"; exit 2 }

if {[catch {acro::cellinfo $cell $build} info]} { puts stderr "sim: $info"; exit 2 }
set kind [dict get $info kind]
set ins  [dict get $info ins]
set outs [dict get $info outs]
set ports [dict get $info ports]
if {$kind ni {comb tie ff decap tap fill}} { finish 0 "cell.tcl: unknown kind '$kind'" }
# a cell of these kinds without outputs would compare nothing and pass
if {$kind in {comb tie ff} && $outs eq {}} { finish 0 "kind $kind but no output pin in [file join $bdir [acro::t lib]__$cell.pins]" }
set vl [acro::corner $corner vddl]
# amplitude of each input: VDDL for the low-swing ones
set amp {}
foreach p $ins { dict set amp $p [expr {$p in [dict get $info lowswing] ? $vl : $vp}] }
set cdir [dict get $info cdir]
file mkdir $res
set net [file join $bdir chk tt_${cell}_flat.pex.spice]
# ACRO_SPICE_NET=<file> replaces the extracted netlist (to show a damaged one is caught)
if {[info exists env(ACRO_SPICE_NET)] && $env(ACRO_SPICE_NET) ne ""} { set net [file normalize $env(ACRO_SPICE_NET)] }
if {![file exists $net]} { finish 0 "no extracted netlist $net" }
set wd [file join $bdir sim_$corner]
file mkdir $wd

# --- sequential cells (kind ff): random seeded D, 100 MHz clock, one
# ngspice session; outputs sampled shortly before each next rising edge and
# compared cycle by cycle with the Verilog model in Icarus on the same vectors.
if {$kind eq "ff"} {
    set FF_CYCLES 104       ;# clock cycles compared (>= 100)
    set FF_CLOAD  30e-15    ;# load on every output
    set FF_SAMPLE 0.2e-9    ;# sample this long before the next rising edge
    set FF_STEP   20e-12    ;# ngspice time step (waveforms linearised to it)
    set seed [expr {[info exists env(ACRO_SIM_SEED)] ? $env(ACRO_SIM_SEED) : 20240601}]
    set clk   [dict get $info clock]
    set ckh   [dict get $info clockhv]
    set compl [dict get $info complement]
    set nextf [dict get $info next]
    # synchronisers (stages N): each output is its next function of the data
    # N-1 cycles earlier; the model's first N-1 samples are unknown (skipped)
    set nst [dict get $info stages]
    if {![string is integer -strict $nst] || $nst < 1} { finish 0 "cell.tcl: stages '$nst' is not a positive integer" }
    # clock pins may be written with class "clock" by the layout: inputs too
    set ins {}
    foreach p $ports {
        if {[lindex [dict get $info pins $p] 0] in {input clock}} { lappend ins $p }
    }
    foreach p $ins { dict set amp $p [expr {$p in [dict get $info lowswing] ? $vl : $vp}] }
    if {$clk eq "" || $clk ni $ins} { finish 0 "ff cell without a clock input (cell.tcl: clock PIN)" }
    if {$ckh ne "" && $ckh ni $ins} { finish 0 "clockhv $ckh is not an input pin" }
    dict for {p of} $compl { if {$p ni $ins || $of ni $ins} { finish 0 "complement $p $of: not input pins" } }
    foreach o $outs { if {![dict exists $nextf $o]} { finish 0 "no 'next $o' function in cell.tcl" } }
    set dins {}
    foreach p $ins { if {$p ne $clk && $p ne $ckh && ![dict exists $compl $p]} { lappend dins $p } }
    # seeded LCG (same vectors on every Tcl); runs of 1..5 equal bits, and a
    # fixed prefix with every transition pair and runs of 3
    set ::lcg [expr {$seed & 0x7fffffff}]
    proc lcg {n} { set ::lcg [expr {($::lcg * 1103515245 + 12345) & 0x7fffffff}]; return [expr {($::lcg >> 16) % $n}] }
    set seq [dict create]
    set di 0
    foreach p $dins {
        set b [expr {$di & 1}]
        set s [expr {$di ? {} : {0 0 0 1 1 1 0 1 0 0 1 1 0}}]
        while {[llength $s] < $FF_CYCLES} {
            set b [expr {[lcg 3] ? !$b : $b}]
            set r [expr {1 + [lcg 5]}]
            for {set j 0} {$j < $r && [llength $s] < $FF_CYCLES} {incr j} { lappend s $b }
        }
        dict set seq $p $s
        incr di
    }
    dict for {p of} $compl { dict set seq $p [lmap b [dict get $seq $of] {expr {!$b}}] }
    # clock: low for the first period, rising edges at (k+1)*PERIOD, k = 0..N-1,
    # falling edges half a period later; data change at the falling edges
    set P $PERIOD
    set tstop [expr {($FF_CYCLES + 1) * $P}]
    proc edge_t {k} { return [expr {($k + 1) * $::PERIOD}] }
    set d {}
    lappend d "* $cell at $corner (sequential)" {*}[acro::fetlib $corner] ".include $net" ".temp $temp" ".option noinit"
    lappend d "VPWR VPWR 0 $vp" "VGND VGND 0 0"
    if {"VDDL" in $ports} { lappend d "VVDDL VDDL 0 $vl" }
    foreach p $ins {
        set va [expr {$p eq $ckh ? $vp : [dict get $amp $p]}]
        if {$p eq $clk || $p eq $ckh} {
            set pwl "0 0"
            for {set k 0} {$k < $FF_CYCLES} {incr k} {
                set t [edge_t $k]; set tf [expr {$t + $P/2}]
                append pwl " $t 0 [expr {$t + $TRISE}] $va $tf $va [expr {$tf + $TRISE}] 0"
            }
        } else {
            set s [dict get $seq $p]
            set pwl "0 [expr {[lindex $s 0] * $va}]"
            for {set k 1} {$k < $FF_CYCLES} {incr k} {
                set t [expr {[edge_t [expr {$k-1}]] + $P/2}]
                append pwl " $t [expr {[lindex $s $k-1] * $va}] [expr {$t + $TRISE}] [expr {[lindex $s $k] * $va}]"
            }
        }
        lappend d "V$p $p 0 PWL($pwl)"
    }
    foreach o $outs { lappend d "CL$o $o 0 $FF_CLOAD" }
    lappend d "XDUT [join $ports { }] tt_${cell}_flat"
    set data [file join $wd wave.txt]
    file delete $data
    set vs [list v($clk)]; foreach o $outs { lappend vs "v($o)" }
    lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=5"
    lappend d "tran $FF_STEP $tstop" "linearize [join $vs { }]" "wrdata $data [join $vs { }]" "quit" ".endc" ".end"
    set f [open [file join $wd deck.sp] w]; puts $f [join $d \n]; close $f
    # one thread: OpenMP spinning only burns CPU on a shared machine
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b [file join $wd deck.sp] > [file join $wd ngspice.log] 2>@1} e]} {
        if {![file exists $data]} { finish 0 "ngspice failed: see [file join $wd ngspice.log]" }
    }
    if {![file exists $data]} { finish 0 "ngspice wrote no data: see [file join $wd ngspice.log]" }
    # uniform grid after linearize: index = round(t / step)
    set ch [open $data]
    set cols [lrange [gets $ch] 1 end]
    set W [dict create]; foreach c $cols { dict set W $c {} }
    set T {}
    while {[gets $ch line] >= 0} {
        if {[llength $line] < 2} continue
        lappend T [lindex $line 0]
        foreach c $cols v [lrange $line 1 end] { dict lappend W $c $v }
    }
    close $ch
    set npts [llength $T]
    if {$npts < 2 || [lindex $T end] < $tstop - 2*$FF_STEP} { finish 0 "ngspice stopped early at [lindex $T end] s: see [file join $wd ngspice.log]" }
    set dt [expr {([lindex $T end] - [lindex $T 0]) / ($npts - 1)}]
    proc ffidx {t} { return [expr {max(0, min($::npts - 1, int(round($t / $::dt))))}] }
    proc ffcross {vals t0 t1 lvl} {
        set prev ""
        for {set k [ffidx $t0]} {$k <= [ffidx $t1]} {incr k} {
            set v [lindex $vals $k]
            if {$prev ne "" && ($prev - $lvl) * ($v - $lvl) <= 0 && $prev != $v} {
                return [expr {($k - 1 + ($lvl - $prev) / ($v - $prev)) * $::dt}]
            }
            set prev $v
        }
        return ""
    }
    # Verilog model on the same vectors: events in time order
    set ev {}
    for {set k 0} {$k < $FF_CYCLES} {incr k} {
        set t [edge_t $k]
        foreach p [dict keys $seq] {
            lappend ev [list [expr {$k ? $t - $P/2 : 0}] 0 "$p = [lindex [dict get $seq $p] $k];"]
        }
        foreach p [list $clk $ckh] { if {$p ne ""} {
            lappend ev [list $t 1 "$p = 1;"] [list [expr {$t + $P/2}] 1 "$p = 0;"]
            if {$k == 0} { lappend ev [list 0 1 "$p = 0;"] }
        } }
        lappend ev [list [expr {[edge_t [expr {$k+1}]] - $FF_SAMPLE}] 2 \
            "\$display(\"[join [lrepeat [llength $outs] %b] { }]\"[join [concat {{}} $outs] ,]);"]
    }
    set ev [lsort -real -index 0 [lsort -integer -index 1 $ev]]
    set tb [file join $wd tb.v]
    set f [open $tb w]
    puts $f "`timescale 1ns/1ps\nmodule tb;"
    foreach p $ins { puts $f "  reg $p;" }
    foreach o $outs { puts $f "  wire $o;" }
    set conn {}; foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    puts $f "  acrosync_hv__$cell dut ([join $conn {, }]);"
    puts $f "  initial begin"
    set tp 0
    foreach e $ev {
        lassign $e t - stmt
        set dl [expr {round(($t - $tp) * 1e12)}]
        if {$dl > 0} { puts -nonewline $f "    #[format %.3f [expr {$dl / 1000.0}]]" } else { puts -nonewline $f "    " }
        puts $f " $stmt"
        set tp [expr {$tp + $dl * 1e-12}]
    }
    puts $f "    \$finish;\n  end\nendmodule"
    close $f
    if {[catch {exec iverilog -o [file join $wd tb.vvp] $tb [file join $cdir $cell.v]} e]} { finish 0 "iverilog: $e" }
    set exp [split [string trim [exec vvp -n [file join $wd tb.vvp]]] \n]
    set exp [lsearch -all -inline -not -regexp $exp {finish|VCD}]
    if {[llength $exp] != $FF_CYCLES} { finish 0 "Icarus gave [llength $exp] samples for $FF_CYCLES cycles" }
    # compare, levels, CLK-to-Q
    set bad 0; set msgs {}; set nmodel 0; set nskip 0
    set whi ""; set wlo ""; set worst_d 0.0; set worst_do ""
    set vclk [dict get $W v($clk)]
    for {set k 0} {$k < $FF_CYCLES} {incr k} {
        set te [edge_t $k]
        set ts [expr {[edge_t [expr {$k+1}]] - $FF_SAMPLE}]
        set e [lindex $exp $k]
        if {$k < $nst - 1} {
            # the pipeline is still filling: the model must say unknown here
            foreach o $outs b $e { if {$b in {0 1}} { incr bad; lappend msgs "cycle $k $o model=$b (expected x: stages $nst)" } else { incr nskip } }
            continue
        }
        set vals [dict create]; foreach p [dict keys $seq] { dict set vals $p [lindex [dict get $seq $p] [expr {$k - $nst + 1}]] }
        foreach o $outs b $e {
            if {$b ni {0 1}} { incr bad; lappend msgs "cycle $k $o model=$b"; continue }
            # the model must agree with cell.tcl's next function (catches a stale .v)
            if {[acro::evalfn [dict get $nextf $o] $vals] != $b} { incr nmodel }
            set w [dict get $W v($o)]
            set v [lindex $w [ffidx $ts]]
            set got [expr {$v > $vp/2.0}]
            if {$b} { if {$whi eq "" || $v < $whi} { set whi $v } } else { if {$wlo eq "" || $v > $wlo} { set wlo $v } }
            if {$got != $b} { incr bad; lappend msgs [format "cycle %d %s=%d want %d (%.2fV)" $k $o $got $b $v]; continue }
            if {$b && $v < $HI_FRAC*$vp} { incr bad; lappend msgs [format "cycle %d %s high only %.3fV" $k $o $v]; continue }
            if {!$b && $v > $LO_FRAC*$vp} { incr bad; lappend msgs [format "cycle %d %s low at %.3fV" $k $o $v]; continue }
            set pb [expr {$k > $nst - 1 ? [lindex $exp $k-1 [lsearch $outs $o]] : ""}]
            if {$pb ne "" && $pb != $b} {
                set tc [ffcross $w $te $ts [expr {$vp/2.0}]]
                set tk [ffcross $vclk [expr {$te - $TRISE}] [expr {$te + 2*$TRISE}] [expr {[dict get $amp $clk]/2.0}]]
                if {$tk eq ""} { set tk [expr {$te + $TRISE/2.0}] }
                if {$tc ne "" && $tc - $tk > $worst_d} { set worst_d [expr {$tc - $tk}]; set worst_do "$o cycle $k" }
            }
        }
    }
    if {$nmodel} { incr bad $nmodel; lappend msgs "Verilog model disagrees with cell.tcl next functions in $nmodel samples" }
    set msg [format "%d cycles x %d outputs compared%s, %d mismatches, worst high %s, worst low %s, worst CLK-to-Q %.1f ps%s (100 MHz, %.0f fF, seed %s, levels %g/%g VPWR)" \
        [expr {$FF_CYCLES - $nst + 1}] [llength $outs] [expr {$nst > 1 ? " (stages $nst: Q = D of $nst edges back, first [expr {$nst-1}] model samples x, skipped)" : ""}] $bad \
        [expr {$whi eq "" ? "-" : [format "%.3fV (%.1f%%)" $whi [expr {100.0*$whi/$vp}]]}] \
        [expr {$wlo eq "" ? "-" : [format "%.3fV (%.1f%%)" $wlo [expr {100.0*$wlo/$vp}]]}] \
        [expr {$worst_d*1e12}] [expr {$worst_do eq "" ? "" : " ($worst_do)"}] \
        [expr {$FF_CLOAD*1e15}] $seed $HI_FRAC $LO_FRAC]
    if {$bad} { append msg "; [join [lrange $msgs 0 3] {; }]" }
    finish [expr {$bad == 0}] $msg
}

# --- vectors: every ordered pair of input states (covers every transition)
set n [llength $ins]
set m [expr {1 << $n}]
set vec {}
if {$kind eq "comb"} {
    for {set a 0} {$a < $m} {incr a} { for {set b 0} {$b < $m} {incr b} { lappend vec $a $b } }
} else { set vec {0 0} }
set nv [llength $vec]
set tstop [expr {$nv * $PERIOD}]

# --- deck
set d {}
lappend d "* $cell at $corner" {*}[acro::fetlib $corner] ".include $net" ".temp $temp" ".option noinit"
lappend d "VPWR VPWR 0 $vp" "VGND VGND 0 0"
if {"VDDL" in $ports} { lappend d "VVDDL VDDL 0 $vl" }
set i 0
foreach p $ins {
    set va [dict get $amp $p]
    set pwl "0 [expr {(([lindex $vec 0] >> ($n-1-$i)) & 1) * $va}]"
    for {set k 1} {$k < $nv} {incr k} {
        set t [expr {$k * $PERIOD}]
        set v0 [expr {(([lindex $vec [expr {$k-1}]] >> ($n-1-$i)) & 1) * $va}]
        set v1 [expr {(([lindex $vec $k] >> ($n-1-$i)) & 1) * $va}]
        append pwl " $t $v0 [expr {$t + $TRISE}] $v1"
    }
    lappend d "V$p $p 0 PWL($pwl)"
    incr i
}
foreach o $outs { lappend d "CL$o $o 0 $CLOAD" }
switch $kind {
    tie {
        foreach o $outs {
            if {$cell eq "tieh"} { lappend d "IL$o $o 0 $TIE_I" } else { lappend d "IL$o VPWR $o $TIE_I" }
        }
    }
}
lappend d "XDUT [join $ports { }] tt_${cell}_flat"
set data [file join $wd wave.txt]
# the folder outlives a rebuild: a failed run must not find the last one's data
file delete $data
lappend d ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
switch $kind {
    comb - tie {
        lappend d "tran $TSTEP $tstop"
        set vs {}; foreach p [concat $ins $outs] { lappend vs "v($p)" }
        lappend d "wrdata $data [join $vs { }]"
    }
    decap {
        lappend d "alter VPWR ac = 1" "ac lin 1 1e6 1e6"
        lappend d "let c = abs(imag(i(VPWR)))/(2*3.14159265*1e6)" "echo CAP \$&c > $data"
    }
    tap - fill {
        lappend d "op" "let il = abs(i(VPWR))" "echo LEAK \$&il > $data"
    }
}
lappend d "quit" ".endc" ".end"
set f [open [file join $wd deck.sp] w]; puts $f [join $d \n]; close $f
if {[catch {exec ngspice -b [file join $wd deck.sp] > [file join $wd ngspice.log] 2>@1} e]} {
    if {![file exists $data]} { finish 0 "ngspice failed: see [file join $wd ngspice.log]" }
}
if {![file exists $data]} { finish 0 "ngspice wrote no data: see [file join $wd ngspice.log]" }

switch $kind {
    decap {
        set c [lindex [read [set ch [open $data]]] 1]; close $ch
        if {![string is double -strict $c]} { finish 0 "no CAP value in $data: see [file join $wd ngspice.log]" }
        finish [expr {$c >= $DECAP_MIN}] [format "C(VPWR-VGND)=%.2ffF (min %.1ffF)" [expr {$c*1e15}] [expr {$DECAP_MIN*1e15}]]
    }
    tap - fill {
        set c [lindex [read [set ch [open $data]]] 1]; close $ch
        if {![string is double -strict $c]} { finish 0 "no LEAK value in $data: see [file join $wd ngspice.log]" }
        finish [expr {$c < $LEAK_MAX}] [format "I(VPWR)=%.3gA at %.2fV (max %.0e)" $c $vp $LEAK_MAX]
    }
}

# --- read waveforms
set ch [open $data]
set hdr [gets $ch]
set cols [lrange $hdr 1 end]
set T {}; set W [dict create]
while {[gets $ch line] >= 0} {
    if {[llength $line] < 2} continue
    lappend T [lindex $line 0]
    foreach c $cols v [lrange $line 1 end] { dict lappend W $c $v }
}
close $ch
# 'at' holds the last sample: a tran cut short would be judged on it
if {[llength $T] < 2 || [lindex $T end] < $tstop - 2*$TSTEP} { finish 0 "ngspice stopped early at [lindex $T end] s: see [file join $wd ngspice.log]" }
proc at {sig t} {
    global T W
    set lo 0; set hi [expr {[llength $T]-1}]
    while {$hi - $lo > 1} { set mid [expr {($lo+$hi)/2}]; if {[lindex $T $mid] <= $t} { set lo $mid } else { set hi $mid } }
    return [lindex [dict get $W $sig] $lo]
}
proc cross {sig t0 t1 lvl} {
    global T W
    set vals [dict get $W $sig]
    set prev ""
    for {set k 0} {$k < [llength $T]} {incr k} {
        set t [lindex $T $k]
        if {$t < $t0} continue
        if {$t > $t1} break
        set v [lindex $vals $k]
        if {$prev ne "" && (($prev - $lvl) * ($v - $lvl) <= 0) && $prev != $v} {
            set tp [lindex $T [expr {$k-1}]]
            return [expr {$tp + ($lvl - $prev) * ($t - $tp) / ($v - $prev)}]
        }
        set prev $v
    }
    return ""
}

# --- Verilog model on the same vectors
set tb [file join $wd tb.v]
set f [open $tb w]
puts $f "`timescale 1ns/1ps\nmodule tb;"
foreach p $ins { puts $f "  reg $p;" }
foreach o $outs { puts $f "  wire $o;" }
set conn {}; foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
puts $f "  acrosync_hv__$cell dut ([join $conn {, }]);"
puts $f "  initial begin"
foreach v $vec {
    set i 0
    foreach p $ins { puts -nonewline $f "    $p = [expr {($v >> ($n-1-$i)) & 1}];"; incr i }
    puts $f "    #[expr {$PERIOD*1e9}] \$display(\"[join [lrepeat [llength $outs] %b] { }]\"[join [concat {{}} $outs] ,]);"
}
puts $f "    \$finish;\n  end\nendmodule"
close $f
if {[catch {exec iverilog -o [file join $wd tb.vvp] $tb [file join $cdir $cell.v]} e]} { finish 0 "iverilog: $e" }
set exp [split [string trim [exec vvp -n [file join $wd tb.vvp]]] \n]
set exp [lsearch -all -inline -not -regexp $exp {finish|VCD}]
if {[llength $exp] != $nv} { finish 0 "Icarus gave [llength $exp] samples for $nv vectors" }

# --- compare, levels, delays
set bad 0; set worst_lvl ""; set worst_d 0.0; set msgs {}
for {set k 0} {$k < $nv} {incr k} {
    set ts [expr {($k+1) * $PERIOD - 0.2e-9}]
    set e [lindex $exp $k]
    foreach o $outs b $e {
        set v [at v($o) $ts]
        set got [expr {$v > $vp/2.0}]
        if {$got != $b} { incr bad; lappend msgs "vec $k $o=$got want $b" ; continue }
        if {$b && $v < $HI_FRAC*$vp} { incr bad; lappend msgs [format "vec %d %s high only %.3fV" $k $o $v] }
        if {!$b && $v > $LO_FRAC*$vp} { incr bad; lappend msgs [format "vec %d %s low at %.3fV" $k $o $v] }
        if {$k > 0 && $b != [lindex $exp [expr {$k-1}] [lsearch $outs $o]]} {
            set t0 [expr {$k * $PERIOD}]
            set tc [cross v($o) $t0 [expr {$t0 + $PERIOD}] [expr {$vp/2.0}]]
            if {$tc ne ""} {
                set dl [expr {$tc - ($t0 + $TRISE/2.0)}]
                if {$dl > $worst_d} { set worst_d $dl }
            }
        }
    }
}
set msg [format "%d vectors, %d mismatches, worst delay %.1f ps (10 fF, levels %g/%g VPWR)" \
    $nv $bad [expr {$worst_d*1e12}] $HI_FRAC $LO_FRAC]
if {$kind eq "tie"} {
    set o [lindex $outs 0]
    set v [at v($o) [expr {$tstop - 0.2e-9}]]
    set off [expr {$cell eq "tieh" ? ($vp - $v)*1e3 : $v*1e3}]
    set ok [expr {$bad == 0 && $off <= $TIE_MV}]
    finish $ok [format "%s=%.4fV, %.1f mV from its rail at %g uA (max %d mV); model %s" $o $v $off [expr {$TIE_I*1e6}] $TIE_MV [expr {$bad ? "MISMATCH" : "agrees"}]]
}
if {$bad} { append msg "; [join [lrange $msgs 0 3] {; }]" }
finish [expr {$bad == 0}] $msg
