# Tap cells: acrosync_hv__tap (0.96 um) at most 12 um apart in every row, as in
# the library's abutment arrays (LU.2/LU.3 ask diffusion within 15 um of a tap).
# OpenROAD's -distance is the checkerboard half-pitch: each row gets a tap every
# 2 x distance, the next row offset by distance.  The tap also ends every row:
# cells keep their P diffusion only half a diffusion space from their edge and
# rely on the neighbour's nwell (diff/tap.17), as in the abutment arrays.
source [file join [file dirname [info script]] acro.tcl]
set _tap_pitch 12.0
tapcell -distance [expr {$_tap_pitch / 2.0}] -tapcell_master acrosync_hv__tap \
    -endcap_master acrosync_hv__tap
