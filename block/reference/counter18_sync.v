// ---------------------------------------------------------------------------
// counter18_sync.v   synchronous mod-18 counter with toggle output
// ---------------------------------------------------------------------------

`default_nettype none

// reset is asynchronous and active high
module counter18_sync (
    input  wire clk,
    input  wire reset,
    output reg  out
);

    localparam [4:0] LAST = 5'd17;

    reg [4:0] count;

    always @(posedge clk or posedge reset) begin
        if (reset) begin
            count <= 5'd0;
            out   <= 1'b0;
        end else if (count == LAST) begin
            count <= 5'd0;
            out   <= ~out;
        end else begin
            count <= count + 5'd1;
        end
    end

endmodule

`default_nettype wire
