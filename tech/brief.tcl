# The brief's rows, written once as data: every cell, view, corner, use
# case, must-fail fault and next-release row the library promises, each with
# what proves it built.  flow/unmet.tcl lists in reports/unmet.txt every row
# whose proof does not hold on the build (and every target of
# reports/targets.txt marked NOT met); a row leaves the list only when its
# proof passes.  Rows already built stay here: should their check fail, they
# come back.
#
#   row ISSUE WHAT PROOF...     every condition of PROOF must hold:
#     cell C       C is in the Makefile's CELLS; its checks (DRC between taps
#                  and in arrays, LVS, tt/ss sims) and its view checks PASS
#     stage S      stage S of make test finished with none failed (BUILD/S.count)
#     res F        the result file BUILD/F exists and says PASS
#     case N       tests/cases/N exists and was caught (BUILD/cases/N.res),
#                  or for a stage's case, its result file F (res F)
#     lib CORNER   views/acrosync_hv__CORNER.lib is committed
#     file F       the file F is committed
#     make T       the Makefile has a target T
namespace eval acro::brief {
    variable rows {}
    proc row {issue what args} { variable rows; lappend rows [list $issue $what $args] }
}
namespace eval acro::brief {
# ---- the library so far (issues 2-9): built; listed so a broken one returns
foreach c {tap fill_1 fill_2 decap_4 tieh tiel inv_1 inv_4 buf_2 buf_8 clkbuf_4 nand2_1 nor2_1} {
    row 2 "cell $c" [list cell $c]
}
row 3 "views: LEF, tech LEF, Verilog" {file views/acrosync_hv.lef} {file views/acrosync_hv.tlef} {file views/acrosync_hv.v} {stage views}
foreach k {tt_025C_3v30_lv1v80 ss_025C_3v00_lv1v60 ff_025C_3v60_lv1v95} { row 3 "corner $k (Liberty)" [list lib $k] {stage views} }
foreach c {lsclk_1 lsbuf_1 spff_se_1 spff_diff_1 slls_1 cssa_1} { row 4 "cell $c" [list cell $c] }
row 4 "self-precharge margin and calm-data tables" {stage spmargin}
row 4 "fault: D and CLK swapped on spff_se_1 (LVS and simulation fail)" {case g_swap_spff_se_1}
row 4 "fault: the Q-to-NOR feedback cut (LVS and calm-data fail)" {case 2_spff_feedback_cut}
row 4 "fault: a low-swing net on a VPWR-sourced PMOS gate" {case 1_pmos_gate_lowswing}
foreach c {sync2_1 sync3_1} { row 5 "cell $c" [list cell $c] }
row 5 "metastability bench: tau, MTBF table, assertion" {stage meta}
row 6 "macro acrosync_x8 (and the sync3_1 variant)" {stage macro}
row 7 "energy bench against the rivals and the kit's flop" {stage energy}
row 8 "routed block on our SITE, and ORFS on our platform" {stage block} {stage orfs}
row 8 "stream-level abutment of every ordered pair" {stage abut}
row 9 "no kit cell copied (XOR)" {res xor.res}
# ---- this list and the house rules (issue 13)
row 13 "release gate: make release refuses while this list has rows" {make release} {stage house}
row 13 "house rules: .gitignore, paths, threads, counts, .ci/run" \
    {case 1_gitignore_def} {case 1_path_machine} {case 1_deck_threads_dropped} {case 1_limit_timeout} {case 1_limit_clock_compare} {case 1_ci_home_kept}
# ---- spff_se_1 on a VDDL clock front end (issue 14)
row 14 "spff_se_1 VDDL front end: 200 MHz test, 0 capture errors" {res spff_se_1/res/func200.res}
row 14 "low-swing rule: fault CLK on a VDDL-sourced PMOS gate" {case 1_pmos_clk_vddl_pmos}
row 14 "low-swing rule: fault D on a PMOS gate" {case 1_pmos_d_on_pmos}
row 14 "low-swing rule: fault 0..VDDL node on a VPWR-sourced PMOS" {case 1_pmos_low_on_vpwr_pmos}
row 14 "low-swing rule: 0..VDDL node on a VDDL-sourced PMOS passes" {case 1_pmos_low_on_vddl_pmos}
row 14 "energy bench headline: total energy per cycle" {res energy/res/total.res}
# ---- plain 3.3 V flops and the first logic cells (issue 15)
foreach c {dff_1 dffr_1 mux2_1 xor2_1} { row 15 "cell $c" [list cell $c] }
row 15 "use case: a block with more registers than rows closes" {res block/res/manyregs.res}
# ---- synchronisers on the new front end (issue 16)
row 16 "sync2_1/sync3_1 new front end: 200 MHz test, 0 errors" {res sync2_1/res/func200.res} {res sync3_1/res/func200.res}
row 16 "metastability bench converged in time step" {res meta/res/converge.res}
# ---- the macro on the new lanes and the conventional bank (issue 17)
row 17 "acrosync_x8 at 200 MHz (extracted, tt and ss)" {res macro/res/sim200_tt.res} {res macro/res/sim200_ss.res}
row 17 "macro acrosync_x8c: the conventional bank of our cells" {res macro/res/x8c_lvs.res} {file views/acrosync_x8c.lef}
row 17 "lane bench: reports/lane.txt (x8 beside x8c)" {file reports/lane.txt} {stage lane}
# ---- independent bench (issue 18)
row 18 "independent bench: every Liberty entry and figure" {stage indep}
row 18 "faults: damaged Liberty entries fail the independent bench" {res indep/res/damage.res}
# ---- gates at their limits, and the timing spec (issue 19)
row 19 "gates: cases just past and just inside every limit" {stage gates}
row 19 "timing spec checked against SDC, platform, Liberty" {file block/spec.tcl} {res spec/res/spec.res}
# ---- area (issue 20)
row 20 "fault: HVNTM band cut back one grid step (hvntm.2)" {res abut/res/dmg_abut_hvntm_band_cut.res}
# ---- next release: -40 C and 125 C corners (issue 21)
foreach k {tt_n40C_3v30_lv1v80 tt_125C_3v30_lv1v80 ss_n40C_3v00_lv1v60 ss_125C_3v00_lv1v60 ff_n40C_3v60_lv1v95 ff_125C_3v60_lv1v95} {
    row 21 "next release: corner $k" [list lib $k] {make temp-corners}
}
row 21 "next release: -40/125 C corners proven in make test" {stage temp}
# ---- next release: differential-SPFF lanes (issue 22)
row 22 "next release: spff_diff_1 VDDL front end, 200 MHz test" {res spff_diff_1/res/func200.res}
row 22 "next release: differential-SPFF lanes, acrosync_x8d" {res macro/res/x8d_lvs.res} {file views/acrosync_x8d.lef}
# ---- next release: the 5 V option (issue 23)
foreach k {tt_025C_5v00_lv1v80 ss_025C_4v50_lv1v60 ff_025C_5v50_lv1v95} {
    row 23 "next release: 5 V option, corner $k" [list lib $k] {make five-volt}
}
row 23 "next release: the 5 V option proven in make test" {stage fivevolt}
# ---- the logic cells synthesis reaches for (issue 24)
foreach c {nand3_1 nor3_1 a21oi_1 o21ai_1 xnor2_1 and2_1 or2_1 inv_2 buf_4 clkbuf_8 clkbuf_16 dly_1 dffe_1 dff_2} {
    row 24 "cell $c" [list cell $c]
}
# ---- flops that place like any cell; a 200-register block (issue 25)
row 25 "use case: a 200-register block of ours through ORFS" {file reports/blocks.txt} {stage blocks}
}
