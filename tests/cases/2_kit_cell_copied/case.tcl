# The kit's own sky130_fd_sc_hd__inv_1, read where it lies, offered as one of
# ours: the XOR check must find it equal to a kit cell.
level 2
view -
ours {$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds:sky130_fd_sc_hd__inv_1}
check xor
expect FAIL
