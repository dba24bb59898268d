// A small netlist of our cells for OpenSTA: one path through every logic cell.
module sta_chain (input a, input b, output y);
    wire n1, n2, n3, n4, n5, n6;
    acrosync_hv__buf_2    u1 (.A(a),  .X(n1));
    acrosync_hv__inv_1    u2 (.A(n1), .Y(n2));
    acrosync_hv__nand2_1  u3 (.A(n2), .B(b), .Y(n3));
    acrosync_hv__nor2_1   u4 (.A(n3), .B(b), .Y(n4));
    acrosync_hv__inv_4    u5 (.A(n4), .Y(n5));
    acrosync_hv__clkbuf_4 u6 (.A(n5), .X(n6));
    acrosync_hv__buf_8    u7 (.A(n6), .X(y));
endmodule
