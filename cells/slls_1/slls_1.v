// acrosync_hv__slls_1 -- functional model
`timescale 1ns/1ps
module acrosync_hv__slls_1 (input D, input CLK, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VDDL
`endif
);
always @(posedge CLK) Q <= D;
endmodule
