// ----------------------------------------------------------------------------
// counter18_tb.v   reset and event testbench of counter18
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module counter18_tb;

    localparam EVENTS = 72;
    localparam GAP    = 10.0;          // ns between events
    localparam LIMIT  = 16 * EVENTS;   // output transitions before the run is stopped

    reg  event_in, reset;
    wire o1, o2, o3, o4, o5, o6, o7, o8;
    wire [8:1] outputs = {o8, o7, o6, o5, o4, o3, o2, o1};

    counter18 dut (
        .event_in(event_in), .reset(reset),
        .o1(o1), .o2(o2), .o3(o3), .o4(o4), .o5(o5), .o6(o6), .o7(o7), .o8(o8)
    );

    integer errors   = 0;
    integer count    = 0;
    integer changes [1:8];
    reg     watching = 1'b0;
    integer toggle_count = 0;
    integer activity     = 0;
    integer i, k;

    // ---- transitions of each output -------------------------------------------

    genvar n;
    generate
        for (n = 1; n <= 8; n = n + 1) begin : watch
            always @(outputs[n])
                if (watching)
                    changes[n] = changes[n] + 1;
        end
    endgenerate

    // An oscillating netlist is stopped after a count of output transitions.
    // An oscillation in zero time, as in models without their delays, never
    // leaves its time step, which is why the testbench needs -gspecify.
    always @(outputs) begin
        activity = activity + 1;
        if (activity > LIMIT)
            $fatal(1, "counter18_tb: FAIL, more than %0d output transitions", LIMIT);
    end

    always @(o8)
        if (watching) begin
            $display("counter18_tb: o8 toggled at event %0d", count);
            toggle_count = toggle_count + 1;
        end

    // ---- expected state -------------------------------------------------------

    // Transitions that output i has made after k events: counter A steps on
    // every event, B on every third and C on every ninth.
    function integer expected;
        input integer i, k;
        integer m, c;
        begin
            m = k / 3;
            c = k / 9;
            case (i)
                1: expected = (k + 2) / 3;
                2: expected = (k + 1) / 3;
                3: expected = k / 3;
                4: expected = (m + 2) / 3;
                5: expected = (m + 1) / 3;
                6: expected = m / 3;
                7: expected = (c + 1) / 2;
                8: expected = c / 2;
                default: expected = 0;
            endcase
        end
    endfunction

    // ---- reset release --------------------------------------------------------

    // No resettable stage may see both inputs high when reset falls, because
    // it would then raise Q and put a spurious event into the counter.
    task check_release;
        begin
            if (dut.a_c1.A === 1'b1 && dut.a_c1.B === 1'b1) fail("a_c1 sees A = B = 1 at release");
            if (dut.a_c2.A === 1'b1 && dut.a_c2.B === 1'b1) fail("a_c2 sees A = B = 1 at release");
            if (dut.b_c1.A === 1'b1 && dut.b_c1.B === 1'b1) fail("b_c1 sees A = B = 1 at release");
            if (dut.b_c2.A === 1'b1 && dut.b_c2.B === 1'b1) fail("b_c2 sees A = B = 1 at release");
            if (dut.c_c1.A === 1'b1 && dut.c_c1.B === 1'b1) fail("c_c1 sees A = B = 1 at release");
            if (dut.c_c2.A === 1'b1 && dut.c_c2.B === 1'b1) fail("c_c2 sees A = B = 1 at release");
        end
    endtask

    task fail;
        input [8*64-1:0] text;
        begin
            $display("counter18_tb: error at event %0d: %0s", count, text);
            errors = errors + 1;
        end
    endtask

    // ---- stimulus -------------------------------------------------------------

    initial begin
        for (i = 1; i <= 8; i = i + 1)
            changes[i] = 0;
        event_in = 1'b0;
        reset    = 1'b1;
        #(GAP);

        for (i = 1; i <= 8; i = i + 1)
            if (outputs[i] !== 1'b0) begin
                $display("counter18_tb: o%0d is %b after reset", i, outputs[i]);
                errors = errors + 1;
            end
        check_release;
        reset = 1'b0;
        #(GAP);
        if (outputs !== 8'b0)
            fail("outputs moved after reset was released");
        watching = 1'b1;

        for (k = 1; k <= EVENTS; k = k + 1) begin
            count    = k;
            event_in = ~event_in;
            #(GAP);
            for (i = 1; i <= 8; i = i + 1) begin
                if (outputs[i] !== expected(i, k) % 2) begin
                    $display("counter18_tb: o%0d is %b after event %0d, expected %0d",
                             i, outputs[i], k, expected(i, k) % 2);
                    errors = errors + 1;
                end
                if (changes[i] != expected(i, k)) begin
                    $display("counter18_tb: o%0d made %0d transitions in %0d events, expected %0d",
                             i, changes[i], k, expected(i, k));
                    errors = errors + 1;
                    changes[i] = expected(i, k);
                end
            end
        end

        if (toggle_count != EVENTS / 18) begin
            $display("counter18_tb: o8 toggled %0d times in %0d events, expected %0d",
                     toggle_count, EVENTS, EVENTS / 18);
            errors = errors + 1;
        end
        if (errors != 0)
            $fatal(1, "counter18_tb: FAIL, %0d errors in %0d events", errors, EVENTS);
        $display("counter18_tb: PASS, %0d events", EVENTS);
        $finish;
    end

endmodule

`default_nettype wire
