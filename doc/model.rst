=======================
MUDEX real-number model
=======================

1. Model
========

model/mudex.sv is a real-number SystemVerilog model of the macro for logic
and system simulation in Icarus Verilog (``iverilog -g2012``). It turns the
current drawn out of the input into the shaped output voltage with the
channel's fitted gain, peaking time, nonlinearity, baseline and gain against
leakage, and wakes through the real sequencer (rtl/seq.sv), instantiated
inside it as ``seq sequencer``. A replica of the tuning block times the
sequencer's tune window, so the code that the sequencer picks sets the
model's time constants as the taps set the channel's.

The model has the macro's signal and control ports. Icarus 13.0 takes the
``input real`` and ``output real`` ports in the form below without change.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - in
     - input real
     - Current drawn out of the input node (A), leakage plus signal
   * - out
     - output real
     - Output voltage (V), falling from its baseline
   * - clk
     - input logic
     - 10 MHz
   * - rst_n
     - input logic
     - Asynchronous reset, active low
   * - en
     - input logic
     - High wakes the channel, low puts it to sleep at once
   * - ready
     - output logic
     - Wake sequence complete, from the sequencer

2. Equations
============

2.1 Shaping
-----------

The pole-zero copies hand the input current to the integrator whatever the
reset device does, so the model filters the input current itself. The
integrator and the two Sallen-Key poles are three real poles of one time
constant,

    tau = TAU_US x RC_FACTOR x (0.76 + 0.08 k)

where k is the code that the sequencer holds. A charge Q then gives the
CR-RC2 pulse

    x(t) = G Q (t / 2 tau)^2 exp(2 - t / tau)

which peaks at G Q after 2 tau, with G = GAIN_MV_FC. Its 5% to peak time is
1.8200 tau. The chain's DC gain for a steady current is R_s = G tau e^2 / 2.

2.2 Gain, nonlinearity and baseline
-----------------------------------

The output falls from its baseline by

    fall = g(v) x (1 + NONLINEARITY x) + (R_b - R_s) d

    out  = max(BASELINE_V - fall, FLOOR_V)

The quadratic term is the fitted nonlinearity. R_b = BASELINE_MV_NA is the
baseline's fall per unit of leakage. The chain already carries R_s of it, and
the rest follows the dark current d, the input current through two poles of
30 us, so that a charge barely moves it within its pulse.

The reset device Mf carries I_s (exp(v / s) - 1) at v = out1 - in, with s and
I_s solved from the two drops that the core run measures (RESET_LOW_MV at
10 pA, RESET_HIGH_MV at 2 nA). The node equation

    Cf dv/dt = in - I_s (exp(v / s) - 1),    Cf = 300 fF

moves v with the leakage and with each charge, and the gain follows v
linearly between the two drops,

    g(v) = 1 + GAIN_LEAK_PCT / 100 x (v - v_10p) / (v_2n - v_10p)

2.3 Wake-up
-----------

The sequencer runs from the model's clk, rst_n and en. Its bias_en starts the
bias, which is up BIAS_START_US later. Until then, and asleep, out is 0 V.
While hold is asserted the hold switch keeps v at zero and no current reaches
the integrator, so out stands at BASELINE_V. The replica raises tuned
RC_FACTOR x 6.16 us after tune rises and drops it when tune falls (6.16 us
is the replica's crossing at the typical corner, in MUDEX time-constant
tuning, section 4). When hold opens, the leakage steps into the three poles,
v climbs at the leakage over Cf, and the dark current settles through its two
poles. ready comes from the sequencer.

The equations are integrated every STEP_NS (10 ns), each pole by its exact
step response and the reset device by a semi-implicit step.

3. Parameters
=============

