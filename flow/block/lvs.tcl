# netgen (netgen -batch source flow/block/lvs.tcl): the block extracted from
# the merged GDS against the routed Verilog netlist (with supplies), each
# cell from its hand-written CDL.
#   ACRO_LAYOUT  Magic's block.lvs.spice     ACRO_VERILOG  routed block_pg.v
#   ACRO_CDL     list of CDL files           ACRO_SETUP    kit netgen setup
#   ACRO_REPORT  netgen report file
set lay [readnet spice $env(ACRO_LAYOUT)]
set sch [readnet verilog $env(ACRO_VERILOG)]
foreach cdl $env(ACRO_CDL) { readnet spice $cdl $sch }
lvs "$lay block" "$sch block" $env(ACRO_SETUP) $env(ACRO_REPORT)
