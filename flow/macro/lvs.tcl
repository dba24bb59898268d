# netgen (netgen -batch source flow/macro/lvs.tcl): the macro extracted by
# Magic (hierarchical, ext2spice lvs) against the hand-written macro CDL, each
# cell from its own hand-written CDL.
#   ACRO_LAYOUT  TOP.lvs.spice     ACRO_TOP     macro subckt name
#   ACRO_CDL     macro CDL first, then the cells' CDL files
#   ACRO_SETUP   kit netgen setup  ACRO_REPORT  netgen report file
set lay [readnet spice $env(ACRO_LAYOUT)]
set cdl $env(ACRO_CDL)
set sch [readnet spice [lindex $cdl 0]]
foreach f [lrange $cdl 1 end] { readnet spice $f $sch }
lvs "$lay $env(ACRO_TOP)" "$sch $env(ACRO_TOP)" $env(ACRO_SETUP) $env(ACRO_REPORT)
