// acrosync_x8 -- 8-lane synchroniser bank: Q[i] is D[i] delayed by two rising CLK
// edges (8 x acrosync_hv__sync2_1; no metastability modelled).
// Specify: tt (tt_025C_3v30_lv1v80) CLK->Q at CLK slew 0.15 ns and load 0.012 pF, worst lane;
// $setuphold limits the larger of the rise/fall constraint, worst lane (a negative limit is kept).
// Written by flow/macro/views.tcl from the tt characterisation; compile with iverilog -gspecify.
`timescale 1ns/1ps
module acrosync_x8 (CLK, D, Q
`ifdef USE_POWER_PINS
    , VPWR, VGND
`endif
);
input CLK;
input [7:0] D;
output [7:0] Q;
`ifdef USE_POWER_PINS
inout VPWR;
inout VGND;
`endif
reg [7:0] s1;
reg [7:0] Q;
always @(posedge CLK) begin
    s1 <= D;
    Q <= s1;
end
specify
    (posedge CLK *> (Q +: s1)) = (2.101, 1.574);
    $setuphold(posedge CLK, D, -0.311, 2.322);
endspecify
endmodule
