# The merged block GDS with a 0.10 um met1 square (met1.1 asks 0.14 um) in
# the die margin: Magic drc(full) and the kit's KLayout deck must both fail.
check drc
paint {metal1 1.00 1.00 1.10 1.10}
expect FAIL
