# tiel: LO held at VGND by an NMOS whose gate (n1) a PMOS holds at VPWR
acro::cell_begin tiel
acro::gm {
    {d . VPWR} {g LO 0 0.75} {d VGND n1} {g n1 0.75 0} {d LO .}
}
acro::wire LO 4
acro::wire n1 6
acro::pin LO output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
