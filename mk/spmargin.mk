# Self-precharge margin and calm-data check of the SPFF cells (issue 4), on the
# extracted netlists at tt/ss/ff and VDDL 3.3 ... 1.65 V.  The committed
# tables reports/spmargin_<cell>.txt must equal the regenerated ones;
# `make spmargin-bless` copies the regenerated ones over them.
SPCELLS := spff_se_1 spff_diff_1
STAGES  += spmargin

define SPMARGIN_RULES
$(B)/$(1)/spmargin.run: $(B)/$(1)/chk/tt_$(1).gds flow/spmargin.tcl tech/corners.tcl
	@mkdir -p $(B)/$(1)/res
	@tclsh flow/spmargin.tcl $(1) $(abspath $(B)) $(B)/$(1)/spmargin_$(1).txt > $(B)/$(1)/spmargin.log 2>&1; rc=$$$$?; \
	  if [ $$$$rc -ne 0 ]; then echo "FAIL spmargin $(1): $$$$({ grep -m3 '^FAIL ' $(B)/$(1)/spmargin.log || tail -2 $(B)/$(1)/spmargin.log; } | tr '\n' ' ')" > $$@; \
	  else echo PASS > $$@; fi
$(B)/$(1)/res/spmargin.res: $(B)/$(1)/spmargin.run $(wildcard reports/spmargin_$(1).txt)
	@if grep -q ^FAIL $$<; then cp $$< $$@; \
	  elif ! cmp -s $(B)/$(1)/spmargin_$(1).txt reports/spmargin_$(1).txt; then echo "FAIL spmargin $(1): table differs from reports/spmargin_$(1).txt (make spmargin-bless after review)" > $$@; \
	  else echo "PASS spmargin $(1): every margin > 0, calm D=1/D=0 without redundant transitions; equals reports/spmargin_$(1).txt" > $$@; fi; \
	  head -1 $$@
endef
$(foreach c,$(SPCELLS),$(eval $(call SPMARGIN_RULES,$(c))))

stage-spmargin: $(foreach c,$(SPCELLS),$(B)/$(c)/res/spmargin.res)
	@tclsh flow/check.tcl tally $(B)/spmargin.count $^
spmargin-bless: $(foreach c,$(SPCELLS),$(B)/$(c)/spmargin.run)
	@mkdir -p reports && for c in $(SPCELLS); do cp $(B)/$$c/spmargin_$$c.txt reports/; done; echo "spmargin: reports/ updated"
.PHONY: stage-spmargin spmargin-bless
