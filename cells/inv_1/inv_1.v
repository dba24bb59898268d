// acrosync_hv__inv_1 -- functional model
`timescale 1ns/1ps
module acrosync_hv__inv_1 (input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~A;
endmodule
