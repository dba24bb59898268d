# acrosync_hv -- the row template.  Every value is derived from tech/rules.tcl
# or is a named template choice stated here.  Units: micrometres.
source [file join [file dirname [info script]] rules.tcl]
# test hook: the damaged-case harness may replace rule values (tests/cases/3_arrays)
if {[info exists ::env(ACRO_RULES_DAMAGE)]} { source $::env(ACRO_RULES_DAMAGE) }

namespace eval acro {
    variable T [dict create]
    dict set T lib           acrosync_hv
    dict set T site          acrosync_hv_site
    # --- template choices
    dict set T row_h         4.07  ;# row height
    dict set T site_w        0.48  ;# SITE width (CLASS CORE, SYMMETRY Y)
    dict set T track_pitch   0.37  ;# met1 horizontal track pitch
    dict set T track_offset  0.185 ;# track k at offset + k*pitch
    dict set T ntracks       11
    dict set T tap_sites     2     ;# tap cell 0.96 um (a 0.48 um tap trips hvntm.2 in MX rows)
    dict set T nwell_bot     1.725 ;# nwell edge: NMOS region below, PMOS region above
    dict set T split_ndiff_top 1.285 ;# split-gate cells: NMOS top edge (two gate-contact rows above it)
    dict set T pin_layer     metal1
    dict set T vddl_layer    metal3 ;# VDDL strap layer (met2 pin under it); never met1
    dict set T vddl_track    5      ;# VDDL strap centred on met1 track 5 (cells keep met2/met3 free)
    dict set T vddl_min      1.65   ;# lowest VDDL the level-converting cells are specified for (VDDH/2)

    proc t {name} {
        variable T
        if {![dict exists $T $name]} { error "acro::t: no template value '$name' (tech/template.tcl)" }
        return [dict get $T $name]
    }
    proc track_y {k} {
        if {$k < 0 || $k >= [t ntracks]} { error "acro::track_y: track $k outside 0..[expr {[t ntracks]-1}]" }
        return [expr {[t track_offset] + $k * [t track_pitch]}]
    }

    # --- derived values (computed once, every one from the rules above)
    set L   [rule mvgate_length_min]
    set lic [rule licon_size]
    # rails: mcon kept half of li.3 / ct.2 inside the row edge so MX neighbours clear both
    dict set T rail_mcon_y0  [expr {max([rule li_space], [rule mcon_space]) / 2.0}]
    dict set T rail_mcon_y1  [expr {[t rail_mcon_y0] + [rule mcon_size]}]
    dict set T rail_half     [expr {[t rail_mcon_y1] + [rule m1_enc_mcon]}]
    dict set T rail_w        [expr {2 * [t rail_half]}]
    # diffusion regions.  Everything Magic grows from MV N diffusion and the
    # ptap (HVI, HVNTM) stays hvi.2a/2 (= hvntm.2/2) clear of the VGND row
    # edge, so MX rows never merge into sub-minimum slivers (hvntm.1, hvi.2a).
    dict set T hvi_bot       [expr {[rule hvi_space] / 2.0}]
    dict set T ndiff_bot     [expr {[t hvi_bot] + [rule hvi_enc_mvdiff]}]
    # Likewise the generated P/N implants around PMOS and ntap keep nsd.2/psd.2
    # half-spacing from the VPWR row edge.
    dict set T pdiff_edge    [expr {[rule implant_space] / 2.0 + [rule implant_enc_diff]}]
    dict set T ndiff_top_max [expr {[t nwell_bot] - [rule mvndiff_nwell_space]}]
    dict set T pdiff_bot_min [expr {[t nwell_bot] + [rule nwell_enc_mvpdiff]}]
    dict set T pdiff_top     [expr {[t row_h] - [t pdiff_edge]}]
    dict set T wn_max        [expr {[t ndiff_top_max] - [t ndiff_bot]}]
    dict set T wp_max        [expr {[t pdiff_top] - [t pdiff_bot_min]}]
    # gate (poly) contact row in the N/P gap
    dict set T pc_y0         [expr {[t ndiff_top_max] + [rule pc_diff_space]}]
    dict set T pc_y1         [expr {[t pc_y0] + $lic}]
    # split-gate cells (sequential cells): NMOS and PMOS gates of one column
    # may be different nets, each with its own gate-contact row (A for NMOS,
    # B for PMOS) between the diffusions
    dict set T pcA_y0        [expr {[t split_ndiff_top] + [rule pc_diff_space]}]
    dict set T pcA_y1        [expr {[t pcA_y0] + $lic}]
    dict set T pcB_y0        [expr {[t pcA_y1] + 2*[rule poly_enc_licon_dir] + [rule poly_space]}]
    dict set T pcB_y1        [expr {[t pcB_y0] + $lic}]
    dict set T split_pdiff_bot [expr {[t pcB_y1] + [rule pc_pdiff_space]}]
    dict set T wn_split_max  [expr {[t split_ndiff_top] - [t ndiff_bot]}]
    dict set T wp_split_max  [expr {[t pdiff_top] - [t split_pdiff_bot]}]
    # columns: diffusion-contact column to gate centre, and diff edge beyond a contact
    dict set T cont_ext      [expr {$lic / 2.0 + [rule diff_enc_licon]}]
    dict set T edge_margin   [expr {[rule mvdiff_space] / 2.0}]
    # NMOS diffusion from a side edge: the HVNTM Magic grows from it
    # (hvntm.3) then stays hvntm.2/2 inside, so neighbours keep hvntm.2
    dict set T nmos_edge_margin [expr {[rule hvntm_space] / 2.0 + [rule hvntm_enc_mvndiff]}]
    # a gate matrix sits on this grid past its side margin (edge_margin, or
    # nmos_edge_margin where NMOS diffusion ends the matrix), so the gaps
    # between generated HVI/HVNTM of neighbours never fall in
    # [2*0.345, 0.70) um, where Magic's grow/shrink does not close them but
    # hvi.2a/hvntm.2 fire
    dict set T diff_quantum  0.01
    dict set T dd_pitch      [expr {2 * [t cont_ext] + [rule mvdiff_space]}]
    # taps (separate cell): ptap/ntap a tap-to-tap clearance inside the row edge
    dict set T tap_w         [expr {[t tap_sites] * [t site_w]}]
    dict set T ptap_x_in     [expr {[rule mvndiff_ptap_space] - [t edge_margin]}]
    dict set T ntap_x_in     [expr {[rule nwell_enc_mvntap]}]
    # NMOS no narrower than this: its generated HVI is then 'large' (>= 0.84),
    # so Magic adds no grow-min tabs that reach past the cell edge
    dict set T wn_min        [expr {[rule hvi_ptap_large] - 2*[rule hvi_enc_mvdiff]}]
    # ptap tall enough that its generated HVI is 'large' (no grow-min tabs)
    dict set T ptap_h        [expr {[rule hvi_ptap_large] - 2*[rule hvi_enc_mvdiff]}]
    dict set T nwell_top     [expr {[t row_h] - [t pdiff_edge] + [rule nwell_enc_mvntap]}]
    # met1 wire on a track: mcon plus met1.4 enclosure across, met1.5 along
    dict set T wire_half_h   [expr {[rule mcon_size] / 2.0 + [rule m1_enc_mcon]}]
    dict set T wire_min_len  [expr {[rule m1_area_min] / (2 * [t wire_half_h])}]
    unset L lic

    proc gate_half_pitch {L} {
        return [expr {[rule licon_size] / 2.0 + [rule licon_gate_space] + $L / 2.0}]
    }
}
