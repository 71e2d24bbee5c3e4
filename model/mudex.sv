// ============================================================================
// mudex.sv  Real-number model of the MUDEX channel
// ============================================================================

`timescale 1ns / 1ps

module mudex #(
    parameter real RC_FACTOR      = 1.0,     // replica RC over its typical value
    // Fitted at tt by the model bench (MUDEX real-number model, section 3)
    parameter real GAIN_MV_FC     = 19.03,   // peak per fC at 10 pA, small signal
    parameter real NONLINEARITY   = -0.0086, // quadratic term of the peak, per volt
    parameter real TAU_US         = 1.113,   // shaping time constant at RC factor 1, code 3
    parameter real GAIN_LEAK_PCT  = 0.39,    // gain change from 10 pA to 2 nA
    parameter real BASELINE_V     = 1.298,   // output baseline without leakage
    parameter real BASELINE_MV_NA = 73.96,   // baseline fall per nA of leakage
    parameter real RESET_LOW_MV   = 78.22,   // out1 over in at 10 pA
    parameter real RESET_HIGH_MV  = 292.7,   // out1 over in at 2 nA
    parameter real BIAS_START_US  = 0.727,   // bias_en to reference currents within 1%
    parameter real FLOOR_V        = 0.565,   // lowest output level
    parameter real STEP_NS        = 10.0     // integration step
) (
    input  real  in,     // current drawn out of the input node, A (leakage plus signal)
    output real  out,    // output voltage, V
    input  logic clk,    // 10 MHz
    input  logic rst_n,
    input  logic en,
    output logic ready
);

    // ------------------------------------------------------------------------
    // Design constants
    // ------------------------------------------------------------------------

    localparam real FEEDBACK_F          = 300e-15;
    localparam real LEAK_LOW_A          = 10e-12;
    localparam real LEAK_HIGH_A         = 2e-9;
    localparam real REPLICA_CROSSING_NS = 6160.0;
    localparam real E2                  = 7.38905609893065;

    // The baseline's share beyond the shape's own DC gain follows the dark
    // current through two poles far below the shaping, so that a charge
    // barely moves it within its pulse.
    localparam real DARK_TAU_NS         = 30e3;

    logic       hold;
    logic       bias_en;
    logic       tune;
    logic       tuned;
    logic [2:0] code;

    // ------------------------------------------------------------------------
    // Sequencer and replica
    // ------------------------------------------------------------------------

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

    initial tuned = 1'b0;

    // The replica crosses its threshold RC_FACTOR x 6.16 us after its
    // release. A release that ends first is cancelled, so that no late
    // crossing reaches the next wake.
    always @(posedge tune) begin : replica
        #(RC_FACTOR * REPLICA_CROSSING_NS) tuned = 1'b1;
    end

    always @(negedge tune) begin
        disable replica;
        tuned = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Bias start
    // ------------------------------------------------------------------------

    logic biased;

    initial biased = 1'b0;

    always @(posedge bias_en) begin : bias_start
        #(BIAS_START_US * 1e3) biased = 1'b1;
    end

    always @(negedge bias_en) begin
        disable bias_start;
        biased = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Reset device
    // ------------------------------------------------------------------------

    // Mf carries i_s (exp(v / slope) - 1) at v = out1 - in. The slope and i_s
    // are solved from the two drops that the core run measured.
    real reset_slope;
    real reset_is;

    function automatic real reset_current(input real drop);
        return reset_is * ($exp(drop / reset_slope) - 1.0);
    endfunction

    initial begin : reset_fit
        real low, high, ratio, lower, upper;
        low   = RESET_LOW_MV * 1e-3;
        high  = RESET_HIGH_MV * 1e-3;
        ratio = LEAK_HIGH_A / LEAK_LOW_A;
        lower = 1e-3;
        upper = 1.0;
        repeat (60) begin
            reset_slope = (lower + upper) / 2;
            if (($exp(high / reset_slope) - 1.0) / ($exp(low / reset_slope) - 1.0) > ratio)
                lower = reset_slope;
            else
                upper = reset_slope;
        end
        reset_is = LEAK_LOW_A / ($exp(low / reset_slope) - 1.0);
    end

    // ------------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------------

    real tau;          // integrator and Sallen-Key time constant, s
    real shape_ohm;    // V per A of the CR-RC2 chain at DC
    real integrator;   // currents after each of the three poles
    real shaper_a;
    real shaper_b;
    real drop;         // out1 - in
    real i_reset;      // current that Mf carries
    real dark_a;       // input current through the two dark-current poles
    real dark;
    real dark_pole;    // step response of each dark-current pole over STEP_NS
    real gain;
    real linear;
    real fall;

    initial begin
        integrator = 0.0;
        shaper_a   = 0.0;
        shaper_b   = 0.0;
        drop       = 0.0;
        i_reset    = 0.0;
        dark_a     = 0.0;
        dark       = 0.0;
        dark_pole  = 1.0 - $exp(-STEP_NS / DARK_TAU_NS);
        out        = 0.0;
    end

    // Code k puts (0.76 + 0.08 k) R_nom in each tapped resistor, on top of the
    // RC factor of the corner. The shape's DC gain follows from the peak gain,
    // since a charge Q peaks at Q e^-2 2 shape_ohm / tau.
    always #(STEP_NS) begin : step
        real dt, pole, feed, charge_in, conductance;
        dt  = STEP_NS * 1e-9;
        tau = TAU_US * 1e-6 * RC_FACTOR * (0.76 + 0.08 * code);
        shape_ohm = GAIN_MV_FC * 1e12 * tau * E2 / 2.0;
        pole = 1.0 - $exp(-dt / tau);

        // reset device, held at zero drop by the hold switch
        if (!biased || hold) begin
            drop    = 0.0;
            i_reset = 0.0;
        end else begin
            conductance = reset_is * $exp(drop / reset_slope) / reset_slope;
            drop = drop + dt / FEEDBACK_F * (in - reset_current(drop))
                          / (1.0 + dt / FEEDBACK_F * conductance);
            if (drop < 0.0) drop = 0.0;
            i_reset = reset_current(drop);
        end

        // pole-zero copies hand the input current to the integrator, and the
        // Sallen-Key stage adds two poles
        feed = (biased && !hold) ? in : 0.0;
        integrator = integrator + pole * (feed - integrator);
        shaper_a   = shaper_a + pole * (integrator - shaper_a);
        shaper_b   = shaper_b + pole * (shaper_a - shaper_b);
        dark_a     = dark_a + dark_pole * (feed - dark_a);
        dark       = dark + dark_pole * (dark_a - dark);

        // gain against Mf's drop, nonlinearity, baseline against leakage
        gain   = 1.0 + GAIN_LEAK_PCT / 100.0 * (drop - RESET_LOW_MV * 1e-3)
                       / ((RESET_HIGH_MV - RESET_LOW_MV) * 1e-3);
        linear = shape_ohm * shaper_b;
        fall   = gain * linear * (1.0 + NONLINEARITY * linear)
                 + (BASELINE_MV_NA * 1e6 - shape_ohm) * dark;

        if (!biased) out = 0.0;
        else         out = (BASELINE_V - fall > FLOOR_V) ? BASELINE_V - fall : FLOOR_V;
    end

endmodule
