# buf_2: X = A; stage 1 NMOS 0.50 / PMOS 1.00, stage 2 two fingers 0.75 / 1.50
acro::cell_begin buf_2
acro::gm {
    {d n1 n1} {g A 0.50 1.00} {d VGND VPWR} {g n1 0.75 1.50}
    {d X X} {g n1 0.75 1.50} {d VGND VPWR}
}
acro::wire A 4
acro::wire n1 6
acro::wire X 3
acro::pin A input signal
acro::pin X output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
