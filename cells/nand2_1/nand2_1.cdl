* acrosync_hv__nand2_1 -- Y = !(A & B)
* NMOS series stack W=0.85 (widest the template allows), PMOS parallel W=1.50; L=0.5
.SUBCKT acrosync_hv__nand2_1 A B Y VPWR VGND
*.PININFO A:I B:I Y:O VPWR:B VGND:B
XMNA n1 A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMNB Y B n1 VGND sky130_fd_pr__nfet_g5v0d10v5 W=0.85 L=0.5
XMPA Y A VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
XMPB Y B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 W=1.50 L=0.5
.ENDS
