// ============================================================================
// logic_bench.sv  Self-checking sequencer bench around the channel model
// ============================================================================

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// One channel model with its own stimulus and checks
// ----------------------------------------------------------------------------

module logic_lane #(
    parameter real TRIP_NS = 6160.0,
    parameter int  CODE    = 3
) (
    input  logic clk,
    output int   checks,
    output int   failures,
    output logic done
);

    // Timing table, in clock edges from the wake
    localparam int  BIAS_EDGE  = 3;
    localparam int  TUNE_EDGE  = 24;
    localparam int  HOLD_EDGE  = 123;
    localparam int  READY_EDGE = 453;
    localparam int  RESET_CODE = 3;

    localparam real PERIOD_NS       = 100.0;
    localparam real TRIP_TYPICAL_NS = 6160.0;
    localparam real RC_FACTOR       = TRIP_NS / TRIP_TYPICAL_NS;

    // The first synchroniser stage samples the trip at the first edge after
    // it, and tune falls with the new code two edges later. A replica that
    // has not been seen by the end of hold is stopped there. Every lane trips
    // at least 20 ns from an edge, so the tolerance cannot move the decision.
    localparam int  TRIP_EDGES     = int'($ceil(TRIP_NS / PERIOD_NS));
    localparam int  DECISION_EDGE  = (TUNE_EDGE + TRIP_EDGES + 2 < HOLD_EDGE) ?
                                     TUNE_EDGE + TRIP_EDGES + 2 : HOLD_EDGE;
    localparam real TRIP_TOLERANCE = 10.0;
    localparam bit  TRIPS          = TRIP_NS < (DECISION_EDGE - TUNE_EDGE) * PERIOD_NS;

    localparam int  AT_READY       = READY_EDGE + 20;

    // ------------------------------------------------------------------------
    // Channel model
    // ------------------------------------------------------------------------

    real  in = 10.0e-12;
    real  out;
    logic rst_n;
    logic en;
    logic ready;

    mudex #(.RC_FACTOR(RC_FACTOR)) dut (
        .in    (in),
        .out   (out),
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .ready (ready)
    );

    wire       hold      = dut.sequencer.hold;
    wire       bias_en   = dut.sequencer.bias_en;
    wire       tune      = dut.sequencer.tune;
    wire       tuned     = dut.sequencer.tuned;
    wire [2:0] code      = dut.sequencer.code;
    wire       seq_ready = dut.sequencer.ready;
    wire       gated_clk = dut.sequencer.gated_clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string lane;
    string step;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("failed: %s, %s: %s", lane, step, what);
        end
    endtask

    // Wake records
    int         edges;
    bit         awake;
    int         bias_rises, bias_falls, bias_edge;
    int         tune_rises, tune_falls, tune_rise_edge, tune_fall_edge;
    int         tuned_rises;
    int         hold_rises, hold_falls, hold_edge;
    int         ready_rises, ready_falls, ready_edge;
    int         code_changes, code_edge;
    int         gated_edges, gated_after_ready, gated_asleep;
    real        tune_time, tuned_time;
    logic [2:0] code_start;

    // Sleep records
    bit         resting;
    int         rest_changes;

    // Invariants, each reported once per step
    bit         bad_port, bad_tuned, bad_unknown;

    always @(posedge clk) edges++;

    always @(posedge bias_en) if (awake) begin
        bias_rises++;
        bias_edge = edges;
        check(hold === 1'b1, "hold is closed when bias_en rises");
    end
    always @(negedge bias_en) if (awake) bias_falls++;

    always @(posedge tune) if (awake) begin
        tune_rises++;
        tune_rise_edge = edges;
        tune_time = $realtime;
        check(hold === 1'b1 && bias_en === 1'b1, "hold and bias_en are high when tune rises");
    end
    always @(negedge tune) if (awake) begin
        tune_falls++;
        tune_fall_edge = edges;
    end

    always @(posedge tuned) if (awake) begin
        tuned_rises++;
        tuned_time = $realtime;
    end

    always @(posedge hold) if (awake) hold_rises++;
    always @(negedge hold) if (awake) begin
        hold_falls++;
        hold_edge = edges;
    end

    always @(posedge ready) if (awake) begin
        ready_rises++;
        ready_edge = edges;
        check(hold === 1'b0 && bias_en === 1'b1, "hold is open and bias_en high when ready rises");
    end
    always @(negedge ready) if (awake) ready_falls++;

    always @(code) if (awake) begin
        code_changes++;
        code_edge = edges;
    end

    // The edge that raises ready still counts before it, because ready
    // changes after the flops have sampled.
    always @(posedge gated_clk) begin
        if (awake && ready !== 1'b1) gated_edges++;
        else if (awake)              gated_after_ready++;
        else if (en !== 1'b1)        gated_asleep++;
    end

    always @(hold or bias_en or tune or tuned or ready or code)
        if (resting) rest_changes++;

    always @(negedge clk) if (rst_n !== 1'bx) begin
        if (ready !== seq_ready && !bad_port) begin
            bad_port = 1'b1;
            check(1'b0, $sformatf("port ready %b differs from the sequencer's %b", ready, seq_ready));
        end
        if (tuned === 1'b1 && tune !== 1'b1 && !bad_tuned) begin
            bad_tuned = 1'b1;
            check(1'b0, "tuned is high while tune is low");
        end
        // The model's interface leaves tuned open while tune is low, so only
        // the sequencer's outputs must be known. Icarus 13 reads $isunknown
        // of a concatenation as 1, so the reduction XOR finds an unknown bit.
        if (^{hold, bias_en, tune, code, ready} === 1'bx && !bad_unknown) begin
            bad_unknown = 1'b1;
            check(1'b0, $sformatf("unknown output: hold %b, bias_en %b, tune %b, code %b, ready %b",
                                  hold, bias_en, tune, code, ready));
        end
    end

    task automatic begin_step(input string label);
        step        = label;
        bad_port    = 1'b0;
        bad_tuned   = 1'b0;
        bad_unknown = 1'b0;
    endtask

    // Exactly one change at the expected edge if the wake got there, else none
    task automatic expect_edge(input string what, input int count, input int seen, input int expected, input int stop);
        if (expected <= stop)
            check(count == 1 && seen == expected,
                  $sformatf("%s once at edge %0d, seen %0d, the last at edge %0d", what, expected, count, seen));
        else
            check(count == 0, $sformatf("%s not before edge %0d, seen %0d", what, expected, count));
    endtask

    task automatic expect_asleep(input logic [2:0] expected_code);
        check(hold === 1'b1,    $sformatf("hold closed asleep, reads %b", hold));
        check(bias_en === 1'b0, $sformatf("bias_en low asleep, reads %b", bias_en));
        check(tune === 1'b0,    $sformatf("tune low asleep, reads %b", tune));
        check(tuned !== 1'b1,   "tuned not high asleep");
        check(ready === 1'b0,   $sformatf("ready low asleep, reads %b", ready));
        check(code === expected_code, $sformatf("code %0d asleep, reads %b", expected_code, code));
    endtask

    // ------------------------------------------------------------------------
    // Wake, stop and sleep
    // ------------------------------------------------------------------------

    // en (or rst_n, with en already high) rises `phase` ns after a clock edge.
    task automatic start_wake(input string label, input bit by_reset, input real phase);
        begin_step(label);
        bias_rises = 0;  bias_falls = 0;  bias_edge = -1;
        tune_rises = 0;  tune_falls = 0;  tune_rise_edge = -1;  tune_fall_edge = -1;
        tuned_rises = 0;
        hold_rises = 0;  hold_falls = 0;  hold_edge = -1;
        ready_rises = 0; ready_falls = 0; ready_edge = -1;
        code_changes = 0; code_edge = -1;
        gated_edges = 0; gated_after_ready = 0;
        @(posedge clk) #(phase);
        edges      = 0;
        code_start = code;
        if (by_reset) rst_n = 1'b1;
        else          en    = 1'b1;
        awake = 1'b1;
    endtask

    // The wake is stopped by en or rst_n falling `phase` ns after edge `stop`.
    task automatic stop_wake(input int stop, input bit by_reset, input real phase);
        realtime    stopped;
        logic [2:0] held;
        wait (edges == stop);
        #(phase);
        stopped = $realtime;
        held    = code;
        awake   = 1'b0;
        if (by_reset) rst_n = 1'b0;
        else          en    = 1'b0;
        judge_wake(stop, stopped);
        #1;
        expect_asleep(by_reset ? RESET_CODE[2:0] : held);
    endtask

    task automatic judge_wake(input int stop, input realtime stopped);
        expect_edge("bias_en rises", bias_rises, bias_edge, BIAS_EDGE, stop);
        check(bias_falls == 0, "bias_en stays high awake");
        expect_edge("tune rises", tune_rises, tune_rise_edge, TUNE_EDGE, stop);
        expect_edge("tune falls", tune_falls, tune_fall_edge, DECISION_EDGE, stop);
        expect_edge("hold opens", hold_falls, hold_edge, HOLD_EDGE, stop);
        check(hold_rises == 0, "hold stays open once released");
        expect_edge("ready rises", ready_rises, ready_edge, READY_EDGE, stop);
        check(ready_falls == 0, "ready stays high awake");

        // Code
        if (DECISION_EDGE <= stop) begin
            check(code === CODE[2:0], $sformatf("code %0d after tuning, reads %b", CODE, code));
            if (code_start !== CODE[2:0])
                check(code_changes == 1 && code_edge == DECISION_EDGE,
                      $sformatf("code changes once at edge %0d, seen %0d, the last at edge %0d",
                                DECISION_EDGE, code_changes, code_edge));
            else
                check(code_changes == 0, $sformatf("code unchanged when already %0d", CODE));
        end else begin
            check(code_changes == 0 && code === code_start,
                  $sformatf("code held at %b before the decision, reads %b", code_start, code));
        end

        // Replica
        if (TRIPS && tune_rises == 1 && tune_time + TRIP_NS < stopped)
            check(tuned_rises == 1 && tuned_time - tune_time > TRIP_NS - TRIP_TOLERANCE
                                   && tuned_time - tune_time < TRIP_NS + TRIP_TOLERANCE,
                  $sformatf("replica trips once %0.1f ns after tune, seen %0d, the last at %0.1f ns",
                            TRIP_NS, tuned_rises, tuned_time - tune_time));
        else
            check(tuned_rises == 0, $sformatf("replica does not trip, seen %0d", tuned_rises));

        // Gated clock
        if (stop >= READY_EDGE) begin
            check(gated_edges == READY_EDGE,
                  $sformatf("gated clock gives %0d edges up to ready, gave %0d", READY_EDGE, gated_edges));
            check(gated_after_ready == 0,
                  $sformatf("no gated clock edge after ready, seen %0d", gated_after_ready));
        end else begin
            check(gated_edges == stop,
                  $sformatf("gated clock gives every edge of the wake, %0d of %0d", gated_edges, stop));
        end
    endtask

    // Outputs and code stay put, and no gated edge comes while en is low.
    task automatic rest(input int cycles, input logic [2:0] expected_code);
        rest_changes = 0;
        gated_asleep = 0;
        resting      = 1'b1;
        repeat (cycles) @(posedge clk);
        #1;
        resting = 1'b0;
        check(rest_changes == 0, $sformatf("outputs steady asleep, %0d changes", rest_changes));
        check(gated_asleep == 0, $sformatf("no gated clock edge while en is low, seen %0d", gated_asleep));
        expect_asleep(expected_code);
    endtask

    task automatic wake_and_stop(input string label, input bit start_by_reset, input real start_phase,
                                 input int stop, input bit stop_by_reset, input real stop_phase);
        start_wake(label, start_by_reset, start_phase);
        stop_wake(stop, stop_by_reset, stop_phase);
        if (stop_by_reset) begin
            rest(2, RESET_CODE[2:0]);
            @(posedge clk) #(stop_phase) en = 1'b0;
            rest(3, RESET_CODE[2:0]);
            @(posedge clk) #(start_phase) rst_n = 1'b1;
            rest(5, RESET_CODE[2:0]);
        end else begin
            rest(10, code);
        end
    endtask

    // ------------------------------------------------------------------------
    // Scenario
    // ------------------------------------------------------------------------

    localparam bit BY_EN    = 1'b0;
    localparam bit BY_RESET = 1'b1;

    initial begin
        checks   = 0;
        failures = 0;
        done     = 1'b0;
        awake    = 1'b0;
        resting  = 1'b0;
        lane     = $sformatf("rc %0.4f", RC_FACTOR);

        // Inputs start unknown, as at power-up.
        begin_step("power-up");
        #1;
        rst_n = 1'b0;
        en    = 1'b0;
        #1;
        expect_asleep(RESET_CODE[2:0]);
        rest(3, RESET_CODE[2:0]);
        @(posedge clk) #70 rst_n = 1'b1;
        rest(5, RESET_CODE[2:0]);

        // Sleep from every state by en
        wake_and_stop("wake from reset, en falls at ready", BY_EN, 70, AT_READY, BY_EN,    30);
        wake_and_stop("en falls in hold before tuning",     BY_EN, 30, 10,       BY_EN,    70);
        wake_and_stop("en falls during tuning",             BY_EN, 70, 30,       BY_EN,    30);
        wake_and_stop("en falls at the end of hold",        BY_EN, 30, 120,      BY_EN,    70);
        wake_and_stop("en falls in settle",                 BY_EN, 70, 250,      BY_EN,    30);
        wake_and_stop("wake at the held code",              BY_EN, 30, AT_READY, BY_EN,    70);

        // Reset from every state
        wake_and_stop("rst_n at ready",                     BY_EN, 70, AT_READY, BY_RESET, 30);
        wake_and_stop("rst_n in hold before tuning",        BY_EN, 30, 10,       BY_RESET, 70);
        wake_and_stop("rst_n during tuning",                BY_EN, 70, 30,       BY_RESET, 30);
        wake_and_stop("rst_n in settle",                    BY_EN, 30, 250,      BY_RESET, 70);
        wake_and_stop("wake after rst_n",                   BY_EN, 70, AT_READY, BY_EN,    30);

        begin_step("rst_n asleep");
        @(posedge clk) #30 rst_n = 1'b0;
        #1;
        expect_asleep(RESET_CODE[2:0]);
        rest(3, RESET_CODE[2:0]);
        @(posedge clk) #70 en = 1'b1;
        begin_step("en high during rst_n");
        rest(3, RESET_CODE[2:0]);

        // With en already high, the release of rst_n starts the wake.
        wake_and_stop("wake by the release of rst_n",       BY_RESET, 30, AT_READY, BY_EN, 70);

        done = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// Lanes, one replica timing each
// ----------------------------------------------------------------------------

module logic_bench;

    localparam int LANES          = 19;
    localparam int WATCHDOG_EDGES = 20000;

    logic clk = 1'b0;
    always #50 clk = ~clk;

    int   checks   [LANES];
    int   failures [LANES];
    logic done     [LANES];

    // Trip times 20 ns either side of every boundary of the code mapping,
    // the ends of the code range, the typical replica, a trip late in hold,
    // one just too late for hold and a replica that never trips. Trips at a
    // whole number of cycles would race the clock, so every trip time lies
    // off the clock edges.
    logic_lane #(.TRIP_NS( 4435.2), .CODE(7)) lane_fastest  (clk, checks[ 0], failures[ 0], done[ 0]);
    logic_lane #(.TRIP_NS( 4880.0), .CODE(7)) lane_7_low    (clk, checks[ 1], failures[ 1], done[ 1]);
    logic_lane #(.TRIP_NS( 4920.0), .CODE(6)) lane_6_high   (clk, checks[ 2], failures[ 2], done[ 2]);
    logic_lane #(.TRIP_NS( 5180.0), .CODE(6)) lane_6_low    (clk, checks[ 3], failures[ 3], done[ 3]);
    logic_lane #(.TRIP_NS( 5220.0), .CODE(5)) lane_5_high   (clk, checks[ 4], failures[ 4], done[ 4]);
    logic_lane #(.TRIP_NS( 5580.0), .CODE(5)) lane_5_low    (clk, checks[ 5], failures[ 5], done[ 5]);
    logic_lane #(.TRIP_NS( 5620.0), .CODE(4)) lane_4_high   (clk, checks[ 6], failures[ 6], done[ 6]);
    logic_lane #(.TRIP_NS( 5980.0), .CODE(4)) lane_4_low    (clk, checks[ 7], failures[ 7], done[ 7]);
    logic_lane #(.TRIP_NS( 6020.0), .CODE(3)) lane_3_high   (clk, checks[ 8], failures[ 8], done[ 8]);
    logic_lane #(.TRIP_NS( 6160.0), .CODE(3)) lane_typical  (clk, checks[ 9], failures[ 9], done[ 9]);
    logic_lane #(.TRIP_NS( 6480.0), .CODE(3)) lane_3_low    (clk, checks[10], failures[10], done[10]);
    logic_lane #(.TRIP_NS( 6520.0), .CODE(2)) lane_2_high   (clk, checks[11], failures[11], done[11]);
    logic_lane #(.TRIP_NS( 7080.0), .CODE(2)) lane_2_low    (clk, checks[12], failures[12], done[12]);
    logic_lane #(.TRIP_NS( 7120.0), .CODE(1)) lane_1_high   (clk, checks[13], failures[13], done[13]);
    logic_lane #(.TRIP_NS( 7780.0), .CODE(1)) lane_1_low    (clk, checks[14], failures[14], done[14]);
    logic_lane #(.TRIP_NS( 7820.0), .CODE(0)) lane_0_high   (clk, checks[15], failures[15], done[15]);
    logic_lane #(.TRIP_NS( 8562.4), .CODE(0)) lane_slowest  (clk, checks[16], failures[16], done[16]);
    logic_lane #(.TRIP_NS( 9650.0), .CODE(0)) lane_late     (clk, checks[17], failures[17], done[17]);
    logic_lane #(.TRIP_NS(12320.0), .CODE(0)) lane_never    (clk, checks[18], failures[18], done[18]);

    int total_checks;
    int total_failures;
    int finished;
    int watchdog;

    initial begin
        watchdog = 0;
        do begin
            @(posedge clk);
            watchdog++;
            finished = 0;
            foreach (done[i]) if (done[i] === 1'b1) finished++;
        end while (finished < LANES && watchdog < WATCHDOG_EDGES);

        total_checks   = 0;
        total_failures = 0;
        foreach (done[i]) begin
            total_checks   += checks[i];
            total_failures += failures[i];
        end
        if (finished < LANES) begin
            total_failures++;
            $display("failed: bench: %0d of %0d lanes finished within %0d edges", finished, LANES, WATCHDOG_EDGES);
        end

        $display("logic bench: %0d lanes, %0d checks", LANES, total_checks);
        $display("failures = %0d", total_failures);
        $finish;
    end

endmodule
