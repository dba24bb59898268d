// acrosync_hv__sync2_1 -- functional model: two-stage synchroniser, Q is D
// delayed by 2 rising CLK edges (no metastability modelled)
`timescale 1ns/1ps
module acrosync_hv__sync2_1 (input D, input CLK, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
reg s1;
always @(posedge CLK) begin
    s1 <= D;
    Q  <= s1;
end
endmodule
