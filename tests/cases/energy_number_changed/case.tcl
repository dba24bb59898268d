# Damaged case of the energy stage (mk/energy.mk, run by bench/energy/compare.tcl
# damage): one number of the committed tt table -- spff_se_1's VDDL-side energy
# at 0 % activity -- raised by 0.01 fJ in a copy; the compare with the
# regenerated table must FAIL, and at that line.
report  reports/energy_tt.txt
section {VDDL-side energy per cycle}
cell    spff_se_1
column  3
delta   0.01
expect  FAIL
