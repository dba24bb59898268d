# buf_8: X = A; stage 1 two fingers 0.75 / 1.50, stage 2 eight fingers 0.75 / 1.50
acro::cell_begin buf_8
acro::gm {
    {d VGND VPWR} {g A 0.75 1.50} {d n1 n1} {g A 0.75 1.50} {d VGND VPWR}
    {g n1 0.75 1.50} {d X X} {g n1 0.75 1.50} {d VGND VPWR}
    {g n1 0.75 1.50} {d X X} {g n1 0.75 1.50} {d VGND VPWR}
    {g n1 0.75 1.50} {d X X} {g n1 0.75 1.50} {d VGND VPWR}
    {g n1 0.75 1.50} {d X X} {g n1 0.75 1.50} {d VGND VPWR}
}
acro::wire A 4
acro::wire n1 5
acro::wire X 3
acro::pin A input signal
acro::pin X output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
