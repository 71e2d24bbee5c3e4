// ============================================================================
// seq.sv  Wake, sleep and code sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq #(
    parameter int unsigned HOLD_CYCLES  = 120,
    // ready follows the release of hold by 28 us, after the channel has
    // settled at 2 nA at every corner of the wake bench (35 us from en).
    parameter int unsigned READY_CYCLES = 280,
    parameter logic [2:0]  CODE_CENTRE  = 3'd3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic       hold,
    output logic       bias_en,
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

    logic                   gated_clk;
    logic                   awake_n;
    logic [1:0]             sync;
    state_t                 state;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] last;

    // ------------------------------------------------------------------------
    // Clock gate and synchroniser
    // ------------------------------------------------------------------------

    // The gate's latch is the first synchronising stage for en. Both stages
    // behind it, and the state, are held in reset while en is low, so the
    // channel sleeps at once and no clock edge reaches a flop asleep.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (en),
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

    assign code = CODE_CENTRE;

endmodule
