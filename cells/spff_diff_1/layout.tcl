# spff_diff_1: differential self-precharging level-converting flip-flop.
# Split-gate columns; columns and met1 tracks planned off-line from the CDL.
# A tap column {t} in the middle keeps every diffusion within LU.2/LU.3 of a tap.
acro::cell_begin spff_diff_1 split
acro::gm {
    {d CKB .} {g CLK 0.65 0} {d VGND .}
    {d N3 N3} {g CKD 0.47 0.84} {d VGND VPWR} {g N3 0.47 0.42 3}
    {d N4 N4} {d CKD CKD} {g CKB 0.47 1.335} {d VGND VPWR}
    {g N4 0.47 1.335} {d PUL -} {g CKB 0.47 1.335} {d VGND PUL}
    {d ra VPWR} {g {DN PUL} 0.75 0.42} {d RB -} {g {DN PUL} 0.75 0.42}
    {d ra -} {g {GR PUL} 0.75 0.42} {d F CKB} {d . QN}
    {g Q 0 0.42} {d VGND VPWR} {g RB 0.75 1.335} {d R R}
    {d VGND GR} {g {PUL QN} 0.75 1.335} {d F VPWR} {g {PUL RB} 0.75 1.335}
    {d VGND QN} {g {R RB} 0.75 1.335} {d Q VPWR} {g {QN Q} 0.47 1.335}
    {d VGND GS} {t} {d GS RB} {g {Q R} 0.47 0.42 1} {d VGND VPWR}
    {g {QN S} 0.47 0.42 1} {d GR SB} {d F VPWR} {g {GS SB} 0.75 1.335}
    {d sa Q} {d S S} {g SB 0.75 1.335} {d VGND VPWR}
    {g {S SB} 0.75 1.335} {d QN Q} {g {Q QN} 0.47 0.42} {d VGND VPWR}
    {g {Q SB} 0.47 0.42} {d prn -} {g QN 0.47 0.42} {d PR PR}
    {g {SB Q} 0.47 0.42} {d prn -} {g RB 0.47 0.42} {d VGND VPWR}
    {g PR 0.47 1.335} {d PRB PRB} {d SB RB} {g {D PRB} 0.75 0.84}
    {d sa VPWR} {g {D PRB} 0.75 0.84} {d SB SB}
}
acro::wire Q 2 {50 52}
acro::wire Q 3 {33 38 49 50}
acro::wire Q 6 {23 34 44 49 56}
acro::wire QN 1 {49 54}
acro::wire QN 4 {31 34 40 54}
acro::wire QN 7 {22 28 31}
acro::wire QN 9 {50 54}
acro::wire CKB 5 {13 21 22}
acro::wire CKB 7 {0 9 13}
acro::wire GR 4 {20 27}
acro::wire GR 5 {27 41}
acro::wire GS 1 {37 43}
acro::wire GS 7 {35 37}
acro::wire PUL 3 {14 28 30}
acro::wire PUL 6 {12 14 20}
acro::wire PUL 7 {18 20}
acro::wire PUL 9 {16 20}
acro::wire R 1 {26 32}
acro::wire R 9 {26 38}
acro::wire RB 8 {17 25 30 32 37 58}
acro::wire RB 9 {58 62}
acro::wire S 2 {45 48}
acro::wire S 9 {40 45}
acro::wire SB 4 {56 66}
acro::wire SB 6 {62 66}
acro::wire SB 7 {41 43 46 48 52 66}
# DN runs on to column 9, where the router finds room for a via1; the
# single-track nets get their tracks from acro::autowire, which keeps a via1
# access window on D, DN and CLK
acro::wire DN 2 {16 18} 9
acro::autowire {D DN CLK}

acro::pin D input signal
acro::pin DN input signal
acro::pin CLK input clock
acro::pin Q output signal
acro::pin QN output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
