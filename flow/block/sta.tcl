# OpenSTA (sta -no_init -no_splash -exit flow/block/sta.tcl): the routed
# block with parasitics extracted from it (OpenRCX SPEF), on our tt Liberty.
#   ACRO_LIB ACRO_NETLIST ACRO_SPEF ACRO_SDC
read_liberty $::env(ACRO_LIB)
read_verilog $::env(ACRO_NETLIST)
link_design block
read_sdc $::env(ACRO_SDC)
read_spef $::env(ACRO_SPEF)
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated
# output pins left open (CTS dummy loads, an unused QN): no net, so nothing
# to annotate; listed so the check can tell them from a net without parasitics
set open_outs {}
foreach p [get_pins -hierarchical *] {
    if {[get_property $p direction] eq "output" && [get_nets -quiet -of_objects $p] in {{} NULL}} {
        lappend open_outs [get_full_name $p]
    }
}
puts "Open output pins: [lsort $open_outs]"
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
