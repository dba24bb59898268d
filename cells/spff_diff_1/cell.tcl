kind ff
clock CLK            ;# rising edge samples
next Q {D}
next QN {!D}
lowswing D DN CLK
complement DN D      ;# DN is always driven as !D (differential data input)
