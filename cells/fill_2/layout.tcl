# fill_2: 2 site(s) of rails and nwell, no devices
acro::cell_begin fill_2
acro::fill_body 2
acro::pin VPWR inout power
acro::pin VGND inout ground
