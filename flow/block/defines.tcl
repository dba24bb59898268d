# Verilog defines for block/block.v from a Liberty: ACRO_HAS_<cell> for every
# cell, ACRO_FLOPS when it holds a flip-flop group ('ff (').
#   tclsh flow/block/defines.tcl LIB       prints them (ORFS VERILOG_DEFINES)
#   source it and call acro_block_defines LIB   (flow/block/yosys.tcl)
proc acro_block_defines {lib} {
    set ch [open $lib]; set txt [read $ch]; close $ch
    set defs {}
    if {[regexp {\mff\s*\(} $txt]} { lappend defs -DACRO_FLOPS }
    foreach {- c} [regexp -all -inline {\mcell\s*\(\s*"?acrosync_hv__(\w+)} $txt] { lappend defs -DACRO_HAS_$c }
    return $defs
}
if {[info exists argv0] && [file tail $argv0] eq "defines.tcl"} { puts [join [acro_block_defines [lindex $argv 0]] " "] }
