# A copy of the ORFS 6_final.gds with a 0.10 um met1 square (68/20; met1.1
# asks 0.14 um) in the die margin: the kit's KLayout deck must fail it.
check drc
box {68/20,1.00,1.00,1.10,1.10}
rules {m1.1}
expect FAIL
