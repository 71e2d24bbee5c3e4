// ============================================================================
// seq_cosim.sv  Sequencer with one vector each way
// ============================================================================

`timescale 1ns / 1ps

// d_cosim pairs its inputs and outputs with vectors, so the sequencer's
// ports are packed here: in[0] clk, in[1] rst_n, in[2] en, in[3] tuned and
// out[0] hold, out[1] bias_en, out[4:2] code, out[5] ready, out[6] tune.
module seq_cosim (
    input  logic [3:0] in,
    output logic [6:0] out
);

    seq sequencer (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .en      (in[2]),
        .tuned   (in[3]),
        .hold    (out[0]),
        .bias_en (out[1]),
        .code    (out[4:2]),
        .ready   (out[5]),
        .tune    (out[6])
    );

endmodule
