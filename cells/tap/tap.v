// acrosync_hv__tap -- no logic (power pins only)
`timescale 1ns/1ps
module acrosync_hv__tap (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule
