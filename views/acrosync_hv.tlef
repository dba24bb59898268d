# acrosync_hv technology-side LEF: the row SITE only.  Read after the kit's
# sky130_fd_sc_hd tech LEF (layers, vias), which is used where it lies.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
SITE acrosync_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 4.070 ;
END acrosync_hv_site
END LIBRARY
