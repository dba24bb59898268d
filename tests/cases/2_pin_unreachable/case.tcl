# A pin the router cannot reach: in a copy of the committed LEF, a met1
# obstruction laid over nand2_1's B input and its neighbourhood (as if an
# internal wire had been drawn on the pin).  OpenROAD's pin access finds no
# access point on B: the pin access check must fail.
level 2
view views/acrosync_hv.lef
map x {{        RECT 1.890 0.625 2.060 1.295 ;
  END
END acrosync_hv__nand2_1} {        RECT 1.890 0.625 2.060 1.295 ;
      LAYER met1 ;
        RECT 1.260 1.410 1.910 1.920 ;
  END
END acrosync_hv__nand2_1}}
input nand2_1
check pinaccess
expect FAIL
