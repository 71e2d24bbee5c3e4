// ============================================================================
// seq_cosim.sv  Sequencer with one vector each way
// ============================================================================

`timescale 1ns / 1ps

// d_cosim pairs its inputs and outputs with vectors, so the sequencer's
// ports are packed here: in[0] clk, in[1] rst_n, in[2] en and
// out[0] hold, out[1] bias_en, out[4:2] code, out[5] ready.
module seq_cosim (
    input  logic [2:0] in,
    output logic [5:0] out
);

    seq sequencer (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .en      (in[2]),
        .hold    (out[0]),
        .bias_en (out[1]),
        .code    (out[4:2]),
        .ready   (out[5])
    );

endmodule
