// ============================================================================
// haboc_seq_cosim.sv
// Vector wrapper of the sequencer for d_cosim
// ============================================================================

// vlnggen orders the ports of a module as it likes, so the sequencer is seen
// through one input and one output vector. The instance in ngspice lists the
// nodes of each vector most significant bit first.
module haboc_seq_cosim (
    input  logic [8:0]  din,
    output logic [13:0] dout
);

    haboc_seq sequencer (
        .clk        (din[8]),
        .rst_n      (din[7]),
        .range_fast (din[6]),
        .code       (din[5:0]),
        .az         (dout[13]),
        .eq         (dout[12]),
        .cross_phase(dout[11]),
        .tap        (dout[10]),
        .sample     (dout[9]),
        .ren        (dout[8]),
        .valid      (dout[7]),
        .fast       (dout[6]),
        .code_q     (dout[5:0])
    );

endmodule
