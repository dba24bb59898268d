# A layout script that paints with bare coordinates instead of kit procs.
level 1
check layout
input layout.tcl
expect {FAIL command 'box' is not a kit cell proc}
