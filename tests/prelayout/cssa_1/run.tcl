# cssa_1 pre-layout bench: tclsh tests/prelayout/cssa_1/run.tcl  (see ../ffbench.tcl)
# CKH comes from an lsclk_1 on its own supply VPL (its energy is reported apart).
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
source [file join $here .. ffbench.tcl]
cd $here
set r $PL(root)
ffbench cssa_1 [list $r/cells/cssa_1/cssa_1.cdl $r/cells/lsclk_1/lsclk_1.cdl] \
    "XDUT D DN CLK CKH Q QN VPD VGND acrosync_hv__cssa_1" \
    [list "XLS CLK CKH VPL VGND VDDL acrosync_hv__lsclk_1"] 1
