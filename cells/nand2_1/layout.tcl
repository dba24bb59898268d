# nand2_1: Y = !(A & B); NMOS series 0.85, PMOS parallel 1.50, L 0.50
acro::cell_begin nand2_1
acro::gm {
    {d VGND VPWR} {g A 0.85 1.50} {d - Y} {g B 0.85 1.50} {d Y VPWR}
}
acro::wire A 4
acro::wire B 4
acro::wire Y 2
acro::pin A input signal
acro::pin B input signal
acro::pin Y output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
