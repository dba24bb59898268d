# Yosys (yosys -c): synthesise block/block.v onto our tt Liberty only.
#   ACRO_LIB   the tt Liberty (views/acrosync_hv__tt_*.lib)
#   ACRO_SRC   the design (block/block.v)      ACRO_OUT  output folder
# Writes ACRO_OUT/block_synth.v and ACRO_OUT/synth_stat.txt.  Defines for
# block.v: ACRO_HAS_<cell> for every cell of the Liberty, ACRO_FLOPS when it
# holds flip-flop groups ('ff (').
set lib $::env(ACRO_LIB)
set out $::env(ACRO_OUT)
source [file join [file dirname [info script]] defines.tcl]
set defs [acro_block_defines $lib]
set flops [expr {"-DACRO_FLOPS" in $defs}]
# cells Yosys must not use on its own: level shifters (a buffer function with
# a 1.8 V input), the clock buffer (CTS and the wrapper place it), physical cells
set keep {acrosync_hv__lsbuf_1 acrosync_hv__lsclk_1 acrosync_hv__clkbuf_4}
set du {}
foreach c $keep { lappend du -dont_use $c }

yosys read_liberty -lib $lib
yosys read_verilog {*}$defs $::env(ACRO_SRC)
yosys synth -top block -flatten
yosys opt_clean -purge
yosys hilomap -singleton -hicell acrosync_hv__tieh HI -locell acrosync_hv__tiel LO
if {$flops} { yosys dfflibmap -liberty $lib {*}$du }
yosys abc -liberty $lib {*}$du
yosys opt_clean -purge
# no assign statements in the netlist OpenROAD reads (ports stay buses, so
# the DEF pins and the Verilog name the bits alike: c[0])
yosys setundef -zero
yosys insbuf -buf acrosync_hv__buf_2 A X
yosys opt_clean -purge
yosys check -assert
yosys tee -o $out/synth_stat.txt stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/block_synth.v
set ch [open $out/synth_flops.txt w]; puts $ch $flops; close $ch
