// -----------------------------------------------------------------------------
// nterf_1.v                nTERF flip-flop, functional model
// -----------------------------------------------------------------------------

module nterf_1 (D, PC, Q, Q_N);
    input  D;
    input  PC;
    output Q;
    output Q_N;

    reg state;

    always @(negedge PC)
        state <= D;

    assign Q   = state;
    assign Q_N = ~state;
endmodule
