// A small design for Yosys abc -liberty: 4-bit equality compare and a mux,
// with constants, mapped onto our cells only.
module map_design (input [3:0] a, input [3:0] b, input s, output eq, output [3:0] m, output one, output zero);
    assign eq = (a == b);
    assign m = s ? a : ~b;
    assign one = 1'b1;
    assign zero = 1'b0;
endmodule
