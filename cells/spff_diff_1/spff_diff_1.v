// acrosync_hv__spff_diff_1 -- functional model
`timescale 1ns/1ps
module acrosync_hv__spff_diff_1 (input D, input DN, input CLK, output reg Q, output QN
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
always @(posedge CLK) Q <= D;
assign QN = ~Q;
endmodule
