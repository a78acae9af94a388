// -----------------------------------------------------------------------------
// lfsr_selftest.v          Two-phase LFSR and signature register
// -----------------------------------------------------------------------------

module lfsr_selftest (
    input        PC,
    input        seed_load,
    input        seed_in,
    output [7:0] signature
);

    // pterf_1 outputs change after the rising PC edge and nterf_1 outputs
    // after the falling one. Logic into a pterf_1 D reads only nterf_1 outputs
    // and the seed ports, which move while PC is low, and logic into an
    // nterf_1 D reads only pterf_1 outputs, so no D moves while its flip-flop
    // is transparent.
    wire [7:0] state;
    wire [7:0] state_held;
    wire [7:0] state_next;
    wire [6:0] signature_held;
    wire [7:0] signature_next;
    wire       signature_feedback_held;

    // Pattern generator, x^8 + x^6 + x^5 + x^4 + 1
    wire feedback = state_held[7] ^ state_held[5] ^ state_held[4] ^ state_held[3];

    assign state_next = {state_held[6:0], seed_load ? seed_in : feedback};

    // Signature register on the same polynomial. Its feedback sum is formed
    // from the pterf_1 outputs and held in place of bit 7, which feeds nothing
    // else, because the whole five-input sum into misr_0 does not fit in the
    // half period before PC rises at ss.
    wire signature_feedback = signature[7] ^ signature[5] ^ signature[4] ^ signature[3];

    assign signature_next = seed_load ? 8'h00
                                      : {signature_held[6:0], signature_feedback_held} ^ state_held;

    // Pattern flip-flops
    pterf_1 lfsr_0 (.D(state_next[0]), .PC(PC), .Q(state[0]), .Q_N());
    pterf_1 lfsr_1 (.D(state_next[1]), .PC(PC), .Q(state[1]), .Q_N());
    pterf_1 lfsr_2 (.D(state_next[2]), .PC(PC), .Q(state[2]), .Q_N());
    pterf_1 lfsr_3 (.D(state_next[3]), .PC(PC), .Q(state[3]), .Q_N());
    pterf_1 lfsr_4 (.D(state_next[4]), .PC(PC), .Q(state[4]), .Q_N());
    pterf_1 lfsr_5 (.D(state_next[5]), .PC(PC), .Q(state[5]), .Q_N());
    pterf_1 lfsr_6 (.D(state_next[6]), .PC(PC), .Q(state[6]), .Q_N());
    pterf_1 lfsr_7 (.D(state_next[7]), .PC(PC), .Q(state[7]), .Q_N());

    nterf_1 lfsr_hold_0 (.D(state[0]), .PC(PC), .Q(state_held[0]), .Q_N());
    nterf_1 lfsr_hold_1 (.D(state[1]), .PC(PC), .Q(state_held[1]), .Q_N());
    nterf_1 lfsr_hold_2 (.D(state[2]), .PC(PC), .Q(state_held[2]), .Q_N());
    nterf_1 lfsr_hold_3 (.D(state[3]), .PC(PC), .Q(state_held[3]), .Q_N());
    nterf_1 lfsr_hold_4 (.D(state[4]), .PC(PC), .Q(state_held[4]), .Q_N());
    nterf_1 lfsr_hold_5 (.D(state[5]), .PC(PC), .Q(state_held[5]), .Q_N());
    nterf_1 lfsr_hold_6 (.D(state[6]), .PC(PC), .Q(state_held[6]), .Q_N());
    nterf_1 lfsr_hold_7 (.D(state[7]), .PC(PC), .Q(state_held[7]), .Q_N());

    // Signature flip-flops. signature[3] has the most loads of any pTERF
    // output (its hold stage, the feedback sum and the port), so the double
    // drive takes it.
    pterf_1 misr_0 (.D(signature_next[0]), .PC(PC), .Q(signature[0]), .Q_N());
    pterf_1 misr_1 (.D(signature_next[1]), .PC(PC), .Q(signature[1]), .Q_N());
    pterf_1 misr_2 (.D(signature_next[2]), .PC(PC), .Q(signature[2]), .Q_N());
    pterf_2 misr_3 (.D(signature_next[3]), .PC(PC), .Q(signature[3]), .Q_N());
    pterf_1 misr_4 (.D(signature_next[4]), .PC(PC), .Q(signature[4]), .Q_N());
    pterf_1 misr_5 (.D(signature_next[5]), .PC(PC), .Q(signature[5]), .Q_N());
    pterf_1 misr_6 (.D(signature_next[6]), .PC(PC), .Q(signature[6]), .Q_N());
    pterf_1 misr_7 (.D(signature_next[7]), .PC(PC), .Q(signature[7]), .Q_N());

    nterf_1 misr_hold_0 (.D(signature[0]), .PC(PC), .Q(signature_held[0]), .Q_N());
    nterf_1 misr_hold_1 (.D(signature[1]), .PC(PC), .Q(signature_held[1]), .Q_N());
    nterf_1 misr_hold_2 (.D(signature[2]), .PC(PC), .Q(signature_held[2]), .Q_N());
    nterf_1 misr_hold_3 (.D(signature[3]), .PC(PC), .Q(signature_held[3]), .Q_N());
    nterf_1 misr_hold_4 (.D(signature[4]), .PC(PC), .Q(signature_held[4]), .Q_N());
    nterf_1 misr_hold_5 (.D(signature[5]), .PC(PC), .Q(signature_held[5]), .Q_N());
    nterf_1 misr_hold_6 (.D(signature[6]), .PC(PC), .Q(signature_held[6]), .Q_N());
    nterf_1 misr_feedback_hold (.D(signature_feedback), .PC(PC), .Q(signature_feedback_held), .Q_N());

endmodule
