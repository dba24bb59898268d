kind ff
clock CLK
stages 3
next Q {D}
lowswing D CLK
