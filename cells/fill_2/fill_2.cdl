* acrosync_hv__fill_2 -- no devices
.SUBCKT acrosync_hv__fill_2 VPWR VGND
*.PININFO VPWR:B VGND:B
.ENDS
