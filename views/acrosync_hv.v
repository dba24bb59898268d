// acrosync_hv -- functional models with specify blocks (library file).
// Delays: tt Liberty at input slew 0.15 ns and load 0.012 pF
// (`ifdef USE_POWER_PINS adds VPWR/VGND ports).  Compile with iverilog -gspecify.
// Flip-flops: (posedge CLK => (Q +: D)) at CLK slew 0.15 ns and load 0.012 pF;
// $setuphold limits: the larger of rise/fall constraint at D and CLK slew 0.15 ns
// (a negative limit is kept: a simulator without negative timing checks takes it as 0).
`timescale 1ns/1ps
module acrosync_hv__tap (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule

module acrosync_hv__fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule

module acrosync_hv__fill_2 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule

module acrosync_hv__decap_4 (
`ifdef USE_POWER_PINS
    inout VPWR, inout VGND
`endif
);
endmodule

module acrosync_hv__tieh (output HI
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign HI = 1'b1;
endmodule

module acrosync_hv__tiel (output LO
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign LO = 1'b0;
endmodule

module acrosync_hv__inv_1 (input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~A;
    specify
        (A -=> Y) = (0.168, 0.145);
    endspecify
endmodule

module acrosync_hv__inv_4 (input A, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~A;
    specify
        (A -=> Y) = (0.092, 0.073);
    endspecify
endmodule

module acrosync_hv__buf_2 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign X = A;
    specify
        (A +=> X) = (0.249, 0.276);
    endspecify
endmodule

module acrosync_hv__buf_8 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign X = A;
    specify
        (A +=> X) = (0.231, 0.259);
    endspecify
endmodule

module acrosync_hv__clkbuf_4 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign X = A;
    specify
        (A +=> X) = (0.258, 0.276);
    endspecify
endmodule

module acrosync_hv__nand2_1 (input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~(A & B);
    specify
        (A -=> Y) = (0.186, 0.185);
        (B -=> Y) = (0.176, 0.188);
    endspecify
endmodule

module acrosync_hv__nor2_1 (input A, input B, output Y
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
    assign Y = ~(A | B);
    specify
        (A -=> Y) = (0.261, 0.169);
        (B -=> Y) = (0.250, 0.153);
    endspecify
endmodule

module acrosync_hv__lsclk_1 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VDDL
`endif
);
assign X = A;
    specify
        (A +=> X) = (0.704, 0.827);
    endspecify
endmodule

module acrosync_hv__lsbuf_1 (input A, output X
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VDDL
`endif
);
assign X = A;
    specify
        (A +=> X) = (0.706, 0.843);
    endspecify
endmodule

module acrosync_hv__spff_se_1 (input D, input CLK, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
always @(posedge CLK) Q <= D;
    specify
        (posedge CLK => (Q +: D)) = (2.202, 1.773);
        $setuphold(posedge CLK, D, -0.240, 1.699);
    endspecify
endmodule

module acrosync_hv__spff_diff_1 (input D, input DN, input CLK, output reg Q, output QN
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
always @(posedge CLK) Q <= D;
assign QN = ~Q;
    specify
        (posedge CLK => (Q +: D)) = (1.820, 1.976);
        (posedge CLK => (QN -: D)) = (1.947, 1.832);
        $setuphold(posedge CLK, D, -0.908, 1.682);
        $setuphold(posedge CLK, DN, -0.908, 1.682);
    endspecify
endmodule

module acrosync_hv__slls_1 (input D, input CLK, output reg Q
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND, inout VDDL
`endif
);
always @(posedge CLK) Q <= D;
    specify
        (posedge CLK => (Q +: D)) = (0.830, 1.689);
        $setuphold(posedge CLK, D, 2.335, 0.026);
    endspecify
endmodule

module acrosync_hv__cssa_1 (input D, input DN, input CLK, input CKH, output reg Q, output QN
`ifdef USE_POWER_PINS
    , inout VPWR, inout VGND
`endif
);
always @(posedge CLK) Q <= D;
assign QN = ~Q;
    specify
        (posedge CLK => (Q +: D)) = (0.737, 0.878);
        (posedge CLK => (QN -: D)) = (0.623, 0.992);
        $setuphold(posedge CLK, D, -0.007, 0.478);
        $setuphold(posedge CLK, DN, -0.007, 0.478);
    endspecify
endmodule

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
    specify
        (posedge CLK => (Q +: D)) = (2.038, 1.521);
        $setuphold(posedge CLK, D, -0.312, 2.277);
    endspecify
endmodule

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
    specify
        (posedge CLK => (Q +: D)) = (2.272, 1.598);
        $setuphold(posedge CLK, D, -0.338, 2.531);
    endspecify
endmodule
