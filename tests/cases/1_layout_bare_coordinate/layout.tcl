acro::cell_begin inv_1
acro::gm {{d VGND VPWR} {g A 0.75 1.50} {d Y Y}}
box values 0.2 0.6 0.5 0.9
paint locali
acro::wire A 4
