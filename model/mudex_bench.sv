// ============================================================================
// mudex_bench.sv  Model driven from a stimulus file
// ============================================================================

`timescale 1ns / 1ps

module mudex_bench #(
    parameter real RC_FACTOR       = 1.01425,
    parameter real TAU_CSA_NS      = 31.03,
    parameter real RESET_LOW_MV    = 78.22,
    parameter real RESET_HIGH_MV   = 292.7,
    parameter real COPY_ERROR      = 0.00132,
    parameter real TAU_AMP_NS      = 88.6,
    parameter real CI_FF           = 917.5,
    parameter real RI_MOHM         = 1.1546,
    parameter real INT_NONLINEAR   = 0.00298,
    parameter real SK_GAIN         = 3.3396,
    parameter real TAU_S_US        = 1.0873,
    parameter real SK_DAMPING      = 0.9495,
    parameter real TAU_OUT_NS      = 197.5,
    parameter real FOLLOWER_GAIN   = 0.9611,
    parameter real FOLLOWER_NONLIN = -0.00102,
    parameter real TAU_FOLLOWER_NS = 14.67,
    parameter real BASELINE_V      = 1.2983,
    parameter real FLOOR_V         = 0.5647,
    parameter real SLEEP_V         = 0.3805,
    parameter real HOLD_V          = 0.5652,
    parameter real RECOVERY_MV     = 4.317,
    parameter real RECOVERY_US     = 18.59,
    parameter real BIAS_START_US   = 0.7267,
    parameter real ENC_E           = 0.0,
    parameter int  SEED            = 1,
    parameter real STEP_NS         = 10.0
);

    // The stimulus file holds one breakpoint a line: time in ns, input
    // current in A and en (0 or 1). The current is interpolated between
    // breakpoints and en holds until the next. The bench writes time (s),
    // out, ready and the input current every step, and stops at the last
    // breakpoint.
    real  in;
    real  out;
    logic clk;
    logic rst_n;
    logic en;
    logic ready;

    mudex #(
        .RC_FACTOR       (RC_FACTOR),
        .TAU_CSA_NS      (TAU_CSA_NS),
        .RESET_LOW_MV    (RESET_LOW_MV),
        .RESET_HIGH_MV   (RESET_HIGH_MV),
        .COPY_ERROR      (COPY_ERROR),
        .TAU_AMP_NS      (TAU_AMP_NS),
        .CI_FF           (CI_FF),
        .RI_MOHM         (RI_MOHM),
        .INT_NONLINEAR   (INT_NONLINEAR),
        .SK_GAIN         (SK_GAIN),
        .TAU_S_US        (TAU_S_US),
        .SK_DAMPING      (SK_DAMPING),
        .TAU_OUT_NS      (TAU_OUT_NS),
        .FOLLOWER_GAIN   (FOLLOWER_GAIN),
        .FOLLOWER_NONLIN (FOLLOWER_NONLIN),
        .TAU_FOLLOWER_NS (TAU_FOLLOWER_NS),
        .BASELINE_V      (BASELINE_V),
        .FLOOR_V         (FLOOR_V),
        .SLEEP_V         (SLEEP_V),
        .HOLD_V          (HOLD_V),
        .RECOVERY_MV     (RECOVERY_MV),
        .RECOVERY_US     (RECOVERY_US),
        .BIAS_START_US   (BIAS_START_US),
        .ENC_E           (ENC_E),
        .SEED            (SEED),
        .STEP_NS         (STEP_NS)
    ) dut (
        .in    (in),
        .out   (out),
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .ready (ready)
    );

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------

    initial begin
        clk = 1'b0;
        #50 clk = 1'b1;
        forever #50 clk = ~clk;
    end

    initial begin
        rst_n = 1'b1;
        #20  rst_n = 1'b0;
        #180 rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Stimulus and record
    // ------------------------------------------------------------------------

    string stimulus_path, wave_path;
    integer stimulus, wave, fields, enable;
    real    next_time, next_current, last_time, last_current;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("wave=%s", wave_path)) begin
            $display("mudex_bench: +stimulus=FILE and +wave=FILE are required");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_path, "r");
        wave     = $fopen(wave_path, "w");
        if (stimulus == 0 || wave == 0) begin
            $display("mudex_bench: cannot open %s or %s", stimulus_path, wave_path);
            $fatal(1);
        end

        in = 0.0;
        en = 1'b0;
        last_time = 0.0;
        last_current = 0.0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%f %f %d\n", next_time, next_current, enable);
            if (fields != 3) begin
                if ($feof(stimulus) && fields <= 0) break;
                $display("mudex_bench: unreadable stimulus line after %0.3f ns", last_time);
                $fatal(1);
            end
            if (next_time < last_time) begin
                $display("mudex_bench: stimulus time runs backwards at %0.3f ns", next_time);
                $fatal(1);
            end
            while ($realtime + STEP_NS <= next_time) begin
                #(STEP_NS);
                in = last_current + (next_current - last_current)
                     * ($realtime - last_time) / (next_time - last_time);
                $fwrite(wave, "%.9e %.9e %0d %.9e\n", $realtime * 1e-9, out, ready, in);
            end
            #(next_time - $realtime);
            in = next_current;
            en = enable[0];
            last_time = next_time;
            last_current = next_current;
        end
        $fclose(wave);
        $finish;
    end

endmodule
