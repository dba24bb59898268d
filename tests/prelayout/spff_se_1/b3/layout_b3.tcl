# spff_se_1: single-ended self-precharging flip-flop (B3: one CLK NMOS, the
# window CKW = NOR(P, PN)).  Split-gate columns, in groups left to right (a
# group is one diffusion run):
#   clock front end: PN = !P (NMOS, then the L=1.5 pull-up), the L=4 bleeder
#   and the L=2 half of the keeper on P, the CLK NMOS below the PN-gated
#   keeper PMOS, and the window NOR(P, PN) ending the run on CKW; the run goes
#   on into the two sampling fingers X-D-CKW-QB, mirrored around one X
#   contact (CKW and P stay within this run), with the precharge PMOS MP1 and
#   PD2 -> PRB (PMOS) above them, and on, sharing the last finger's VGND,
#   into DB = !D (D NMOS under the PN-gated PMOS, then the L=3 PMOS ending on
#   DB) and the reset stack QI-DB-CKW right beside it, so DB (the weakest
#   node: it rises only through the L=3 pull-up) stays ~2 um long, under the
#   set PMOS MS, the L=1 QI keeper and QI -> QB | tap | PD2 -> PRB (NMOS),
#   X -> XN | X keeper (L=1), PR = NOR(X, QB) | PR -> PD1 -> PD2 (L=1) |
#   the output inverter (2 fingers).  The tap column {t} and the taps beside
#   the cell in a row keep every diffusion within the latch-up distance.
acro::cell_begin spff_se_1 split
acro::gm {
    {d VGND .}  {g P 0.75 0}  {d PN PN}  {g P 0 0.42 1.5}  {d . VPWR}  {g VGND 0 0.42 4}  {d . P}
    {g VGND 0 0.42 2}  {d P -}  {g {CLK PN} 0.60 0.42}  {d VGND VPWR}  {g PN 0.47 0.84}  {d CKW -}
    {g P 0.47 0.84}  {d VGND CKW}
    {g QB 0.75 0}  {d - .}  {g CKW 0.75 0}  {d - .}  {g D 0.75 0}  {d X X}
    {g {D PRB} 0.75 0.84}  {d - VPWR}  {g {CKW PD2} 0.75 0.84}  {d - PRB}  {g QB 0.75 0}  {d VGND VPWR}
    {g {D PN} 0.47 0.42}  {d DB -}  {g VGND 0 0.42 3}  {d VGND DB}
    {g CKW 0.75 0}  {d - VPWR}  {g {DB X} 0.75 1.335}  {d QI QI}  {g QB 0.47 0.42 1}  {d VGND VPWR}
    {g QI 0.75 1.335}  {d QB QB}  {t}
    {d PRB .}  {g PD2 0.47 0}  {d VGND VPWR}  {g X 0.47 0.42}  {d XN XN}
    {d . X}  {g XN 0 0.42 1}  {d PR VPWR}  {g X 0.47 0.42}  {d VGND -}  {g QB 0.47 0.42}  {d PR PR}
    {d PD2 PD2}  {g PD1 0.47 0.42 1}  {d VGND VPWR}  {g PR 0.47 0.42 1}  {d PD1 PD1}
    {d VGND VPWR}  {g QB 0.75 1.335}  {d Q Q}  {g QB 0.75 1.335}  {d VGND VPWR}
}
# Q runs on past the output inverter to the next column, where the router
# finds room for a via1; D (track 2) runs on past CKW's end on track 3 to the
# QI column, where tracks 1 and 3 leave its via1 access window; the other
# nets by acro::autowire (D and CLK with a via1 access window)
acro::wire Q 5 {} 61
acro::wire D 2 {} 34
acro::autowire {D CLK Q}
acro::pin D input signal
acro::pin CLK input clock
acro::pin Q output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
