// -----------------------------------------------------------------------------
// single.v                 One pterf_1 between kit buffers
// -----------------------------------------------------------------------------

module single (PC, seed_in, q);
    input  PC;
    input  seed_in;
    output q;

    wire seed;
    wire first_q;

    sg13g2_buf_1 drive (.A(seed_in), .X(seed));
    pterf_1 first (.D(seed), .PC(PC), .Q(first_q));
    sg13g2_buf_1 out (.A(first_q), .X(q));
endmodule
