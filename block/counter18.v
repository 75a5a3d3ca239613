// ----------------------------------------------------------------------------
// counter18.v   mod-18 event counter of mabrik cells
// ----------------------------------------------------------------------------

`default_nettype none

module counter18 (
    input  wire event_in,
    input  wire reset,
    output wire o1, o2, o3,
    output wire o4, o5, o6,
    output wire o7, o8
);

    wire spare_lo, spare_hi;
    wire event_a, event_b, event_c;
    wire event_a_n, event_b_n;
    wire o1_far, o4_far, o7_far;
    wire back_a, back_b, back_c;
    wire merged_c, merged_c_n, extra_c;
    wire merged_in;

    // ---- input merger ---------------------------------------------------------

    // The second channel of the input merger is a spare, tied low.
    mab_tie_1  tie      (.HI(spare_hi), .LO(spare_lo));
    mab_xor2_2 merge_in (.A(event_in), .B(spare_lo), .X(merged_in));

    // ---- counter A, modulo 3 --------------------------------------------------

    mab_buf_8  a_drive (.A(merged_in), .X(event_a));
    mab_inv_4  a_inv   (.A(event_a), .Y(event_a_n));
    mab_c2r_2  a_c1    (.A(event_a), .B(back_a), .R(reset), .Q(o1));
    mab_buf_8  a_out1  (.A(o1), .X(o1_far));
    mab_c2r_2  a_c2    (.A(event_a_n), .B(o1_far), .R(reset), .Q(o2));
    mab_c2_2   a_c3    (.A(event_a), .B(o2), .Q(o3));
    mab_inv_4  a_back  (.A(o3), .Y(back_a));

    // ---- counter B, modulo 3 --------------------------------------------------

    mab_buf_8  b_drive (.A(o3), .X(event_b));
    mab_inv_4  b_inv   (.A(event_b), .Y(event_b_n));
    mab_c2r_2  b_c1    (.A(event_b), .B(back_b), .R(reset), .Q(o4));
    mab_buf_8  b_out1  (.A(o4), .X(o4_far));
    mab_c2r_2  b_c2    (.A(event_b_n), .B(o4_far), .R(reset), .Q(o5));
    mab_c2_2   b_c3    (.A(event_b), .B(o5), .Q(o6));
    mab_inv_4  b_back  (.A(o6), .Y(back_b));

    // ---- counter C, modulo 2 --------------------------------------------------

    // The extra transition of the even counter: extra_c toggles on every
    // second event and is merged back into the counter's own input.
    mab_buf_8  c_drive (.A(o6), .X(event_c));
    mab_xor2_2 c_merge (.A(event_c), .B(extra_c), .X(merged_c));
    mab_inv_4  c_inv   (.A(merged_c), .Y(merged_c_n));
    mab_c2r_2  c_c1    (.A(merged_c), .B(back_c), .R(reset), .Q(o7));
    mab_buf_8  c_out1  (.A(o7), .X(o7_far));
    mab_c2r_2  c_c2    (.A(merged_c_n), .B(o7_far), .R(reset), .Q(extra_c));
    mab_c2_2   c_c3    (.A(merged_c), .B(extra_c), .Q(o8));
    mab_inv_4  c_back  (.A(o8), .Y(back_c));

endmodule

`default_nettype wire
