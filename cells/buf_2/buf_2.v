// acrosync_hv__buf_2 -- functional model
`timescale 1ns/1ps
module acrosync_hv__buf_2 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign X = A;
endmodule
