// acrosync_hv__sync3_1 -- functional model: three-stage synchroniser, Q is D
// delayed by 3 rising CLK edges (no metastability modelled)
`timescale 1ns/1ps
module acrosync_hv__sync3_1 (input D, input CLK, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
reg s1, s2;
always @(posedge CLK) begin
    s1 <= D;
    s2 <= s1;
    Q  <= s2;
end
endmodule