Every parameter except STEP_NS is fitted by the model bench to block runs at
one corner, at the code that a tuning transient finds there, with the core
extracted. The defaults in model/mudex.sv are the fit at tt, so the model
runs at the typical corner with no arguments. The block runs are the
following.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Stimulus
   * - tuning
     - bias, tuning, RTL sequencer in d_cosim
     - wake (the tuning bench's deck)
   * - front
     - bias, core, static controls at the code
     - pixel charges of 4, 0.2, 0.5, 1, 2, 6 and 8 fC at 10 pA, 12 us apart,
       then 4 fC at 2 nA, each leakage from its own operating point
   * - back
     - bias, shaper, buffer, 2 pF
     - out2 of the front run replayed by an ideal source, at each leakage
   * - bias
     - bias
     - enable edge
   * - swing
     - bias, shaper, buffer
     - DC sweep of out2 from 0 to 1.2 V

The parameters come from these runs as follows.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - Source
   * - RC_FACTOR
     -
     - 1.014
     - Trip of the replica at tuned, from the tuning run, over 6.16 us
   * - GAIN_MV_FC
     - mV/fC
     - 19.03
     - Linear term of peak against charge at 10 pA (back run), by a
       least-squares fit of c1 Q + c2 Q^2
   * - NONLINEARITY
     - 1/V
     - -0.0086
     - c2 / c1^2 of the same fit
   * - TAU_US
     - us
     - 1.098
     - Mean 5% to peak time at 10 pA over 1.8200, taken back to RC factor 1
       and code 3
   * - GAIN_LEAK_PCT
     - %
     - 0.39
     - Gain of 4 fC at 2 nA against 10 pA
   * - BASELINE_V
     - V
     - 1.298
     - Baseline line through 10 pA and 2 nA, at zero leakage
   * - BASELINE_MV_NA
     - mV/nA
     - 73.96
     - Slope of that line
   * - RESET_LOW_MV, RESET_HIGH_MV
     - mV
     - 78.22, 292.7
     - out1 - in at the operating points of the front run
   * - BIAS_START_US
     - us
     - 0.727
     - Enable to the csa reference within 1% (bias run)
   * - FLOOR_V
     - V
     - 0.565
     - Lowest output over the swing run
   * - STEP_NS
     - ns
     - 10
     - Integration step

RC_FACTOR is taken from the trip at tuned rather than from the bare
crossing, because the comparator adds 73 to 100 ns of delay, and at ff_hot
the count sits on the boundary of codes 6 and 7. The defaults of
model/mudex.sv keep RC_FACTOR at 1 and put the tt time constant, 1.098 x
1.014 = 1.113 us, in TAU_US, so that the model with no arguments has the tt
time constant at code 3.

4. Results
==========

The model bench (benches/model_run.py) fits the parameters, compiles the
model with them, and runs one whole channel woken by its RTL sequencer at
10 pA, with 4 fC from the pixel's current source at 45 us. The test
capacitor is not used, because its MIM moves the delivered charge by -12 to
+14% at the passive corners. The model is driven by the same stimulus, and
agree_pct is |model peak / channel peak - 1| x 100, against at most 3%. The
model's own figures come from the model alone, measured as the benches
measure the channel: gain, peaking time and INL of 0.2 to 8 fC after the
wake at 10 pA, the baseline shift and gain change from 10 pA to 2 nA, and
the wake-up time at 2 nA with 4 fC every 10 us.

Each corner was run alone by ``signoff sim signoff/mudex.toml model --corner
C --out /tmp/model_C -j 1`` at commit 5ebb97f. The model meets its row at
every corner, with 0.76% at ss_cold as the worst.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Channel peak (mV)
     - Model peak (mV)
     - agree_pct (%)
   * - tt
     - 3
     - 75.90
     - 75.92
     - 0.02
   * - ss_hot
     - 0
     - 66.12
     - 66.47
     - 0.52
   * - ss_cold
     - 1
     - 66.50
     - 67.01
     - 0.76
   * - ff_hot
     - 6
     - 86.51
     - 86.83
     - 0.38
   * - ff_cold
     - 7
     - 86.58
     - 86.88
     - 0.34

The model's own figures are the following. The specification's limits apply
to them as to the channel (gain 16 to 24 mV/fC, peaking 1.5 to 2.5 us, INL
at most 1%, baseline shift at most 200 mV, wake-up at most 50 us). The
channel's worst figures from its own benches are 16.71 mV/fC (ss_hot),
0.23% (ff_hot), 166.4 mV (ff_cold) and 40.3 us (every corner), in the
README's results.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/fC)
     - Peaking (us)
     - INL (%)
     - Baseline shift (mV)
     - Gain change (%)
     - Wake-up (us)
   * - tt
     - 18.92
     - 2.028
     - 0.033
     - 148.0
     - 0.25
     - 40.26
   * - ss_hot
     - 16.58
     - 2.029
     - 0.012
     - 128.5
     - 0.75
     - 40.26
   * - ss_cold
     - 16.68
     - 2.101
     - 0.049
     - 134.8
     - 0.20
     - 40.26
   * - ff_hot
     - 21.66
     - 1.966
     - 0.015
     - 166.1
     - 0.41
     - 40.26
   * - ff_cold
     - 21.66
     - 1.993
     - 0.031
     - 168.8
     - 0.18
     - 40.26

The model's INL is lower than the channel's (0.08% at tt), because its
only nonlinearity is the fitted quadratic term. Each bench run takes about
1.5 minutes of CPU time.

The parameters fitted at each corner in the same runs are the following.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - RC_FACTOR
     - 1.014
     - 1.293
     - 1.235
     - 0.8043
     - 0.7686
   * - GAIN_MV_FC
     - 19.03
     - 16.66
     - 16.8
     - 21.75
     - 21.77
   * - NONLINEARITY
     - -0.00858
     - -0.0005601
     - -0.01347
     - -0.002216
     - -0.009807
   * - TAU_US
     - 1.098
     - 1.135
     - 1.114
     - 1.082
     - 1.08
   * - GAIN_LEAK_PCT
     - 0.3905
     - 0.5534
     - 0.4386
     - 0.3724
     - 0.4039
   * - BASELINE_V
     - 1.298
     - 1.286
     - 1.275
     - 1.329
     - 1.311
   * - BASELINE_MV_NA
     - 73.96
     - 63.97
     - 67.32
     - 82.97
     - 84.47
   * - RESET_LOW_MV
     - 78.22
     - 93.78
     - 75.95
     - 78.5
     - 59.52
   * - RESET_HIGH_MV
     - 292.7
     - 328.2
     - 271.6
     - 311.7
     - 256
   * - BIAS_START_US
     - 0.7267
     - 0.8741
     - 0.8203
     - 0.6575
     - 0.6189
   * - FLOOR_V
     - 0.5647
     - 0.5838
     - 0.7042
     - 0.4434
     - 0.5536

The row model_gain holds the model's gain to the specification's 16 to 24
mV/fC at tt. Its planted fault (tests/faults/shaper_divider.patch) cuts the
bottom leg of the Sallen-Key gain divider to two thirds, Rg and Cg together,
so that K becomes 4.5. On a patched copy of commit 5ebb97f the bench gives a
model gain of 32.35 mV/fC, and the model still agrees with the patched
channel within 0.44%.

5. Records
==========

``make model-records`` runs ``signoff sim records/model.toml model_records
--corner tt`` (benches/model_records.py), which fits the model as the bench
does, sweeps it and checks it at a few points against the channel on static
levels at the same code, or woken by its sequencer for the wake-up time. The
record is doc/model_records_tt.txt, which names its command and commit
(5ebb97f). The sweeps are the following.

* Linearity at 10 pA: 0.2 to 8 fC in 40 steps, then 10 to 50 fC in steps of
  2 fC. The model's INL over 0.2 to 8 fC is 0.062%. Against the channel at
  0.2, 2, 4 and 8 fC the model lies 0.23 to 0.30% low, and at 12 to 50 fC
  within 0.65%. At 50 fC both stand at the output's floor.
* Leakage from 10 pA to 2 nA: the baseline and the gain of 4 fC once the
  reset device carries the leakage. Against the channel at 10 pA, 100 pA,
  500 pA and 2 nA the baseline lies within 0.52 mV and the gain within
  0.34%.
* Wake-up time from 10 pA to 2 nA: 40.255 us at every leakage, set by ready,
  against 40.253 us for the channel at 10 pA, 200 pA and 2 nA.

6. Use
======

The model needs the sequencer and the kit's clock gate, compiled as the
Makefile's rtl target compiles them:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I$KIT -s TOP \
        $KIT/primitives.v $KIT/sky130_fd_sc_hd.v rtl/seq.sv model/mudex.sv BENCH.sv

with KIT = $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog. A corner's fit
is written by the model bench to parameters.txt in its run folder, and can
be passed as parameters of the instance. model/mudex_bench.sv drives the
model from a file of breakpoints (time in ns, current in A, en) and records
out and ready, which is how the bench and the records run it.

7. Limits
=========

The following are known and not modelled.

* After hold opens, the channel's gain is about 4.5% low for a charge 13 us
  later and within 2% by 23 us, at 10 pA and at 2 nA alike (wake bench at
  tt). The model's gain settles at once. ready follows the release by 28 us,
  so the wake-up time, which ready sets at every corner, is the same.
* The output during hold and asleep is not the channel's (0.57 V during
  hold and 0.38 V asleep at tt).
* Past 8 fC the model's peak follows its quadratic term down to FLOOR_V, the
  lowest output of the shaper and buffer for any level of out2. The record
  of section 5 holds it within 0.65% of the channel up to 50 fC at tt, and
  it was not checked at the other corners.
* The baseline slope scales with the time constant, so a code other than the
  fitted one moves it with tau, while in the channel it moves with Ri alone.
