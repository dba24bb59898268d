# clkbuf_4: X = A, balanced edges; stage 1 NMOS 0.75 / PMOS 1.70,
# stage 2 four fingers 0.75 / 1.70
acro::cell_begin clkbuf_4
acro::gm {
    {d n1 n1} {g A 0.75 1.70} {d VGND VPWR} {g n1 0.75 1.70} {d X X}
    {g n1 0.75 1.70} {d VGND VPWR} {g n1 0.75 1.70} {d X X}
    {g n1 0.75 1.70} {d VGND VPWR}
}
acro::wire A 4
acro::wire n1 6
acro::wire X 3
acro::pin A input signal
acro::pin X output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
