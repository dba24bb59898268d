# fill_1: 1 site(s) of rails and nwell, no devices
acro::cell_begin fill_1
acro::fill_body 1
acro::pin VPWR inout power
acro::pin VGND inout ground
