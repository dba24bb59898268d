# A pin the router cannot reach: in a copy of the committed LEF, a met1
# obstruction laid over nand2_1's B input and its neighbourhood (as if an
# internal wire had been drawn on the pin).  OpenROAD's pin access finds no
# access point on B: the pin access check must fail.  (The map anchors on the
# last OBS line of nand2_1; a damage that changes nothing is an error.)
level 2
view views/acrosync_hv.lef
map x {{        RECT 2.135 0.625 2.305 1.295 ;
  END
END acrosync_hv__nand2_1} {        RECT 2.135 0.625 2.305 1.295 ;
      LAYER met1 ;
        RECT 1.505 1.410 2.155 1.920 ;
  END
END acrosync_hv__nand2_1}}
input nand2_1
check pinaccess
expect {FAIL DRT-0073 -- *No access point for u0/B (acrosync_hv__nand2_1)*}
