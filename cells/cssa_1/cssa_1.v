// acrosync_hv__cssa_1 -- functional model
`timescale 1ns/1ps
module acrosync_hv__cssa_1 (input D, input DN, input CLK, input CKH, output reg Q, output QN
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
always @(posedge CLK) Q <= D;
assign QN = ~Q;
endmodule
