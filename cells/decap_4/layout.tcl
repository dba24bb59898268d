# decap_4: NMOS gate capacitor, gate on VPWR, source/drain on VGND (W 0.85, L 1.00)
acro::cell_begin decap_4
acro::gm {
    {d VGND .} {g VPWR 0.85 0 1.00} {d VGND .}
}
acro::pin VPWR inout power
acro::pin VGND inout ground
