# Damaged case of the metastability stage (mk/meta.mk, bench/meta/damage.tcl):
# sync2_1 without the regeneration of its static stage -- the master's
# clocked feedback (gate MB2 onto M2) and the slave keeper (gate SB2 onto S2)
# removed from a copy of the extracted netlist.  The bench bisects D onto the
# metastable point again; stage 2 can no longer resolve the marginal QB it
# samples, so Q must sit in the 30..70 % band at its sampling edge and the
# assertion must FAIL.
unit    sync2_1
corner  tt
cut     {{MB2 M2} {SB2 S2}}
expect  FAIL
