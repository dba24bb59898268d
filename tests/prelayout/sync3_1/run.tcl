# sync3_1 pre-layout bench:  tclsh tests/prelayout/sync3_1/run.tcl
# (decks, checks and figures: see ../syncbench.tcl; about 6 min, two ngspice
# processes at a time).  Set NOSIM=1 to re-measure existing waveforms only.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
source [file join $here .. syncbench.tcl]
cd $here
syncbench sync3_1 3
