# sync2_1: level-converting synchroniser, 2 stages.  Split-gate columns.
# Stage 1 is the spff_se_1 gate matrix, column for column (its groups are
# described in cells/spff_se_1/layout.tcl), with its 30 fF output inverter
# left out: the group after WR ends with the QI keeper, and QB feeds stage 2;
# and one tap column {t} added after the second clock front-end group (the
# SPFF's first tap alone is ~19.5 um from the left edge).
# Static stages k = 2..2, each after a tap column {t}, in two diffusion runs:
#   TG1 as an NMOS-only column (gate N3) and a PMOS-only column (gate CKD)
#   around the input A, so no gate column holds N3 below CKD |
#   C2MOS feedback MBk -> Mk (2 fingers around Mk, clock devices CKD/N3 at
#   the rails) | inverter Mk -> MBk | TG2 MBk -> Sk (CKD/N3) | L=2 keeper
#   SBk -> Sk | (last stage: the Q inverter, 2 x 0.75/1.335) | inverter
#   Sk -> SBk (the next stage's A).  CKD (~CLK) and N3 (~!CLK) are the SPFF's
#   internal full-swing clock pair; every gate column holding both has CKD
#   on the NMOS side.  Tracks are assigned by acro::autowire.
acro::cell_begin sync2_1 split
acro::gm {
    {d CKB .}  {g CLK 0.60 0}  {d VGND VPWR}  {g CKB 0.75 1.335}  {d CKD -}  {g N4 0 1.335}
    {d . CKD}  {g N4 0 1.335}  {d . -}  {g CKB 0 1.335}  {d . VPWR}  {g N3 0 0.42 2}  {d . CKD}  {t}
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
    {g WR 0.75 0}  {d VGND VPWR}  {g QB 0.47 0.42 1}  {d QI QI}
    {t}  {d M2 .}  {g N3 0.47 0}  {d QB QB}  {g CKD 0 0.84}  {d . M2}
    {d VGND VPWR}  {g {CKD N3} 0.75 1.335}  {d - -}  {g MB2 0.75 1.335}  {d M2 M2}  {g MB2 0.75 1.335}  {d - -}  {g {CKD N3} 0.75 1.335}
    {d VGND VPWR}  {g M2 0.75 1.335}  {d MB2 MB2}  {g {CKD N3} 0.47 1.335}  {d S2 S2}  {g SB2 0.47 0.42 2}  {d VGND VPWR}
    {g SB2 0.75 1.335}  {d Q Q}  {g SB2 0.75 1.335}  {d VGND VPWR}
    {g S2 0.47 0.84}  {d SB2 SB2}
}
# Q runs on past the output inverter to the last column, where the router
# finds room for a via1 (D and CLK keep theirs through acro::autowire)
acro::wire Q 2 {} 113
acro::autowire {D CLK Q}
acro::pin D input signal
acro::pin CLK input clock
acro::pin Q output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
