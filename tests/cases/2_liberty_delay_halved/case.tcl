# inv_1's A->Y cell_fall table halved in a copy of the committed tt Liberty:
# the off-grid re-simulation must disagree with it by more than 10 %.
level 2
view views/acrosync_hv__tt_025C_3v30_lv1v80.lib
halve {inv_1 Y A cell_fall}
check libcheck
corner tt
expect FAIL
