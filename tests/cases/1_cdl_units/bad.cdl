.SUBCKT acrosync_hv__inv_1 A Y VPWR VGND
MMN Y A VGND VGND nfet_g5v0d10v5 W=0.75u L=0.5u
.ENDS
