# A pin the router cannot reach with a via: nand2_1's output Y laid on
# track 3, right under its B input on track 4 (as it was before), in a copy
# of the committed LEF.  B's via pad would sit 0.125 um from Y (met1.2 asks
# 0.14), so OpenROAD's pin access finds no via access point on B: the pin
# access check must fail.
level 2
view views/acrosync_hv.lef
map x {{RECT 1.010 0.810 2.160 1.040 ;} {RECT 1.010 1.180 2.160 1.410 ;}}
input nand2_1
check pinaccess
expect FAIL
