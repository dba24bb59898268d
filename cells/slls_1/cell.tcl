# slls_1: slave-latch level-shifting flip-flop, Q <= D on the rising CLK edge
kind ff
clock CLK
next Q {D}
lowswing D CLK
