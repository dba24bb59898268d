# The licon-to-licon spacing in the rule table cut from 0.17 to 0.10 um
# (licon.2): the diffusion contact stacks are drawn too tight.  Between taps
# and in the abutment arrays both DRC tools must report it.
level 3
cell inv_1
rules {dict set acro::rules licon_space 0.10}
expect {
    magic_drc       {FAIL magic drc(full) [1-9]* errors -- *(licon.2)*}
    klayout_drc     {FAIL klayout sky130A_mr.drc * [1-9]* items -- *licon.2*}
    arr_magic_drc   {FAIL magic drc(full) [1-9]* errors -- *(licon.2)*}
    arr_klayout_drc {FAIL klayout sky130A_mr.drc * [1-9]* items -- *licon.2*}
}
