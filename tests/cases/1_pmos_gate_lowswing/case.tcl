# spff_se_1 with the X-keeper PMOS (source VPWR) gated by the 0..VDDL CLK pin.
level 1
check pmosgate
input bad.cdl
expect {FAIL acrosync_hv__spff_se_1: PMOS * has its gate on low-swing net 'clk'*}
