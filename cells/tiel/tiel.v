// acrosync_hv__tiel -- functional model
`timescale 1ns/1ps
module acrosync_hv__tiel (output LO
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign LO = 1'b0;
endmodule
