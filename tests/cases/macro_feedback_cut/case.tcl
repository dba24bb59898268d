# acrosync_x8 with the Q-to-NOR conditional-capture feedback cut in every
# lane (as tests/cases/2_spff_feedback_cut on spff_se_1): the QI input of
# WS = NOR(N6, QI) in the sync2_1 first stage is tied off (gate on VGND), so
# the sampling path stays open while the stored value is already 1.  LVS
# against the good macro CDL must fail; the simulation must see the first
# stage's X discharged in calm D=1 cycles (redundant transitions).
cell    sync2_1
map     {{{g QI 0.47 1.335}} {{g VGND 0.47 1.335}}}
cycles  12
expect  {lvs {FAIL netgen: final '?*'* mismatch *} sim redundant}
