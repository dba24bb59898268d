# Routing tracks on the acrosync_hv row grid (tech/template.tcl):
#  met1 (horizontal) on the cell tracks y = 0.185 + 0.37 k: 11 per 4.07 um row,
#       so every row, normal or MX, has its pins on a track;
#  li1/met2/met4 (vertical) on the site grid, x = 0.24 + 0.48 k (met2 >= 0.46
#       pitch of the kit);
#  met3 (horizontal) on every other met1 track (0.74 >= 0.68 of the kit): a row
#       (11 tracks) holds no whole number of a wider pitch on the 5 nm grid, so
#       met3 keeps the met1 grid; the VDDL strap on track 5 blocks its neighbours;
#  met5 as the kit.
# Offsets are from the die origin; the core origin sits on the 0.48 x 4.07 grid.
source [file join [file dirname [info script]] acro.tcl]
set _p  [acro::t track_pitch]
set _o  [acro::t track_offset]
set _sw [acro::t site_w]
make_tracks li1  -x_offset [expr {$_sw/2}] -x_pitch $_sw -y_offset $_o -y_pitch $_p
make_tracks met1 -x_offset [expr {$_sw/2}] -x_pitch $_sw -y_offset $_o -y_pitch $_p
make_tracks met2 -x_offset [expr {$_sw/2}] -x_pitch $_sw -y_offset $_o -y_pitch $_p
make_tracks met3 -x_offset $_sw -x_pitch [expr {2*$_sw}] -y_offset $_o -y_pitch [expr {2*$_p}]
make_tracks met4 -x_offset $_sw -x_pitch [expr {2*$_sw}] -y_offset $_o -y_pitch [expr {2*$_p}]
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
