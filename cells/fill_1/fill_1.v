// acrosync_hv__fill_1 -- no logic (power pins only)
`timescale 1ns/1ps
module acrosync_hv__fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule
