// acrosync_hv__inv_4 -- functional model
`timescale 1ns/1ps
module acrosync_hv__inv_4 (input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~A;
endmodule
