// acrosync_hv__tieh -- functional model
`timescale 1ns/1ps
module acrosync_hv__tieh (output HI
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign HI = 1'b1;
endmodule
