# Stand-in for the extracted netlist of a cell not yet laid out (tclsh):
#   tclsh bench/energy/standin.tcl OUT.pex.spice CELL.cdl
# writes a netlist of the extractor's form (subckt tt_<cell>_flat, CDL port
# order) that includes the CDL where it lies; its first line marks it STAND-IN,
# which energy.tcl prints in the table.
lassign $argv out cdl
set cdl [file normalize $cdl]
set f [open $cdl]; set t [read $f]; close $f
if {![regexp -line -nocase {^\.SUBCKT\s+(\S+)\s+(.*)$} $t -> sub ports]} { error "standin: no .SUBCKT in $cdl" }
regsub {^acrosync_hv__} $sub {} cell
file mkdir [file dirname $out]
set f [open $out w]
puts $f "* STAND-IN for the extracted netlist of $cell: its CDL, no parasitics"
puts $f ".include $cdl"
puts $f ".subckt tt_${cell}_flat $ports"
puts $f "Xcell $ports $sub"
puts $f ".ends"
close $f
