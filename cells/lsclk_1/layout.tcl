# lsclk_1: clock level shifter, A (0..VDDL) to X (0..VPWR), for ~10 fF of
# clock load.  Same split-gate shifter as lsbuf_1 (VDDL inverter, cross-coupled
# shifter, XB = !N2) with a one-finger output driver.
acro::cell_begin lsclk_1 split
acro::gm {
    {d VGND VDDL}   {g A 0.50 1.335}   {d AB AB}      {g A 0 1.335}
    {d N1 VDDL}     {g A 0.75 0}       {d VGND VPWR}  {g {A N2} 0.75 0.42}
    {d N1 N1}
    {d N2 N2}       {g {AB N1} 0.75 0.42} {d VGND VPWR} {g {AB N2} 0.75 0.84}
    {d N2 XB}
    {d XB VPWR}     {g {N2 XB} 0.50 1.335} {d VGND X}  {g XB 0.75 0}
    {d X .}
}
acro::wire A 3 {1 5 7}
acro::wire A 7 {1 3}
acro::wire AB 2 {2 10 12}
acro::wire VDDL 5
acro::wire N1 4 {4 8}
acro::wire N1 6 {8 10}
acro::wire N2 5 {7 9 12 13}
acro::wire N2 4 {13 15}
acro::wire XB 6 {13 15 17}
acro::wire XB 3 {14 17}
acro::wire X 5 {16 18}
acro::pin A input signal
acro::pin X output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
acro::vddl_pin 0
