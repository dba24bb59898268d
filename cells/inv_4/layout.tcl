# inv_4: Y = !A, four fingers of NMOS 0.75 / PMOS 1.50, L 0.50
acro::cell_begin inv_4
acro::gm {
    {d VGND VPWR} {g A 0.75 1.50} {d Y Y} {g A 0.75 1.50}
    {d VGND VPWR} {g A 0.75 1.50} {d Y Y} {g A 0.75 1.50} {d VGND VPWR}
}
acro::wire A 4
acro::wire Y 3
acro::pin A input signal
acro::pin Y output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
