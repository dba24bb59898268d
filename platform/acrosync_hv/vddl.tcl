# VDDL hook-up: a via2 (the kit's M2M3_PR) from the row's met3 VDDL strap onto
# the met2 VDDL pin of every placed cell that has one.  Run after the last
# placement change (ORFS: PRE_DETAIL_ROUTE_TCL), before detailed routing.
source [file join [file dirname [info script]] acro.tcl]
proc acro_vddl_vias {} {
    set block [ord::get_db_block]
    set tech  [[ord::get_db] getTech]
    set via   [$tech findVia M2M3_PR]
    set net   [$block findNet VDDL]
    if {$net eq "NULL" || $via eq "NULL"} { error "vddl: no VDDL net or no M2M3_PR via" }
    set sw [lindex [$net getSWires] 0]
    set n 0
    foreach it [$net getITerms] {
        set inst [$it getInst]
        set xf [$inst getTransform]
        foreach mp [[$it getMTerm] getMPins] {
            foreach box [$mp getGeometry] {
                if {[[$box getTechLayer] getName] ne "met2"} continue
                set p [odb::new_Point [expr {([$box xMin] + [$box xMax]) / 2}] \
                                      [expr {([$box yMin] + [$box yMax]) / 2}]]
                $xf apply $p
                set x [$p getX]; set y [$p getY]
                odb::dbSBox_create $sw $via $x $y STRIPE
                incr n
            }
        }
    }
    puts "vddl: $n via2 from the met3 strap onto VDDL pins"
    return $n
}
acro_vddl_vias
