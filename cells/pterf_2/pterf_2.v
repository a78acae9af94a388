// -----------------------------------------------------------------------------
// pterf_2.v                pTERF flip-flop, functional model
// -----------------------------------------------------------------------------

module pterf_2 (D, PC, Q, Q_N);
    input  D;
    input  PC;
    output Q;
    output Q_N;

    reg state;

    always @(posedge PC)
        state <= D;

    assign Q   = state;
    assign Q_N = ~state;
endmodule
