* acrosync_x8 -- 8-lane 1.8 V -> 3.3 V synchroniser bank: 8 x acrosync_hv__sync2_1
* (Q[i] is D[i] delayed by 2 rising CLK edges), one shared low-swing CLK.
* Hand-written netlist for LVS, independent of the layout (flow/macro/x8.tcl).
* Rows r = 0..7: tap | lane r | tap.  CLK, D[i] swing 0..VDDL and reach NMOS
* gates only (inside each lane); no VDDL pin: the lanes level-shift internally.
* Needs the cells' CDL: cells/sync2_1/sync2_1.cdl, cells/tap/tap.cdl.
.SUBCKT acrosync_x8 CLK D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VPWR VGND
*.PININFO CLK:I D[0]:I D[1]:I D[2]:I D[3]:I D[4]:I D[5]:I D[6]:I D[7]:I Q[0]:O Q[1]:O Q[2]:O Q[3]:O Q[4]:O Q[5]:O Q[6]:O Q[7]:O VPWR:B VGND:B
Xlane0 D[0] CLK Q[0] VPWR VGND acrosync_hv__sync2_1
XtapL0 VPWR VGND acrosync_hv__tap
XtapR0 VPWR VGND acrosync_hv__tap
Xlane1 D[1] CLK Q[1] VPWR VGND acrosync_hv__sync2_1
XtapL1 VPWR VGND acrosync_hv__tap
XtapR1 VPWR VGND acrosync_hv__tap
Xlane2 D[2] CLK Q[2] VPWR VGND acrosync_hv__sync2_1
XtapL2 VPWR VGND acrosync_hv__tap
XtapR2 VPWR VGND acrosync_hv__tap
Xlane3 D[3] CLK Q[3] VPWR VGND acrosync_hv__sync2_1
XtapL3 VPWR VGND acrosync_hv__tap
XtapR3 VPWR VGND acrosync_hv__tap
Xlane4 D[4] CLK Q[4] VPWR VGND acrosync_hv__sync2_1
XtapL4 VPWR VGND acrosync_hv__tap
XtapR4 VPWR VGND acrosync_hv__tap
Xlane5 D[5] CLK Q[5] VPWR VGND acrosync_hv__sync2_1
XtapL5 VPWR VGND acrosync_hv__tap
XtapR5 VPWR VGND acrosync_hv__tap
Xlane6 D[6] CLK Q[6] VPWR VGND acrosync_hv__sync2_1
XtapL6 VPWR VGND acrosync_hv__tap
XtapR6 VPWR VGND acrosync_hv__tap
Xlane7 D[7] CLK Q[7] VPWR VGND acrosync_hv__sync2_1
XtapL7 VPWR VGND acrosync_hv__tap
XtapR7 VPWR VGND acrosync_hv__tap
.ENDS
