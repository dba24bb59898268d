# acrosync_hv block: one clock on the 1.8 V clk pin (it reaches the 3.3 V side
# through lsclk_1); inputs and outputs timed against it.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_transition 0.15 [get_clocks clk]
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_input_transition 0.15 [all_inputs]
set_output_delay 2.0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]
# ckh is the forwarded 3.3 V clock, not data
set_false_path -to [get_ports ckh]
# a2, a3: asynchronous inputs into the synchronisers (issue 5): not timed
foreach p {a2 a3} { if {[llength [get_ports -quiet $p]]} { set_false_path -from [get_ports $p] } }
