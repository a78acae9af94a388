// -----------------------------------------------------------------------------
// fanout.v                 slice.v with a second load on the first buffer
// -----------------------------------------------------------------------------

module fanout (PC, seed_in, q, side_y);
    input  PC;
    input  seed_in;
    output q;
    output side_y;

    wire seed;
    wire first_q;
    wire middle_x;
    wire second_q;
    wire back_x;
    wire third_q;

    sg13g2_buf_1 drive  (.A(seed_in), .X(seed));
    pterf_1      first  (.D(seed), .PC(PC), .Q(first_q));
    sg13g2_inv_1 side   (.A(seed), .Y(side_y));
    sg13g2_buf_1 middle (.A(first_q), .X(middle_x));
    nterf_1      second (.D(middle_x), .PC(PC), .Q(second_q));
    sg13g2_buf_1 back   (.A(second_q), .X(back_x));
    pterf_1      third  (.D(back_x), .PC(PC), .Q(third_q));
    sg13g2_buf_1 out    (.A(third_q), .X(q));
endmodule
