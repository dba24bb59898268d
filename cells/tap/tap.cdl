* acrosync_hv__tap -- no devices; ptap to VGND, ntap (row nwell) to VPWR
.SUBCKT acrosync_hv__tap VPWR VGND
*.PININFO VPWR:B VGND:B
.ENDS
