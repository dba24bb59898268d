// acrosync_hv__nor2_1 -- functional model
`timescale 1ns/1ps
module acrosync_hv__nor2_1 (input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~(A | B);
endmodule
