// Icarus -gspecify: the library's specify delay on inv_1 must take effect.
`timescale 1ns/1ps
module specify_tb;
    reg a;
    wire y;
    acrosync_hv__inv_1 dut (.A(a), .Y(y));
    real t0;
    initial begin
        a = 1'b0;
        #10;
        t0 = $realtime;
        a = 1'b1;
        @(negedge y);
        $display("DELAY %0.3f", $realtime - t0);
        $finish;
    end
endmodule
