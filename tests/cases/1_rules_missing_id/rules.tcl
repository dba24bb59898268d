namespace eval acro {
    variable rules [dict create]
    dict set rules grid                 0.005 ;# x.1   manufacturing grid
    dict set rules li_space             0.17
}
