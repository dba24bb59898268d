# spff_se_1 with its *.LOWSWING line dropped and the X-keeper PMOS (source
# VPWR) gated by the 0..VDDL CLK pin: the cell's interface (cell.tcl lowswing
# D CLK) still seeds the check, and the missing line is itself a finding.
level 1
check pmosgate
cell spff_se_1
input bad.cdl
expect {FAIL acrosync_hv__spff_se_1: PMOS * has its gate on low-swing net 'clk'*}
