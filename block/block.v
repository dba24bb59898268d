// acrosync_hv demonstration block (issue 8): a 1.8 V input bank, level-shifted
// and sampled into a 3.3 V counter/compare.  Every row cell of the library ends
// up in the routed block: Yosys (abc -liberty) picks inv_1/nand2_1/nor2_1,
// hilomap picks tieh/tiel, this wrapper instantiates the cells Yosys would not
// pick (level shifters, flip-flops, output drivers, a clock buffer), OpenROAD
// adds tap, clkbuf_4 (CTS), decap_4, fill_2 and fill_1.
//
// Register stage.  flow/block/yosys.tcl defines ACRO_HAS_<cell> for every
// cell of the Liberty, and ACRO_FLOPS when the Liberty holds a flip-flop
// group ('ff (').  Each 2-bit slice of the bank is sampled by one kind of
// level-shifting flip-flop as soon as its Liberty lands, and goes through
// lsbuf_1 until then:
//   d[1:0] lsbuf_1 (always)    d[3:2] spff_se_1    d[5:4] slls_1
//   d[6]   cssa_1 (+ d6n)      d[7]   spff_diff_1 (+ d7n)
// and two asynchronous 1.8 V inputs a2, a3 go through sync2_1 / sync3_1 to
// y2, y3 once their Liberty lands.
// Without flip-flops the counter state comes in on the 3.3 V bus c and the
// block is combinational; with them the counter is a register (dfflibmap).
// All flip-flop clocks are the 3.3 V clock clk_hv (lsclk_1, then the CTS tree
// of clkbuf_4): CLK drives NMOS gates only, so a full swing is safe.
//
// Supplies: VPWR 3.3 V, VGND, VDDL 1.8 V (lsbuf_1, lsclk_1, slls_1).
module block (
    input        clk,       // 1.8 V clock
    input  [7:0] d,         // 1.8 V data bank
`ifdef ACRO_HAS_cssa_1
    input        d6n,       // 1.8 V complement of d[6]
`endif
`ifdef ACRO_HAS_spff_diff_1
    input        d7n,       // 1.8 V complement of d[7]
`endif
`ifndef ACRO_FLOPS
    input  [7:0] c,         // 3.3 V counter state (stands in for the counter register)
`endif
`ifdef ACRO_HAS_sync2_1
    input        a2,        // 1.8 V asynchronous input, synchronised by sync2_1
    output       y2,
`endif
`ifdef ACRO_HAS_sync3_1
    input        a3,        // 1.8 V asynchronous input, synchronised by sync3_1
    output       y3,
`endif
    input        en,        // 3.3 V count enable
    output [7:0] cnt,       // counter (its next value without flip-flops)
    output [7:0] sum,       // bank + counter
    output       match,     // bank == counter   (buf_8 driver)
    output       gt,        // bank >  counter   (buf_2 driver)
    output       le,        // bank <= counter   (inv_4 of the gt term)
    output       ckh,       // 3.3 V copy of clk (lsclk_1 -> clkbuf_4)
    output [1:0] id,        // constant 2'b10 (tieh, tiel)
    output [7:6] qn         // the differential flip-flops' complement outputs
);
    // ---- the clock, 1.8 V -> 3.3 V
    wire clk_hv;
    acrosync_hv__lsclk_1 u_lsclk (.A(clk), .X(clk_hv));
    acrosync_hv__clkbuf_4 u_ckh (.A(clk_hv), .X(ckh));

    // ---- the input bank: q is the 3.3 V (registered where a flop exists) data
    wire [7:0] q;
    genvar i;
    generate for (i = 0; i < 2; i = i + 1) begin : ls
        acrosync_hv__lsbuf_1 u_ls (.A(d[i]), .X(q[i]));
    end endgenerate
`ifdef ACRO_HAS_spff_se_1
    generate for (i = 2; i < 4; i = i + 1) begin : sp
        acrosync_hv__spff_se_1 u_ff (.D(d[i]), .CLK(clk_hv), .Q(q[i]));
    end endgenerate
`else
    generate for (i = 2; i < 4; i = i + 1) begin : sp
        acrosync_hv__lsbuf_1 u_ls (.A(d[i]), .X(q[i]));
    end endgenerate
`endif
`ifdef ACRO_HAS_slls_1
    generate for (i = 4; i < 6; i = i + 1) begin : sl
        acrosync_hv__slls_1 u_ff (.D(d[i]), .CLK(clk_hv), .Q(q[i]));
    end endgenerate
`else
    generate for (i = 4; i < 6; i = i + 1) begin : sl
        acrosync_hv__lsbuf_1 u_ls (.A(d[i]), .X(q[i]));
    end endgenerate
`endif
`ifdef ACRO_HAS_cssa_1
    acrosync_hv__cssa_1 u_sa (.D(d[6]), .DN(d6n), .CLK(clk_hv), .CKH(clk_hv), .Q(q[6]), .QN(qn[6]));
`else
    acrosync_hv__lsbuf_1 u_ls6 (.A(d[6]), .X(q[6]));
    assign qn[6] = ~q[6];
`endif
`ifdef ACRO_HAS_spff_diff_1
    // the complement output carries the bit: Q is left open
    acrosync_hv__spff_diff_1 u_sd (.D(d[7]), .DN(d7n), .CLK(clk_hv), .Q(), .QN(qn[7]));
    assign q[7] = ~qn[7];
`else
    acrosync_hv__lsbuf_1 u_ls7 (.A(d[7]), .X(q[7]));
    assign qn[7] = ~q[7];
`endif

    // ---- synchronisers for two asynchronous 1.8 V inputs (issue 5)
`ifdef ACRO_HAS_sync2_1
    acrosync_hv__sync2_1 u_sy2 (.D(a2), .CLK(clk_hv), .Q(y2));
`endif
`ifdef ACRO_HAS_sync3_1
    acrosync_hv__sync3_1 u_sy3 (.D(a3), .CLK(clk_hv), .Q(y3));
`endif

    // ---- the 3.3 V counter
    wire [7:0] cs;
`ifdef ACRO_FLOPS
    reg [7:0] cnt_r;
    always @(posedge clk_hv) cnt_r <= cnt_r + {7'd0, en};
    assign cs = cnt_r;
    assign cnt = cnt_r;
`else
    assign cs = c;
    assign cnt = c + {7'd0, en};
`endif

    // ---- 3.3 V compare and sum, with the drivers Yosys would not pick
    assign sum = q + cs;
    wire eq = (q == cs);
    wire g  = (q > cs);
    acrosync_hv__buf_8 u_match (.A(eq), .X(match));
    acrosync_hv__buf_2 u_gt (.A(g), .X(gt));
    acrosync_hv__inv_4 u_le (.A(g), .Y(le));

    assign id = 2'b10;
endmodule
