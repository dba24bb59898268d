# lsbuf_1 pre-layout bench: tclsh tests/prelayout/lsbuf_1/run.tcl  (see ../lsbench.tcl)
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
source [file join $here .. lsbench.tcl]
cd $here
lsbench lsbuf_1 30e-15 0.6e-9
