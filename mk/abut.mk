# Stage 'abut': stream-level abutment.  The cells' built GDS files alone,
# placed by KLayout (pure GDS instancing, no Magic: what Magic adds in a
# parent when it writes a hierarchy plays no part, as in a GDS merged by
# KLayout or OpenROAD/ORFS def2stream) in abutted rows -- every ordered pair
# side by side, every pair in flipped contact (N|FN, FN|N), rows as drawn and
# MX-mirrored sharing rails, a tap at least every 12 um -- and the kit's
# sky130A_mr.drc (feol beol offgrid) on the one layout: zero items.
#   flow/abut.py builds the layout, flow/abut.tcl runs and judges it;
#   $(B)/abut/good/pairs.txt names the abutment of every item.
# Damaged cases tests/cases/abut_*/case.tcl: a cell's generated layer pulled
# in from its edges (the fault this check exists for) must fail.
STAGES   += abut
AB       := $(B)/abut
AB_GDS    = $(foreach c,$(CELLS),$(B)/$(c)/$(LIB)__$(c).gds)
AB_CASES := $(sort $(wildcard tests/cases/abut_*))
AB_RES    = $(AB)/res/abut.res $(foreach c,$(AB_CASES),$(AB)/res/dmg_$(notdir $(c)).res)
AB_SRC    = flow/abut.py flow/abut.tcl flow/check.tcl $(KDECK)

.PHONY: stage-abut abut
abut: stage-abut
stage-abut: $(AB_RES)
	@tclsh flow/check.tcl tally $(B)/abut.count $(AB_RES)

$(AB)/res/abut.res: $(AB_GDS) $(AB_SRC) | $(B)/.env
	@tclsh flow/abut.tcl good $(abspath $(AB)/good) $(abspath $@) $(abspath $(AB_GDS))
$(AB)/res/dmg_%.res: tests/cases/%/case.tcl $(AB_GDS) $(AB_SRC) | $(B)/.env
	@tclsh flow/abut.tcl damage tests/cases/$* $(abspath $(AB)/$*) $(abspath $@) $(abspath $(AB_GDS))
