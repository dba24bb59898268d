# spff_se_1 with the Q-to-window conditional-capture feedback cut: the QB gate
# on the lowest NMOS of both sampling fingers X-D-CKW-QB is tied to VPWR (the
# B3 equivalent of the old NOR input tied off), so the sampling path opens in
# every window while Q is already 1.  LVS must fail, and the calm-data check
# must see X discharged (and precharged again) in calm D=1 cycles.
level 2
cell spff_se_1
map layout.tcl {{{g QB 0.75 0}} {{g VPWR 0.75 0}}}
expect {lvs FAIL spmargin FAIL}
