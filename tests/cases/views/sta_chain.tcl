# OpenSTA: read one corner's Liberty and report the path a -> y.
read_liberty $::env(ACRO_LIB)
read_verilog $::env(ACRO_CASES)/sta_chain.v
link_design sta_chain
set_input_transition 0.15 [all_inputs]
set_load 0.030 [get_ports y]
set_input_delay 0 [get_ports {a b}]
set_output_delay 0 [get_ports y]
report_checks -from [get_ports a] -to [get_ports y] -unconstrained -fields {slew cap} -digits 2
