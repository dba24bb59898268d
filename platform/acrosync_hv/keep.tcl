# Keep the cells a design instantiates by name: ORFS removes buffers
# (remove_buffers in floorplan with REMOVE_ABC_BUFFERS, and in timing-driven
# global placement) and resizes cells; an output driver the RTL places on
# purpose (block/block.v: buf_8 on `match`) would be dropped.  Every instance
# whose name matches a glob pattern of ACRO_DONT_TOUCH is marked dont_touch
# in the database (kept through every later stage).  ORFS: PRE_FLOORPLAN_TCL.
proc acro_keep {pats} {
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        set name [$inst getName]
        foreach p $pats {
            if {[string match $p $name]} { $inst setDoNotTouch 1; incr n; break }
        }
    }
    puts "keep: $n instances dont_touch ([join $pats { }])"
    if {[llength $pats] && $n == 0} { error "keep: no instance matches ACRO_DONT_TOUCH ($pats)" }
    return $n
}
if {[info exists ::env(ACRO_DONT_TOUCH)]} { acro_keep $::env(ACRO_DONT_TOUCH) }
