# spff_diff_1: differential self-precharging level-converting flip-flop.
# Split-gate columns; columns and met1 tracks planned off-line from the CDL.
acro::cell_begin spff_diff_1 split
acro::gm {
    {d N3 N3} {g CKD 0.47 0.84} {d VGND VPWR} {g N3 0.47 0.42 2}
    {d N4 N4} {d CKD CKD} {g CKB 0.47 1.335} {d VGND VPWR}
    {g N4 0.47 1.335} {d PUL -} {g CKB 0.47 1.335} {d VGND PUL}
    {d ra VPWR} {g {DN PUL} 0.75 0.42} {d RB -} {g {DN PUL} 0.75 0.42}
    {d ra -} {g {GR PUL} 0.75 0.42} {d F CKB} {d CKB QN}
    {g {CLK Q} 0.65 0.42} {d VGND VPWR} {g RB 0.75 1.335} {d R R}
    {d VGND GR} {g {PUL QN} 0.75 1.335} {d F VPWR} {g {PUL RB} 0.75 1.335}
    {d VGND QN} {g {R RB} 0.75 1.335} {d Q VPWR} {g {QN Q} 0.47 1.335}
    {d VGND GS} {d GS RB} {g {Q R} 0.47 0.42 1} {d VGND VPWR}
    {g {QN S} 0.47 0.42 1} {d GR SB} {d F VPWR} {g {GS SB} 0.75 1.335}
    {d sa Q} {d S S} {g SB 0.75 1.335} {d VGND VPWR}
    {g {S SB} 0.75 1.335} {d QN Q} {g {Q QN} 0.47 0.42} {d VGND VPWR}
    {g {Q SB} 0.47 0.42} {d prn -} {g QN 0.47 0.42} {d PR PR}
    {g {SB Q} 0.47 0.42} {d prn -} {g RB 0.47 0.42} {d VGND VPWR}
    {g PR 0.47 1.335} {d PRB PRB} {d SB RB} {g {D PRB} 0.75 0.84}
    {d sa VPWR} {g {D PRB} 0.75 0.84} {d SB SB}
}
acro::wire D 2 {59 61}
acro::wire DN 1 {13 15}
acro::wire CLK 1 {20}
acro::wire Q 2 {46 48}
acro::wire Q 3 {30 34 45 46}
acro::wire Q 6 {20 31 40 45 52}
acro::wire QN 1 {45 50}
acro::wire QN 4 {28 31 36 50}
acro::wire QN 7 {19 25 28}
acro::wire QN 9 {46 50}
acro::wire CKB 5 {10 18 19}
acro::wire CKB 7 {6 10}
acro::wire CKD 8 {1 5}
acro::wire F 2 {18 26 38}
acro::wire GR 4 {17 24}
acro::wire GR 5 {24 37}
acro::wire GS 1 {33 39}
acro::wire GS 7 {32 33}
acro::wire N3 2 {0 3}
acro::wire N4 5 {4 8}
acro::wire PR 2 {51 56}
acro::wire PRB 8 {57 59 61}
acro::wire PUL 3 {11 25 27}
acro::wire PUL 6 {9 11 17}
acro::wire PUL 7 {15 17}
acro::wire PUL 9 {13 17}
acro::wire R 1 {23 29}
acro::wire R 9 {23 34}
acro::wire RB 8 {14 22 27 29 33 54}
acro::wire RB 9 {54 58}
acro::wire S 2 {41 44}
acro::wire S 9 {36 41}
acro::wire SB 4 {52 62}
acro::wire SB 6 {58 62}
acro::wire SB 7 {37 39 42 44 48 62}
acro::wire prn 3 {49 53}
acro::wire ra 2 {12 16}
acro::wire sa 5 {40 60}

acro::pin D input signal
acro::pin DN input signal
acro::pin CLK input clock
acro::pin Q output signal
acro::pin QN output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
