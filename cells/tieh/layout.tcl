# tieh: HI held at VPWR by a PMOS whose gate (n1) an NMOS holds at VGND
acro::cell_begin tieh
acro::gm {
    {d . VPWR} {g n1 0 0.75} {d VGND HI} {g HI 0.75 0} {d n1 .}
}
acro::wire n1 4
acro::wire HI 6
acro::pin HI output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
