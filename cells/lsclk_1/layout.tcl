# lsclk_1: clock level shifter, A (0..VDDL, NMOS gates only... and the VDDL
# input inverter) to X (0..VPWR).  Split-gate columns: the cross-coupled PMOS
# loads share columns with the NMOS pull-down fingers.
acro::cell_begin lsclk_1 split
acro::gm {
    {d AB AB}       {g A 0.50 1.00}
    {d VGND VDDL}   {g A 0.75 0}
    {d N1 N1}       {g {A N2} 0.75 0.42}
    {d VGND VPWR}   {g {AB N1} 0.75 0.42}
    {d N2 N2}       {g AB 0.75 0}
    {d VGND VPWR}   {g N1 0.75 1.335}
    {d X X}
}
acro::wire A 3
acro::wire AB 2
acro::wire VDDL 5
acro::wire N1 5
acro::wire N2 6
acro::wire X 4
acro::pin A input signal
acro::pin X output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
acro::vddl_pin 2
