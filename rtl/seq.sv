// ============================================================================
// seq.sv  Wake, sleep and code sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq #(
    parameter int unsigned HOLD_CYCLES  = 120,
    // ready follows the release of hold by 33 us, after the channel has
    // settled at 2 nA to its static operating point at every corner of the
    // wake bench (45 us from en at ss_cold).
    parameter int unsigned READY_CYCLES = 330,
    // The replica is released this many cycles into hold, once the bias has
    // started. It crosses its threshold TUNE_NOMINAL cycles later at the
    // typical corner, and the synchroniser adds TUNE_LATENCY to the count.
    parameter int unsigned TUNE_START   = 20,
    parameter int unsigned TUNE_NOMINAL = 62,
    parameter int unsigned TUNE_LATENCY = 2,
    parameter logic [2:0]  CODE_CENTRE  = 3'd3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       tuned,
    output logic       hold,
    output logic       bias_en,
    output logic       tune,
    output logic [2:0] code,
    output logic       ready
);

    localparam int unsigned COUNT_MAX   = (HOLD_CYCLES > READY_CYCLES) ? HOLD_CYCLES : READY_CYCLES;
    localparam int unsigned COUNT_WIDTH = $clog2(COUNT_MAX + 1);

    localparam logic [COUNT_WIDTH-1:0] HOLD_LAST  = HOLD_CYCLES - 1;
    localparam logic [COUNT_WIDTH-1:0] READY_LAST = READY_CYCLES - 1;

    typedef enum logic [1:0] {
        SLEEP  = 2'd0,
        HOLD   = 2'd1,
        SETTLE = 2'd2,
        READY  = 2'd3
    } state_t;

    logic                   clock_enable;
    logic                   gated_clk;
    logic                   awake_n;
    logic [1:0]             sync;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] last;
    logic [1:0]             tuned_sync;
    logic                   tune_end;

    // ------------------------------------------------------------------------
    // Clock gate and synchroniser
    // ------------------------------------------------------------------------

    // The gate's latch is the first synchronising stage for en. Both stages
    // behind it, and the state, are held in reset while en is low, so the
    // channel sleeps at once and no clock edge reaches a flop asleep. The
    // edge that raises ready is the last one until en falls, so no flop
    // switches while the channel measures.
    assign clock_enable = en & ~ready;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    assign awake_n = ~(rst_n & en);

    always_ff @(posedge gated_clk or posedge awake_n) begin
        if (awake_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    // ------------------------------------------------------------------------
    // Wake sequence
    // ------------------------------------------------------------------------

    assign last = (state == HOLD) ? HOLD_LAST : READY_LAST;

    always_ff @(posedge gated_clk or posedge awake_n) begin
        if (awake_n) begin
            state <= SLEEP;
            count <= '0;
        end else begin
            case (state)
                SLEEP: begin
                    count <= '0;
                    if (sync[1]) state <= HOLD;
                end
                HOLD, SETTLE: begin
                    if (count == last) begin
                        if (state == HOLD) state <= SETTLE;
                        else               state <= READY;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                default: begin
                    state <= READY;
                    count <= '0;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // Registered, so that no decode glitch reaches the analog switches.
    always_ff @(posedge gated_clk or posedge awake_n) begin
        if (awake_n) begin
            hold    <= 1'b1;
            bias_en <= 1'b0;
            ready   <= 1'b0;
        end else begin
            hold    <= (state == SLEEP) || (state == HOLD && count != last);
            bias_en <= (state != SLEEP) || sync[1];
            ready   <= (state == READY) || (state == SETTLE && count == last);
        end
    end

    // ------------------------------------------------------------------------
    // Time-constant tuning
    // ------------------------------------------------------------------------

    // Code k puts (0.76 + 0.08 k) R_nom in each tapped resistor, so it takes
    // the RC factor (cycles / TUNE_NOMINAL) back to within half a step of 1.
    // Bound k is the largest hold count at the trip for which code k or more
    // is right, TUNE_START + 1 of those cycles having passed before release.
    function automatic logic [2:0] code_for(input logic [COUNT_WIDTH-1:0] held);
        code_for = 3'd0;
        for (int k = 1; k <= 7; k++) begin
            if (held <= TUNE_START + 1 + TUNE_LATENCY + (TUNE_NOMINAL * 100) / (72 + 8 * k))
                code_for = code_for + 3'd1;
        end
    endfunction

    // The replica runs from TUNE_START until the comparator trips or hold
    // ends. One that never trips is the slowest RC, so it takes code 0.
    assign tune_end = (state == HOLD) && tune && (tuned_sync[1] || count == HOLD_LAST);

    always_ff @(posedge gated_clk or posedge awake_n) begin
        if (awake_n) begin
            tuned_sync <= 2'b00;
            tune       <= 1'b0;
        end else begin
            tuned_sync <= {tuned_sync[0], tuned};
            if (tune_end)                                tune <= 1'b0;
            else if (state == HOLD && count == TUNE_START) tune <= 1'b1;
        end
    end

    // The code survives sleep, so that the channel wakes at its last code,
    // and only rst_n returns it to the centre.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)        code <= CODE_CENTRE;
        else if (tune_end) code <= tuned_sync[1] ? code_for(count) : 3'd0;
    end

endmodule
