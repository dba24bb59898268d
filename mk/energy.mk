# Clock/data energy bench (issue 7): SPFF against slls_1, cssa_1 (+ lsclk_1)
# and the kit's sky130_fd_sc_hd__dfxtp_1 -- bench/energy/energy.tcl.
#   make stage-energy   regenerate into $(B)/energy/ and compare with the
#                       committed reports/energy_{tt,ss}.txt, docs/img/energy_vddl.png
#   make energy-bless   copy the regenerated ones over the committed ones
#   make energy-fixture re-cut tests/fixtures/paper_table1.txt from the paper's text
# A cell of EN_CELLS that is not in CELLS yet (no layout) is simulated from a
# stand-in wrapping its CDL (marked STAND-IN in the table); once it is in CELLS
# its extracted netlist $(B)/<cell>/chk/tt_<cell>_flat.pex.spice is used.
STAGES   += energy
EN_CELLS := spff_se_1 spff_diff_1 slls_1 cssa_1 lsclk_1
EN       := $(B)/energy
en_net = $(if $(filter $(1),$(CELLS)),$(B)/$(1)/chk/tt_$(1)_flat.pex.spice,$(EN)/standin/$(1)/chk/tt_$(1)_flat.pex.spice)
en_dep = $(if $(filter $(1),$(CELLS)),$(B)/$(1)/chk/tt_$(1).gds,$(EN)/standin/$(1)/chk/tt_$(1)_flat.pex.spice)
EN_SRC := bench/energy/energy.tcl bench/energy/netcount.tcl bench/energy/png.tcl tech/corners.tcl tests/fixtures/paper_table1.txt
EN_RES := $(foreach r,table_tt table_ss plot target fixture damage,$(EN)/res/$(r).res)

define EN_STANDIN
$(EN)/standin/$(1)/chk/tt_$(1)_flat.pex.spice: $(SRC)/$(1)/$(1).cdl bench/energy/standin.tcl
	@tclsh bench/energy/standin.tcl $$@ $(SRC)/$(1)/$(1).cdl
endef
$(foreach c,$(filter-out $(CELLS),$(EN_CELLS)),$(eval $(call EN_STANDIN,$(c))))

$(EN)/.stamp: $(EN_SRC) $(foreach c,$(EN_CELLS),$(call en_dep,$(c)))
	@mkdir -p $(EN)
	@tclsh bench/energy/energy.tcl $(EN) $(foreach c,$(EN_CELLS),$(c)=$(call en_net,$(c))) > $(EN)/bench.log 2>&1 \
	  || { tail -20 $(EN)/bench.log; exit 1; }
	@touch $@

# (a committed file that is missing is reported by the compare, not by make)
$(EN)/res/table_tt.res: $(EN)/.stamp $(wildcard reports/energy_tt.txt) bench/energy/compare.tcl
	@tclsh bench/energy/compare.tcl text reports/energy_tt.txt $(EN)/energy_tt.txt $@
$(EN)/res/table_ss.res: $(EN)/.stamp $(wildcard reports/energy_ss.txt) bench/energy/compare.tcl
	@tclsh bench/energy/compare.tcl text reports/energy_ss.txt $(EN)/energy_ss.txt $@
$(EN)/res/plot.res: $(EN)/.stamp $(wildcard docs/img/energy_vddl.png) bench/energy/compare.tcl
	@tclsh bench/energy/compare.tcl png docs/img/energy_vddl.png $(EN)/energy_vddl.png $@
# the target of the issue: spff_se_1 VDDL-side energy at 0 % <= dfxtp_1 clock energy / 3 (tt)
$(EN)/res/target.res: $(EN)/.stamp
	@mkdir -p $(@D) && cp $(EN)/energy_target.res $@ && echo "target $$(cat $@)"
# the fixture equals a fresh cut from the paper's text in ../shared/seeds
# (beside the repository, as on every machine of the project and in CI);
# without the seed the case fails, naming the folder it looked in
EN_SEED := $(abspath ../shared/seeds/000_1c3107e647fcb861.txt)
$(EN)/res/fixture.res: tests/fixtures/make_table1.sh tests/fixtures/paper_table1.txt bench/energy/compare.tcl $(wildcard $(EN_SEED))
	@mkdir -p $(@D); rm -f $@; if sh tests/fixtures/make_table1.sh $(EN_SEED) > $(EN)/paper_table1.txt 2> $(EN)/fixture.log; then \
	  tclsh bench/energy/compare.tcl text tests/fixtures/paper_table1.txt $(EN)/paper_table1.txt $@; \
	else echo "FAIL fixture not re-cut: $$(cat $(EN)/fixture.log) (the paper's text belongs in $(dir $(EN_SEED)))" > $@; cat $@; fi
# damaged case: a committed number changed must fail the compare
$(EN)/res/damage.res: $(EN)/.stamp $(wildcard reports/energy_tt.txt) tests/cases/energy_number_changed/case.tcl bench/energy/compare.tcl
	@tclsh bench/energy/compare.tcl damage tests/cases/energy_number_changed $(EN) $@

stage-energy:
	@$(MAKE) --no-print-directory -k $(EN_RES) || true
	@tclsh flow/check.tcl tally $(B)/energy.count $(EN_RES)

energy-bless: $(EN)/.stamp
	@mkdir -p reports docs/img
	@cp $(EN)/energy_tt.txt $(EN)/energy_ss.txt reports/ && cp $(EN)/energy_vddl.png docs/img/
	@echo "energy: reports/energy_tt.txt, reports/energy_ss.txt, docs/img/energy_vddl.png written from $(EN)"

energy-fixture:
	@sh tests/fixtures/make_table1.sh > tests/fixtures/paper_table1.txt && echo "energy: tests/fixtures/paper_table1.txt re-cut"

.PHONY: stage-energy energy-bless energy-fixture
