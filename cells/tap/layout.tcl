# tap: well/substrate tap, ptap to VGND and ntap (in the row nwell) to VPWR.
acro::cell_begin tap
acro::tap_body
acro::pin VPWR inout power
acro::pin VGND inout ground
