kind ff
clock CLK
stages 2
next Q {D}
lowswing D CLK
