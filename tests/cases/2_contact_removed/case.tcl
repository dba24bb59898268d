# The only mcon joining inv_1's output li strip to its Y pin wire is erased.
level 2
cell inv_1
append layout.tcl {acro::erase_wire_cut Y 0}
expect {lvs FAIL}
