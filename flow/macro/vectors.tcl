# Random vectors for the acrosync_x8 post-layout simulation (tclsh).
#   tclsh flow/macro/vectors.tcl SEED CYCLES > tests/cases/macro_vectors/vectors.txt
# One line per clock cycle k: the 8 data bits D[0] .. D[7] (lane 0 first)
# that are on the D pins at rising CLK edge k.  Seeded LCG (the one of
# flow/sim.tcl, same numbers on every Tcl): per lane, runs of 1..5 equal bits
# (a bit flips with probability 2/3 at the end of a run), so every lane sees
# isolated pulses, repeats (calm cycles) and both transitions; lane 0 starts
# with a fixed prefix holding every transition pair and runs of 3.
lassign $argv seed n
if {![string is integer -strict $seed] || ![string is integer -strict $n] || $n < 1} {
    puts stderr "usage: tclsh flow/macro/vectors.tcl SEED CYCLES"; exit 2
}
set ::lcg [expr {$seed & 0x7fffffff}]
proc lcg {m} { set ::lcg [expr {($::lcg * 1103515245 + 12345) & 0x7fffffff}]; return [expr {($::lcg >> 16) % $m}] }
set lanes {}
for {set i 0} {$i < 8} {incr i} {
    set b [expr {$i & 1}]
    set s [expr {$i ? {} : {0 0 0 1 1 1 0 1 0 0 1 1 0}}]
    while {[llength $s] < $n} {
        set b [expr {[lcg 3] ? !$b : $b}]
        set r [expr {1 + [lcg 5]}]
        for {set j 0} {$j < $r && [llength $s] < $n} {incr j} { lappend s $b }
    }
    lappend lanes $s
}
puts "# acrosync_x8 vectors: seed $seed, $n cycles, 8 lanes; columns D\[0\]..D\[7\] at CLK edge k"
puts "# written by: tclsh flow/macro/vectors.tcl $seed $n"
for {set k 0} {$k < $n} {incr k} {
    set l ""
    foreach s $lanes { append l [lindex $s $k] }
    puts $l
}
