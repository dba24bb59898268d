# cssa_1: clock-level-shifted sense-amplifier flip-flop.  Normal-mode columns.
# Left: precharge P(CKH) and cross-coupled sense pair over the NMOS input
# chain SB-[RB]-n1-[D]-F-[CLK]-VGND-[CLK]-F-[DN]-n2-[VPWR]-n1-[D]-F-[DN]-n2-[SB]-RB;
# right: NAND SR latch, NMOS QN-[RB]-na-[Q]-VGND-[QN]-qa-[SB]-Q.
acro::cell_begin cssa_1
acro::gm {
    {d . VPWR}      {g CKH 0 0.84}     {d SB SB}      {g RB 0.85 0.84}
    {d n1 VPWR}     {g D 0.85 0}       {d F .}        {g CLK 0.85 0}
    {d VGND .}      {g CLK 0.85 0}     {d F .}        {g DN 0.85 0}
    {d n2 .}        {g VPWR 0.47 0}    {d n1 .}       {g D 0.85 0}
    {d F .}         {g DN 0.85 0}      {d n2 VPWR}    {g SB 0.85 0.84}
    {d RB RB}       {g CKH 0 0.84}     {d QN VPWR}    {g RB 0.85 1.50}
    {d - QN}        {g Q 0.85 1.50}    {d VGND VPWR}  {g QN 0.85 1.50}
    {d - Q}         {g SB 0.85 1.50}   {d Q VPWR}
}
acro::wire CKH 1
acro::wire Q 1
acro::wire SB 2
acro::wire RB 3
acro::wire n1 4
acro::wire QN 4
acro::wire n2 5
acro::wire F 6
acro::wire D 7
acro::wire DN 8
acro::wire CLK 9
acro::pin D input signal
acro::pin DN input signal
acro::pin CLK input clock
acro::pin CKH input clock
acro::pin Q output signal
acro::pin QN output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
