// acrosync_hv__lsbuf_1 -- functional model
`timescale 1ns/1ps
module acrosync_hv__lsbuf_1 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VDDL
`endif
);
assign X = A;
endmodule
