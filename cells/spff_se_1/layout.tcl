# spff_se_1: single-ended self-precharging flip-flop.  Split-gate columns, in
# groups left to right (a group is one diffusion run):
#   clock front end (CLK NMOS, the CKD inverter with two N4-gated pull-up
#   chains, the L=2 keepers and the weak L=2 pull-up) | CKD->N3->N4 |
#   N4->N5->N6 (L=1) | tap | WS = NOR(N6,QI) | the two sampling chains
#   X-D-CKD-WS with the precharge PMOS and the set PMOS above (X stays short) |
#   X inverter, PD2->PRB | X keeper, clocked DB pull-up, DB pull-down, QI->QB
#   pull-down | PR = NOR(X,QB) | tap | PR->PD1->PD2 (L=1) | WR = NOR(N6,QB) |
#   reset stack QI-DB-CKD-WR with the QI->QB pull-up above, the output
#   inverter (2 fingers) and the L=1 QI keeper.  The two tap columns {t} keep
#   every diffusion within the latch-up distance of a tap in the cell itself.
#   Tracks are assigned by acro::autowire.
acro::cell_begin spff_se_1 split
acro::gm {
    {d CKB .}  {g CLK 0.60 0}  {d VGND VPWR}  {g CKB 0.75 1.335}  {d CKD -}  {g N4 0 1.335}
    {d . CKD}  {g N4 0 1.335}  {d . -}  {g CKB 0 1.335}  {d . VPWR}  {g N3 0 0.42 2}  {d . CKD}
    {d . CKB}  {g VGND 0 0.42 2}  {d . VPWR}  {g CKD 0 0.42 2}  {d . CKB}
    {d N3 N3}  {g CKD 0.47 0.84}  {d VGND VPWR}  {g N3 0.47 0.84}  {d N4 N4}
    {d N5 N5}  {g N4 0.47 0.84 1}  {d VGND VPWR}  {g N5 0.47 0.84 1}  {d N6 N6}  {t}
    {d WS VPWR}  {g N6 0.47 1.335}  {d VGND -}  {g QI 0.47 1.335}  {d WS WS}
    {d X X}  {g {D PRB} 0.75 0.84}  {d - VPWR}  {g {CKD X} 0.75 1.335}  {d - QI}  {g WS 0.75 0}
    {d VGND .}  {g WS 0.75 0}  {d - .}  {g CKD 0.75 0}  {d - .}  {g D 0.75 0}  {d X .}
    {d XN XN}  {g X 0.47 0.42}  {d VGND VPWR}  {g PD2 0.47 0.84}  {d PRB PRB}
    {d . X}  {g XN 0 0.42 1}  {d . VPWR}  {g CKD 0 0.42 2}  {d DB DB}  {g D 0.75 0}  {d VGND .}
    {g QI 0.75 0}  {d QB .}
    {d PR VPWR}  {g X 0.47 1.26}  {d VGND -}  {g QB 0.47 1.26}  {d PR PR}  {t}
    {d PD2 PD2}  {g PD1 0.47 0.42 1}  {d VGND VPWR}  {g PR 0.47 0.42 1}  {d PD1 PD1}
    {d WR WR}  {g QB 0.47 1.335}  {d VGND -}  {g N6 0.47 1.335}  {d WR VPWR}
    {d QI .}  {g DB 0.75 0}  {d - VPWR}  {g {CKD QI} 0.75 1.335}  {d - QB}
    {g WR 0.75 0}  {d VGND VPWR}  {g QB 0.75 1.335}  {d Q Q}  {g QB 0.75 1.335}
    {d VGND VPWR}  {g QB 0.47 0.42 1}  {d QI QI}
}
# Q runs on past the output inverter to column 89, where the router finds
# room for a via1; the other nets by acro::autowire (D and CLK with a via1
# access window)
acro::wire Q 2 {} 89
acro::autowire {D CLK Q}
acro::pin D input signal
acro::pin CLK input clock
acro::pin Q output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
