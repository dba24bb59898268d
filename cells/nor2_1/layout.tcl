# nor2_1: Y = !(A | B); NMOS parallel 0.75, PMOS series 1.70, L 0.50
acro::cell_begin nor2_1
acro::gm {
    {d VGND VPWR} {g A 0.75 1.70} {d Y -} {g B 0.75 1.70} {d VGND Y}
}
acro::wire A 4
acro::wire B 4
acro::wire Y 6
acro::pin A input signal
acro::pin B input signal
acro::pin Y output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
