# spff_se_1 with the Q-to-NOR conditional-capture feedback cut: the QI input
# of WS = NOR(N6, QI) is tied off (gate on VGND), so the sampling path stays
# open while Q is already 1.  LVS must fail, and the calm-data check must see
# X discharged (and precharged again) in calm D=1 cycles.
level 2
cell spff_se_1
map layout.tcl {{{g QI 0.47 1.335}} {{g VGND 0.47 1.335}}}
expect {lvs {FAIL netgen: no unique match mismatch*} spmargin {FAIL spmargin spff_se_1: *calm D=1: [1-9]* redundant transitions on X*}}
