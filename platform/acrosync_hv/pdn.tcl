# Power grid of an acrosync_hv block.
#  A met3/met4 core ring of VPWR, VGND and VDDL (in the die margin).
#  VPWR/VGND: met1 rails on the row edges (the cells' rail width), met4
#             straps, met1-met4 via stacks.
#  VDDL (1.8 V, cells with a VDDL pin: lsbuf_1, lsclk_1, slls_1): a met3 strap
#             centred on met1 track 5 of every row (the cells keep met2/met3
#             free there), met4 straps joining the rows; vddl.tcl drops a via2
#             from the strap onto each cell's met2 VDDL pin after placement.
#  Every strap runs into the ring, so the VDDL straps reach the cells at both
#  row ends.  Block pins on met4.  Die margin: at least 7.68 um (16 sites)
#  left and right and 8.14 um (2 rows) below and above the core.
source [file join [file dirname [info script]] acro.tcl]
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VDDL -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND -secondary_power VDDL

set _h    [acro::t row_h]
set _vddl_w 0.40     ;# met3 strap: >= via2 + 2 x met3 enclosure (0.33)
set _m4_w 1.60
set _m4_pitch 24.96  ;# one VPWR, VGND, VDDL triple every 24.96 um (52 sites)
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_ring -grid grid -layers {met3 met4} -widths 1.20 -spacings 0.80 -core_offsets 0.80
add_pdn_stripe -grid grid -layer met1 -width [acro::t rail_w] -followpins -nets {VPWR VGND} \
    -extend_to_core_ring
add_pdn_stripe -grid grid -layer met3 -width $_vddl_w -pitch $_h \
    -offset [acro::track_y [acro::t vddl_track]] -nets VDDL -extend_to_core_ring
add_pdn_stripe -grid grid -layer met4 -width $_m4_w -spacing [expr {2 * $_m4_w}] \
    -pitch $_m4_pitch -offset [expr {$_m4_pitch / 4.0}] -nets {VPWR VGND VDDL} -extend_to_core_ring
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met3 met4}
