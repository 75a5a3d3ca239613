// ----------------------------------------------------------------------------
// xor2_bench.v   path delays of the mab_xor2_2 model under each side state
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module xor2_bench;

    reg  A = 1'b0;
    reg  B = 1'b0;
    wire X;

    mab_xor2_2 dut (.X(X), .A(A), .B(B));

    always @(X)
        $display("X %b %0t", X, $realtime);

    // one input edge every 10 ns, each path and edge once
    initial begin
        $timeformat(-12, 0, "", 0);
        #10 A = 1'b1;
        #10 A = 1'b0;
        #10 B = 1'b1;
        #10 A = 1'b1;
        #10 A = 1'b0;
        #10 B = 1'b0;
        #10 A = 1'b1;
        #10 B = 1'b1;
        #10 B = 1'b0;
        #10 $finish;
    end

endmodule
