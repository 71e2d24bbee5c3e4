// ============================================================================
// logic_reset.sv  Sequencer outputs after reset, inputs unknown
// ============================================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam int TRIP_CYCLES = 62;
    localparam int OUTPUTS     = 7;

    logic clk = 1'b0;
    always #50 clk = ~clk;

    logic       rst_n;
    logic       en;
    logic       tuned;
    logic       hold;
    logic       bias_en;
    logic       tune;
    logic [2:0] code;
    logic       ready;

    seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .tuned   (tuned),
        .hold    (hold),
        .bias_en (bias_en),
        .tune    (tune),
        .code    (code),
        .ready   (ready)
    );

    // ------------------------------------------------------------------------
    // Replica
    // ------------------------------------------------------------------------

    // The comparator's output is not defined while tune is low, so tuned is
    // unknown then. Once released, the replica trips on a falling clock edge,
    // clear of the edges that sample it.
    int tune_cycles;

    always @(tune) begin
        tuned       = (tune === 1'b1) ? 1'b0 : 1'bx;
        tune_cycles = 0;
    end

    always @(negedge clk) if (tune === 1'b1) begin
        tune_cycles = tune_cycles + 1;
        if (tune_cycles == TRIP_CYCLES) tuned = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    string names [OUTPUTS] = '{"hold", "bias_en", "tune", "code[0]", "code[1]", "code[2]", "ready"};
    int    counts[OUTPUTS];
    real   first [OUTPUTS];
    int    samples;
    int    unknowns;
    int    wakes;
    bit    watching;

    task automatic sample;
        logic [OUTPUTS-1:0] bits;
        bits = {ready, code, tune, bias_en, hold};
        samples++;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
                if (counts[i] == 0) first[i] = $realtime;
                counts[i]++;
                unknowns++;
            end
        end
    endtask

    // Every output is sampled 1 ns after each clock edge and each input change.
    always @(clk) if (watching) begin
        #1;
        sample();
    end

    always @(rst_n or en or tuned) if (watching) begin
        #1;
        sample();
    end

    always @(posedge ready) wakes++;

    // ------------------------------------------------------------------------
    // Scenario
    // ------------------------------------------------------------------------

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #70;
    endtask

    initial begin
        samples  = 0;
        unknowns = 0;
        wakes    = 0;
        watching = 1'b0;
        foreach (counts[i]) counts[i] = 0;

        // Power-up with every input unknown, then rst_n with en still unknown
        #10;
        rst_n    = 1'b0;
        watching = 1'b1;
        cycles(10);

        // en is driven low before the release
        en = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(5);

        // Whole wake, sleep at ready
        en = 1'b1;
        cycles(470);
        en = 1'b0;
        cycles(5);

        // rst_n during tuning, with en unknown in reset
        en = 1'b1;
        cycles(40);
        rst_n = 1'b0;
        cycles(2);
        en = 1'bx;
        cycles(5);
        en = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(5);

        // en falls during tuning, then a whole wake at the held code
        en = 1'b1;
        cycles(50);
        en = 1'b0;
        cycles(5);
        en = 1'b1;
        cycles(470);
        en = 1'b0;
        cycles(5);

        watching = 1'b0;
        #2;
        for (int i = 0; i < OUTPUTS; i++)
            if (counts[i] > 0)
                $display("unknown: %s in %0d samples, the first at %0.1f ns", names[i], counts[i], first[i]);
        $display("reset test: %0d samples of %0d outputs, ready rose %0d times", samples, OUTPUTS, wakes);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
