// ----------------------------------------------------------------------------
// celement_bench.v   hold, switch and reset of the C-element models
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module celement_bench;

    reg  A = 1'b0;
    reg  B = 1'b0;
    reg  R = 1'b1;
    wire Q;
    wire QR;

    integer checks = 0;
    integer errors = 0;

    mab_c2_2  c2  (.Q(Q),  .A(A), .B(B));
    mab_c2r_2 c2r (.Q(QR), .A(A), .B(B), .R(R));

    // inputs, then both outputs 1 ns later; x where a model holds no state yet
    task step(input a, input b, input r, input q, input qr);
        begin
            A = a;
            B = b;
            R = r;
            #1;
            checks = checks + 1;
            if (Q !== q || QR !== qr) begin
                errors = errors + 1;
                $display("FAIL A=%b B=%b R=%b: Q=%b, not %b; reset Q=%b, not %b",
                         a, b, r, Q, q, QR, qr);
            end
            #9;
        end
    endtask

    initial begin
        // A  B  R  Q  QR
        step(0, 0, 1, 0, 0);
        step(1, 0, 1, 0, 0);
        step(1, 1, 1, 1, 0);
        step(1, 0, 1, 1, 0);
        step(1, 0, 0, 1, 0);
        step(0, 0, 0, 0, 0);
        step(0, 1, 0, 0, 0);
        step(1, 1, 0, 1, 1);
        step(0, 1, 0, 1, 1);
        step(0, 1, 1, 1, 0);
        step(0, 1, 0, 1, 0);
        step(1, 1, 0, 1, 1);
        step(1, 0, 0, 1, 1);
        step(1, 0, 1, 1, 0);
        step(0, 0, 1, 0, 0);
        step(0, 0, 0, 0, 0);
        step(1, 0, 0, 0, 0);
        $display("checks %0d errors %0d", checks, errors);
        $finish;
    end

endmodule
