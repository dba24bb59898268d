# The routed netlist with one net renamed on one pin: the level shifter of
# bit 0 (lsbuf_1 in every build of block.v) reads d[1].  The extracted layout
# is unchanged: netgen LVS must fail.
check lvs
netlist {.A(d[0])} {.A(d[1])}
expect FAIL
