# inv_1: Y = !A.  NMOS W 0.75 / PMOS W 1.50, L 0.50 (see inv_1.cdl)
acro::cell_begin inv_1
acro::gm {
    {d VGND VPWR}
    {g A 0.75 1.50}
    {d Y Y}
}
acro::wire A 4
acro::wire Y 3
acro::pin A input signal
acro::pin Y output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
