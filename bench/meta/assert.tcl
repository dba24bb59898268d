# The acceptance assertion of the metastability bench: with D at the worst
# offsets found (both ends of the final bisection bracket, s* -+ half its
# width, in each data direction) a synchroniser's Q must not sit between 30 %
# and 70 % of VPWR at its sampling edge (the edge after the one where Q changes).
#   meta_assert DAT -> {ok msgs}   (DAT: the dict bench/meta/meta.tcl wrote)
proc meta_assert {r} {
    if {[dict exists $r error]} { return [list 0 [list "[dict get $r unit] [dict get $r corner]: [dict get $r error]"]] }
    set vp [dict get $r vp]; set ok 1; set msgs {}
    # both data directions, and any other the bench bracketed: an empty or
    # partial 'worst' must not leave nothing to judge
    set dirs [lsort -unique [concat r f [dict keys [dict get $r lo]] [dict keys [dict get $r worst]]]]
    set miss {}
    foreach d $dirs {
        foreach end {hi lo} {
            if {![dict exists $r worst $d $end] || ![dict exists $r $end $d]} { lappend miss "D $d $end end" }
        }
    }
    if {$miss ne {}} { return [list 0 [list "[dict get $r unit] [dict get $r corner]: no worst offset at [join $miss {, }]"]] }
    foreach d $dirs {
        set ss [expr {([dict get $r lo $d] + [dict get $r hi $d])/2.0}]
        foreach end {hi lo} {
            lassign [dict get $r worst $d $end] s v
            set in [expr {$v > 0.3*$vp && $v < 0.7*$vp}]
            if {$in} { set ok 0 }
            lappend msgs [format "%s %s D %s s*%+.1es: Q %.3f V%s" [dict get $r unit] [dict get $r corner] $d [expr {$s - $ss}] $v [expr {$in ? " IN THE 30..70 % BAND" : ""}]]
        }
    }
    return [list $ok $msgs]
}
