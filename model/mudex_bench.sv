// ============================================================================
// mudex_bench.sv  Model driven from a stimulus file
// ============================================================================

`timescale 1ns / 1ps

module mudex_bench #(
    parameter real RC_FACTOR      = 1.0,
    parameter real GAIN_MV_FC     = 19.03,
    parameter real NONLINEARITY   = -0.0086,
    parameter real TAU_US         = 1.113,
    parameter real GAIN_LEAK_PCT  = 0.39,
    parameter real BASELINE_V     = 1.298,
    parameter real BASELINE_MV_NA = 73.96,
    parameter real RESET_LOW_MV   = 78.22,
    parameter real RESET_HIGH_MV  = 292.7,
    parameter real BIAS_START_US  = 0.727,
    parameter real FLOOR_V        = 0.565,
    parameter real STEP_NS        = 10.0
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
        .RC_FACTOR      (RC_FACTOR),
        .GAIN_MV_FC     (GAIN_MV_FC),
        .NONLINEARITY   (NONLINEARITY),
        .TAU_US         (TAU_US),
        .GAIN_LEAK_PCT  (GAIN_LEAK_PCT),
        .BASELINE_V     (BASELINE_V),
        .BASELINE_MV_NA (BASELINE_MV_NA),
        .RESET_LOW_MV   (RESET_LOW_MV),
        .RESET_HIGH_MV  (RESET_HIGH_MV),
        .BIAS_START_US  (BIAS_START_US),
        .FLOOR_V        (FLOOR_V),
        .STEP_NS        (STEP_NS)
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
