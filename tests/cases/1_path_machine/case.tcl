# tests/prelayout/lib.tcl with PDK_ROOT written out as this machine's value
# (the models path as it stood before): the machine-path lint must find it.
level 1
check paths
input tests/prelayout/lib.tcl
envmap PDK_ROOT {$env(PDK_ROOT)}
expect {FAIL line *: machine path /?*}
