# inv_1's input pin A moved up one track in a copy of the committed LEF:
# the LEF check must find it off the layout's pin shape.
level 2
view views/acrosync_hv.lef
map x {{PORT
      LAYER li1 ;
        RECT 0.630 1.495 0.800 1.825 ;
      LAYER met1 ;
        RECT 0.530 1.550 0.900 1.780 ;} {PORT
      LAYER li1 ;
        RECT 0.630 1.495 0.800 1.825 ;
      LAYER met1 ;
        RECT 0.530 1.920 0.900 2.150 ;}}
check lefcheck
expect FAIL
