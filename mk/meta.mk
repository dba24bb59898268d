# Metastability bench (issue 5): tau, T0, MTBF of the synchronisers, minimum
# D-to-Q of the level-converting flip-flops and the kit's dfxtp_1 --
# bench/meta/meta.tcl (one ngspice session per unit and corner, in parallel
# under make -j), bench/meta/report.tcl (tables, assertion).
#   make stage-meta   regenerate into $(B)/meta/ and compare with the committed
#                     reports/meta.txt; the assertion (sync Q out of the
#                     30..70 % band at its sampling edge with D at the worst
#                     offsets); two damaged cases (tests/cases/meta_*)
#   make meta-bless   copy the regenerated report over the committed one
STAGES    += meta
META      := $(B)/meta
META_UNITS := spff_se_1 spff_diff_1 slls_1 cssa_1 dfxtp_1 sync2_1 sync3_1 static
META_CORNERS := tt ss
META_SRC  := bench/meta/meta.tcl bench/meta/ng.tcl bench/meta/netmap.tcl tech/corners.tcl
META_KIT   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# the cell a unit runs on (static: the static stage of sync2_1)
meta_cell = $(if $(filter static,$(1)),sync2_1,$(1))
meta_net  = $(if $(filter dfxtp_1,$(1)),$(META_KIT),$(B)/$(call meta_cell,$(1))/chk/tt_$(call meta_cell,$(1))_flat.pex.spice)
meta_dep  = $(if $(filter dfxtp_1,$(1)),,$(B)/$(call meta_cell,$(1))/chk/tt_$(call meta_cell,$(1)).gds $(SRC)/$(call meta_cell,$(1))/$(call meta_cell,$(1)).cdl)
meta_cdl  = $(if $(filter dfxtp_1,$(1)),,$(abspath $(SRC)/$(call meta_cell,$(1))/$(call meta_cell,$(1)).cdl))
META_DAT  := $(foreach u,$(META_UNITS),$(foreach k,$(META_CORNERS),$(META)/$(u)_$(k).dat))
META_RES  := $(foreach r,table assert damage_report damage_sync,$(META)/res/$(r).res)

define META_RULES
$(META)/$(1)_$(2).dat: $(call meta_dep,$(1)) $(META_SRC) | $(B)/.env
	@mkdir -p $(META)
	@tclsh bench/meta/meta.tcl $(abspath $(META)) $(1) $(2) $(abspath $(call meta_net,$(1))) $(call meta_cdl,$(1)) > $(META)/$(1)_$(2).log 2>&1 \
	  || { tail -5 $(META)/$(1)_$(2).log; exit 1; }
	@tail -1 $(META)/$(1)_$(2).log
endef
$(foreach u,$(META_UNITS),$(foreach k,$(META_CORNERS),$(eval $(call META_RULES,$(u),$(k)))))

$(META)/meta.txt: $(META_DAT) bench/meta/report.tcl bench/meta/assert.tcl
	@tclsh bench/meta/report.tcl $(META) $@ $(META)/assert.txt
# (a committed file that is missing is reported by the compare, not by make)
$(META)/res/table.res: $(META)/meta.txt $(wildcard reports/meta.txt) bench/meta/compare.tcl
	@tclsh bench/meta/compare.tcl text reports/meta.txt $(META)/meta.txt $@
$(META)/res/assert.res: $(META)/meta.txt
	@mkdir -p $(@D) && cp $(META)/assert.txt $@ && echo "assert $$(cut -c1-160 $@)"
# damaged cases: a number of the committed report changed; a sync without the
# regeneration of its static stage
$(META)/res/damage_report.res: $(META)/meta.txt $(wildcard reports/meta.txt) tests/cases/meta_number_changed/case.tcl bench/meta/compare.tcl
	@tclsh bench/meta/compare.tcl damage tests/cases/meta_number_changed $(META)/meta.txt $@
$(META)/res/damage_sync.res: tests/cases/meta_sync_regen_cut/case.tcl bench/meta/damage.tcl bench/meta/assert.tcl $(META_SRC) $(B)/sync2_1/chk/tt_sync2_1.gds
	@ACRO_BUILD=$(abspath $(B)) tclsh bench/meta/damage.tcl tests/cases/meta_sync_regen_cut $(abspath $(META))/dmg $@

stage-meta:
	@$(MAKE) --no-print-directory -k $(META_RES) || true
	@tclsh flow/check.tcl tally $(B)/meta.count $(META_RES)

meta-bless: $(META)/meta.txt
	@mkdir -p reports && cp $(META)/meta.txt reports/meta.txt && echo "meta: reports/meta.txt written from $(META)"

.PHONY: stage-meta meta-bless
