# The licon-to-licon spacing in the rule table cut from 0.17 to 0.10 um
# (licon.2): the diffusion contact stacks are drawn too tight.  Between taps
# and in the abutment arrays both DRC tools must report it.
level 3
cell inv_1
rules {dict set acro::rules licon_space 0.10}
expect {magic_drc FAIL klayout_drc FAIL arr_magic_drc FAIL arr_klayout_drc FAIL}
