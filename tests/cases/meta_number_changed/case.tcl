# Damaged case of the metastability stage (mk/meta.mk, bench/meta/compare.tcl
# damage): the static stage's tau at tt in a copy of the committed report
# raised by 0.1 ps; the compare with the regenerated report must FAIL, and at
# that line.
report  reports/meta.txt
line    {^static +Q 70/30}
field   8
delta   0.1
expect  FAIL
