# Tap cells and the register column.
#
# acrosync_hv__tap (0.96 um) starts and ends every row and repeats at most
# 12 um apart (LU.2/LU.3 ask diffusion within 15 um of a tap), as in the
# library's abutment arrays.  Cells wider than the gap between two taps (the
# flip-flops and synchronisers: some carry tap columns of their own, the
# others are short enough to lean on a tap at each side) cannot be placed
# between such taps, so they are placed first, FIXED, in a register column at
# the left of the core: per row, tap | cell | tap | cell | tap ..., packed up
# to the widest such cell; the regular taps follow from the column's last tap.
# A row's cells take the row's orientation.  Deterministic (instances sorted
# by width, then name).  Used by flow/block/openroad.tcl and by ORFS (TAPCELL_TCL).
source [file join [file dirname [info script]] acro.tcl]
set _tap_pitch 12.0

proc acro_tap_plan {pitch} {
    set block [ord::get_db_block]
    set tap [[ord::get_db] findMaster [acro::t lib]__tap]
    if {$tap eq "NULL"} { error "tapcell: no master [acro::t lib]__tap in the LEF" }
    set tw [$tap getWidth]
    set P [acro::dbu $pitch]
    set long {}
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        if {[$m getType] eq "CORE" && [$m getWidth] > $P - $tw} {
            lappend long [list [$m getWidth] [$inst getName] $inst]
        }
    }
    set long [lsort -index 0 -integer -decreasing [lsort -index 1 $long]]
    set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
    set S [expr {$long eq {} ? 0 : [lindex $long 0 0]}]
    # widen the column until every long cell has a place
    while 1 {
        set plan {}; set left $long
        foreach r $rows {
            set x [[$r getBBox] xMin]; set lim [expr {$x + $tw + $S + $tw}]
            set cells {}
            while 1 {
                set k -1
                for {set i 0} {$i < [llength $left]} {incr i} {
                    if {$x + $tw + [lindex $left $i 0] + $tw <= $lim} { set k $i; break }
                }
                if {$k < 0} break
                lappend cells [lindex $left $k 2]
                set x [expr {$x + $tw + [lindex $left $k 0]}]
                set left [lreplace $left $k $k]
            }
            lappend plan $r $cells
        }
        if {$left eq {}} break
        if {$S > [[lindex $rows 0] getBBox] dx]} {
            error "tapcell: [llength $left] wide cells do not fit in a register column (core too small; lower ACRO_UTIL)"
        }
        incr S [lindex $long 0 0]
    }
    set nt 0; set nl 0
    foreach {r cells} $plan {
        set bb [$r getBBox]; set o [$r getOrient]
        set x [$bb xMin]; set y [$bb yMin]; set xe [$bb xMax]
        set put [list apply {{inst x y o} {
            $inst setOrient $o; $inst setLocation $x $y; $inst setPlacementStatus "FIRM"
        }}]
        set last $x
        {*}$put [odb::dbInst_create $block $tap TAP_[incr nt]] $x $y $o
        set x [expr {$x + $tw}]
        foreach inst $cells {
            {*}$put $inst $x $y $o; incr nl
            set x [expr {$x + [[$inst getMaster] getWidth]}]
            set last $x
            {*}$put [odb::dbInst_create $block $tap TAP_[incr nt]] $x $y $o
            set x [expr {$x + $tw}]
        }
        # the rest of the row up to the end tap at xe - tw: n equal steps,
        # each rounded up to the site, so no gap exceeds the pitch
        set span [expr {$xe - $tw - $last}]
        if {$span >= $tw} {
            set site [$r getSpacing]
            set n [expr {($span + $P - 1) / $P}]
            set step [expr {(($span + $n - 1) / $n + $site - 1) / $site * $site}]
            if {$span - ($n - 1) * $step < $tw} { error "tapcell: row [$r getName]: taps do not fit at a pitch of $pitch um" }
            for {set i 1} {$i < $n} {incr i} {
                {*}$put [odb::dbInst_create $block $tap TAP_[incr nt]] [expr {$last + $i * $step}] $y $o
            }
            {*}$put [odb::dbInst_create $block $tap TAP_[incr nt]] [expr {$xe - $tw}] $y $o
        }
    }
    puts "tapcell: $nt taps, $nl wide cells in a register column [format %.2f [expr {($S + 2*$tw) / double([acro::dbu 1])}]] um wide"
}
acro_tap_plan $_tap_pitch
