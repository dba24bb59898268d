# nand2_1 layout with A and B swapped on the series stack (CDL unchanged).
level 2
cell nand2_1
map layout.tcl {{g A } {g B } {g B } {g A }}
expect {lvs FAIL}
