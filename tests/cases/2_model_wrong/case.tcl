# nand2_1's Verilog model computes AND: the post-layout simulation must disagree.
level 2
cell nand2_1
map nand2_1.v {{~(A & B)} {(A & B)}}
expect {sim_tt {FAIL * vectors, [1-9]* mismatches*} sim_ss {FAIL * vectors, [1-9]* mismatches*}}
