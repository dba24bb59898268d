kind ff
clock CLK
next Q {D}
lowswing D CLK
