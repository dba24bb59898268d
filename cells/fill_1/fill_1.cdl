* acrosync_hv__fill_1 -- no devices
.SUBCKT acrosync_hv__fill_1 VPWR VGND
*.PININFO VPWR:B VGND:B
.ENDS
