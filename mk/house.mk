# Stage 'house' (issue 13): the house rules that need a make of their own --
# a wrong kit and a missing tool stop make before it writes anything, the
# paper-table fixture fails without its seed, and make release refuses while
# reports/unmet.txt holds a row and proceeds on a copy whose list is empty.
# flow/house.tcl runs each in a copy of the tree under $(B)/house/work.
STAGES  += house
HS      := $(B)/house
HS_RES  := $(foreach r,wrongkit notool fixture_noseed release_refuses release_proceeds release_here,$(HS)/res/$(r).res)

.PHONY: stage-house house
house: stage-house
stage-house:
	@rm -rf $(HS)/res && mkdir -p $(HS)
	@tclsh flow/house.tcl $(abspath $(HS))/work $(abspath $(HS))/res > $(HS)/house.out 2>&1 || tail -5 $(HS)/house.out
	@tclsh flow/check.tcl tally $(B)/house.count $(HS_RES)
