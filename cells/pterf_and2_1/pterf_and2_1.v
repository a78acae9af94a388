// -----------------------------------------------------------------------------
// pterf_and2_1.v           pTERF flip-flop on a dual-rail AND
// -----------------------------------------------------------------------------

module pterf_and2_1 (at, af, bt, bf, PC, Q, Q_N);
    input  at;
    input  af;
    input  bt;
    input  bf;
    input  PC;
    output Q;
    output Q_N;

    reg state;

    always @(posedge PC)
        state <= at & bt;

    assign Q   = state;
    assign Q_N = ~state;
endmodule
