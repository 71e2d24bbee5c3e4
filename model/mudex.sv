// ============================================================================
// mudex.sv  Real-number model of the MUDEX channel
// ============================================================================

`timescale 1ns / 1ps

module mudex #(
    // Fitted at tt by the model bench (MUDEX real-number model, section 3)
    parameter real RC_FACTOR       = 1.01425,   // replica RC over its typical value
    parameter real TAU_CSA_NS      = 31.03,     // charge amplifier rise
    parameter real RESET_LOW_MV    = 78.22,     // out1 over in at 10 pA
    parameter real RESET_HIGH_MV   = 292.7,     // out1 over in at 2 nA
    parameter real COPY_ERROR      = 0.00132,   // copies' current over N times Mf's, less 1
    parameter real TAU_AMP_NS      = 88.6,      // integrator amplifier rise
    parameter real CI_FF           = 917.5,     // integrator capacitor
    parameter real RI_MOHM         = 1.1546,    // integrator resistor at a tap sum of 1
    parameter real INT_NONLINEAR   = 0.00298,   // quadratic term at out2, per volt
    parameter real SK_GAIN         = 3.3396,    // Sallen-Key gain K
    parameter real TAU_S_US        = 1.0873,    // Sallen-Key time constant at a tap sum of 1
    parameter real SK_DAMPING      = 0.9495,    // Sallen-Key damping factor
    parameter real TAU_OUT_NS      = 197.5,     // shaper output filter
    parameter real FOLLOWER_GAIN   = 0.9611,    // out over out3, small signal
    parameter real FOLLOWER_NONLIN = -0.00102,  // quadratic term of the follower, per volt
    parameter real TAU_FOLLOWER_NS = 14.67,     // follower into 2 pF
    parameter real BASELINE_V      = 1.2983,    // output at zero leakage
    parameter real FLOOR_V         = 0.5647,    // lowest output
    parameter real SLEEP_V         = 0.3805,    // output asleep
    parameter real HOLD_V          = 0.5652,    // output in the wake while hold is closed
    parameter real RECOVERY_MV     = 4.317,     // out2 offset at the release of hold
    parameter real RECOVERY_US     = 18.59,     // its decay
    parameter real BIAS_START_US   = 0.7267,    // bias_en to reference currents within 1%
    parameter real ENC_E           = 0.0,       // noise charge on each pulse, electrons rms
    parameter int  SEED            = 1,
    parameter real STEP_NS         = 10.0       // integration step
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
    localparam real COPIES              = 20.0;
    localparam real LEAK_LOW_A          = 10e-12;
    localparam real LEAK_HIGH_A         = 2e-9;
    localparam real REPLICA_CROSSING_NS = 6160.0;
    localparam real ELECTRON_C          = 1.602176634e-19;
    localparam real PI                  = 3.14159265358979;
    // Impulse response used to scale the noise, in steps
    localparam int  RESPONSE_STEPS      = 3000;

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
    // Linear stages
    // ------------------------------------------------------------------------

    // Lane 0 carries the signal and lane 1 an impulse that scales the noise.
    // Each stage holds the fall of its node from the level at zero leakage.
    real amp_current [0:1];   // sum node current behind the integrator's rise
    real integrator  [0:1];   // fall of out2
    real sk_input    [0:1];   // Sallen-Key input of the last step
    real sk_fall     [0:1];   // Sallen-Key output
    real sk_slope    [0:1];   // tau_s times its time derivative
    real shaper      [0:1];   // fall of out3
    real follower    [0:1];   // fall of out3 as the follower tracks it

    real tap;                 // tap sum of Ri and of the Sallen-Key resistors
    real ri_ohm;
    real tau_i;
    real tau_s;
    real amp_pole, int_pole, out_pole, follower_pole;
    real sk_step;             // STEP over 2 tau_s, for the trapezoidal rule

    task automatic set_taps;
        real dt;
        dt            = STEP_NS * 1e-9;
        tap           = 0.76 + 0.08 * code;
        ri_ohm        = RI_MOHM * 1e6 * tap;
        tau_i         = ri_ohm * CI_FF * 1e-15;
        tau_s         = TAU_S_US * 1e-6 * tap;
        amp_pole      = 1.0 - $exp(-STEP_NS / TAU_AMP_NS);
        int_pole      = 1.0 - $exp(-dt / tau_i);
        out_pole      = 1.0 - $exp(-STEP_NS / TAU_OUT_NS);
        follower_pole = 1.0 - $exp(-STEP_NS / TAU_FOLLOWER_NS);
        sk_step       = dt / (2.0 * tau_s);
    endtask

    // Integrator amplifier's rise, integrator (Ri || Ci), Sallen-Key stage
    // and the shaper's output filter, for a current into the sum node. The
    // recovery is an offset of out2 that the integrator has not yet shed.
    task automatic advance(input int lane, input real current, input real offset);
        real fall2, next_slope, a;
        amp_current[lane] = amp_current[lane] + amp_pole * (current - amp_current[lane]);
        integrator[lane]  = integrator[lane] + int_pole * (ri_ohm * amp_current[lane] - integrator[lane]);
        fall2 = integrator[lane] + offset;
        fall2 = fall2 * (1.0 + INT_NONLINEAR * fall2);

        // tau_s^2 y'' + 2 zeta tau_s y' + y = K u
        a = sk_step;
        next_slope = (sk_slope[lane] * (1.0 - a * a - 2.0 * SK_DAMPING * a)
                      + a * (SK_GAIN * (sk_input[lane] + fall2) - 2.0 * sk_fall[lane]))
                     / (1.0 + a * a + 2.0 * SK_DAMPING * a);
        sk_fall[lane]  = sk_fall[lane] + a * (sk_slope[lane] + next_slope);
        sk_slope[lane] = next_slope;
        sk_input[lane] = fall2;

        shaper[lane]   = shaper[lane] + out_pole * (sk_fall[lane] - shaper[lane]);
        follower[lane] = follower[lane] + follower_pole * (shaper[lane] - follower[lane]);
    endtask

    task automatic settle(input int lane, input real fall3);
        amp_current[lane] = 0.0;
        integrator[lane]  = 0.0;
        sk_input[lane]    = 0.0;
        sk_fall[lane]     = fall3;
        sk_slope[lane]    = 0.0;
        shaper[lane]      = fall3;
        follower[lane]    = fall3;
    endtask

    function automatic real output_fall(input real fall3);
        return FOLLOWER_GAIN * fall3 * (1.0 + FOLLOWER_NONLIN * fall3);
    endfunction

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------

    // A white charge at the sum node, scaled so that the output's rms at any
    // instant is ENC_E electrons at the pulse's peak gain. The scale is taken
    // from the impulse response at the code in use.
    integer seed;
    real    noise_charge;     // input-referred charge per step, C rms
    logic [2:0] noise_code;
    bit     noise_ready;

    initial begin
        seed         = SEED;
        noise_charge = 0.0;
        noise_ready  = 1'b0;
    end

    task automatic scale_noise;
        real peak, energy, unit;
        peak   = 0.0;
        energy = 0.0;
        unit   = COPIES / (STEP_NS * 1e-9);
        settle(1, 0.0);
        for (int k = 0; k < RESPONSE_STEPS; k++) begin
            advance(1, (k == 0) ? unit : 0.0, 0.0);
            if (follower[1] > peak) peak = follower[1];
            energy = energy + follower[1] * follower[1];
        end
        noise_charge = (energy > 0.0) ? ENC_E * ELECTRON_C * peak / $sqrt(energy) : 0.0;
        noise_code   = code;
        noise_ready  = 1'b1;
    endtask

    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------------

    real csa_current;      // current that the feedback network carries
    real drop;             // out1 - in
    real i_reset;          // current that Mf carries
    real sum_current;      // current into the integrator's sum node
    real recovery;         // out2 offset after the release of hold
    real recovery_decay;
    real held_fall;        // fall of out3 that gives HOLD_V
    bit  was_held;

    initial begin
        csa_current    = 0.0;
        drop           = 0.0;
        i_reset        = 0.0;
        recovery       = 0.0;
        recovery_decay = $exp(-STEP_NS / (RECOVERY_US * 1e3));
        held_fall      = (BASELINE_V - HOLD_V) / FOLLOWER_GAIN;
        was_held       = 1'b1;
        settle(0, 0.0);
        out            = SLEEP_V;
    end

    always #(STEP_NS) begin : step
        real dt, conductance, csa_pole;
        dt       = STEP_NS * 1e-9;
        csa_pole = 1.0 - $exp(-STEP_NS / TAU_CSA_NS);

        if (!biased || hold) begin
            // Asleep the output reads SLEEP_V. Once biased, the hold switch
            // keeps out1 at in and the Sallen-Key output sits at its rail, so
            // the output reads HOLD_V until the release.
            csa_current = 0.0;
            drop        = 0.0;
            i_reset     = 0.0;
            settle(0, held_fall);
            was_held    = 1'b1;
            out         = biased ? HOLD_V : SLEEP_V;
        end else begin
            if (was_held) begin
                set_taps();
                settle(0, held_fall);
                recovery = RECOVERY_MV * 1e-3;
                was_held = 1'b0;
                if (ENC_E > 0.0 && (!noise_ready || noise_code != code)) scale_noise();
            end

            // charge amplifier rise
            csa_current = csa_current + csa_pole * (in - csa_current);

            // reset device, semi-implicit
            conductance = reset_is * $exp(drop / reset_slope) / reset_slope;
            drop = drop + dt / FEEDBACK_F * (csa_current - reset_current(drop))
                          / (1.0 + dt / FEEDBACK_F * conductance);
            if (drop < 0.0) drop = 0.0;
            i_reset = reset_current(drop);

            // N Cf carry N (csa_current - i_reset) and the copies N (1 + e) i_reset
            sum_current = COPIES * (csa_current + COPY_ERROR * i_reset);
            if (ENC_E > 0.0) sum_current = sum_current + COPIES * noise_charge * gaussian() / dt;

            advance(0, sum_current, recovery);
            recovery = recovery * recovery_decay;

            out = BASELINE_V - output_fall(follower[0]);
            if (out < FLOOR_V) out = FLOOR_V;
        end
    end

endmodule
