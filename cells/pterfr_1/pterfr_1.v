// -----------------------------------------------------------------------------
// pterfr_1.v               pTERF flip-flop with synchronous reset
// -----------------------------------------------------------------------------

module pterfr_1 (D, RESET_B, PC, Q, Q_N);
    input  D;
    input  RESET_B;
    input  PC;
    output Q;
    output Q_N;

    reg state;

    always @(posedge PC)
        state <= D & RESET_B;

    assign Q   = state;
    assign Q_N = ~state;
endmodule
