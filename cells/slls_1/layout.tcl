# slls_1: slave-latch level-shifting FF.  Split-gate columns.  Left: VDDL
# master (CLK inverter, clocked input inverter, M inverter, clocked feedback),
# PMOS sources on VDDL.  Middle/right: the slave write stacks (NMOS only,
# 2 fingers each, ws/wr joined by a wire), the L=1 slave latch, and the
# 2-finger output inverter between the two wr fingers (shared VGND).
acro::cell_begin slls_1 split
acro::gm {
    {d CKN CKN}     {g CLK 0.50 0.84}         {d VGND VDDL}
    {g D 0.50 1.335} {d - -}                  {g {CKN CLK} 0.50 1.335}
    {d MB MB}       {g {CLK CKN} 0.50 0.84}   {d - -}
    {g M 0.50 0.84} {d VGND VDDL}             {g MB 0.50 0.84}
    {d M M}
    {d SQB .}       {g M 0.75 0}              {d ws .}
    {g CLK 0.75 0}  {d VGND .}                {g CLK 0.75 0}
    {d ws .}        {g M 0.75 0}              {d SQB SQB}
    {g SQ 0.50 0.42 1} {d VGND VPWR}          {g SQB 0.50 0.42 1}
    {d SQ SQ}       {g MB 0.75 0}             {d wr .}
    {g CLK 0.75 0}  {d VGND VPWR}             {g SQB 0.75 1.335}
    {d Q Q}         {g SQB 0.75 1.335}        {d VGND VPWR}
    {g CLK 0.75 0}  {d wr .}                  {g MB 0.75 0}
    {d SQ .}
}
acro::wire D 3
acro::wire CLK 4 {1 7}
acro::wire CLK 6 {1 5}
acro::wire CLK 1 {1 16 18 28 34}
acro::wire CKN 2 {0 5}
acro::wire CKN 7 {0 7}
acro::wire VDDL 5
acro::wire M 3 {9 12 14 20}
acro::wire MB 8
acro::wire ws 2
acro::wire wr 2
acro::wire SQB 5
acro::wire SQ 4
acro::wire Q 3
acro::pin D input signal
acro::pin CLK input signal
acro::pin Q output signal
acro::pin VPWR inout power
acro::pin VGND inout ground
acro::vddl_pin 10
