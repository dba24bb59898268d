# slls_1 pre-layout bench: tclsh tests/prelayout/slls_1/run.tcl  (see ../ffbench.tcl)
# energy column "VDDL" is the master latch's supply.
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
source [file join $here .. ffbench.tcl]
cd $here
ffbench slls_1 [list $PL(root)/cells/slls_1/slls_1.cdl] \
    "XDUT D CLK Q VPD VGND VDDL acrosync_hv__slls_1" {} 0
