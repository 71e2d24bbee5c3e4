=======================
MUDEX real-number model
=======================

1. Model
========

model/mudex.sv is a real-number SystemVerilog model of the macro for logic
and system simulation in Icarus Verilog (``iverilog -g2012``). It is written
as the channel's stages: the charge amplifier, the reset device with its
pole-zero copies, the integrator, the Sallen-Key stage with the shaper's
output filter, and the follower. Each stage carries the fall of its own node
and is stepped by its own equation, with figures fitted to the block run
that holds that stage. The model wakes through the real sequencer
(rtl/seq.sv), instantiated inside it as ``seq sequencer``. A replica of the
tuning block times the sequencer's tune window, so the code that the
sequencer picks sets the taps of Ri and of the Sallen-Key resistors as it
does in the channel.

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

2. Stages and equations
=======================

2.1 Charge amplifier and reset device
-------------------------------------

The feedback network of the charge amplifier carries the input current
i_in after the amplifier's closed-loop rise, so a charge Q lifts out1 by
Q / Cf with Cf = 300 fF:

    TAU_CSA di_f/dt = i_in - i_f

The reset device Mf carries I_s (exp(v / s) - 1) at v = out1 - in. The slope
s and I_s are solved from the two drops that the front run measures
(RESET_LOW_MV at 10 pA and RESET_HIGH_MV at 2 nA), and v follows the node
equation of Cf:

    Cf dv/dt = i_f - I_s (exp(v / s) - 1)

2.2 Pole-zero copies and integrator
-----------------------------------

The 20 copies of Cf carry N Cf dv/dt into the sum node, and the 20 copies of
Mf carry N (1 + e) times the current of Mf, with N = 20 and e = COPY_ERROR.
The sum node therefore takes

    i_sum = N (i_f + e i_Mf)

which is N i_f whatever Mf does, as long as the copies match. The
integrator's amplifier adds a rise of its own, and Ri in parallel with Ci
gives the fall x2 of out2:

    TAU_AMP di_a/dt = i_sum - i_a

    tau_i dx2/dt = Ri i_a - x2,    Ri = RI_MOHM (0.76 + 0.08 k),    tau_i = Ri CI_FF

where k is the code. A charge Q steps out2 by N Q / Ci, which is N Cf / Ci
times the step of out1, and a steady leakage I_L moves it by N (1 + e) Ri
I_L. The quadratic term INT_NONLINEAR acts on the whole fall,
x2 (1 + INT_NONLINEAR x2).

2.3 Sallen-Key stage and output filter
--------------------------------------

The Sallen-Key stage is a second-order low-pass of gain K = SK_GAIN, whose
two tapped resistors follow the code as Ri does:

    tau_s^2 d^2y/dt^2 + 2 zeta tau_s dy/dt + y = K x2,    tau_s = TAU_S_US (0.76 + 0.08 k)

with zeta = SK_DAMPING. The shaper's output resistor and its capacitor add
one real pole, TAU_OUT_NS, between y and the fall x3 of out3.

2.4 Follower and output
-----------------------

The follower tracks out3 through its own pole into the 2 pF load
(TAU_FOLLOWER_NS), which gives x, and the output falls from its level at
zero leakage:

    out = BASELINE_V - g x (1 + a x),    out >= FLOOR_V

with g = FOLLOWER_GAIN and a = FOLLOWER_NONLIN. The leakage reaches the
baseline through the same stages as a charge: N (1 + e) Ri I_L at out2,
times K at out3 and times g at the output, 74 mV/nA at tt. The runs place
the nonlinearity at out2 and at the follower, and both quadratic terms are
below 0.5% per volt at every corner, so the model's INL from 0.2 to 8 fC
stays below 0.03% of full scale.

2.5 Wake-up and sleep
---------------------

The sequencer runs from the model's clk, rst_n and en. Asleep, and until the
bias is up BIAS_START_US after bias_en rises, out stands at SLEEP_V. While
hold is closed, the hold switch keeps v at zero, no current reaches the
integrator and out stands at HOLD_V. The bias start drives the shaper to a
rail during hold. At four corners it has come to rest at the lower rail
when hold opens, and at ff_hot it is still swinging down from the upper
rail. HOLD_V is therefore the level that the whole-channel run reads over
the last 1.4 us of its hold. When hold opens, the Sallen-Key stage starts
from the fall that gives HOLD_V and recovers with its own response, the
leakage steps into the sum node, and v climbs at the leakage over Cf.

The channel's baseline keeps moving for some tens of microseconds after the
release, because out2 is still settling while vref has settled (1.1 mV
below its static level at tt 32 us after the release). The model carries
this as an offset of out2, RECOVERY_MV at the release, that decays with
RECOVERY_US. The replica raises tuned RC_FACTOR x 6.16 us after tune rises
and drops it when tune falls (6.16 us is the replica's crossing at the
typical corner, in MUDEX time-constant tuning, section 4). ready comes from
the sequencer.

2.6 Noise
---------

With ENC_E above zero, the model adds a white charge at the sum node,
drawn each step from a Gaussian generator seeded by SEED. Its rms per step
is scaled from the chain's impulse response h at the code in use,

    q_step = ENC_E x e x max(h) / sqrt(sum of h^2)

so that the output's rms at any instant is ENC_E electrons at the pulse's
peak gain. A pulse sampled at its peak instant, as a sampler triggered by
the charge reads it, then spreads by ENC_E electrons rms. ENC_E is 0 by
default. The model bench prints the corner's ENC (enc_e) from the noise
deck at the tuned code and writes it to parameters.txt with the fit.

2.7 Integration
---------------

The equations are integrated every STEP_NS (10 ns). Each first-order stage
takes its exact step response, the Sallen-Key stage the trapezoidal rule and
the reset device a semi-implicit step. The fit (benches/model_fit.py) steps
the stages in the same way, so a fitted figure is the figure that the model
uses.

3. Parameters
=============

3.1 Block runs
--------------

Every parameter except STEP_NS, ENC_E and SEED is fitted by the model bench
(benches/model_run.py) at one corner, at the code that a tuning transient
finds there, with the core extracted. All runs are made in the same command
at that corner, and none is shared with another bench. The defaults in
model/mudex.sv are the fit at tt, so the model runs at the typical corner
with no arguments. The runs are the following.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Stimulus
     - Gives
   * - tuning
     - bias, tuning, RTL sequencer in d_cosim
     - wake (the tuning bench's deck)
     - code, RC_FACTOR
   * - front
     - bias, core, static controls at the code
     - pixel charges of 4, 0.2, 0.5, 1, 2, 6 and 8 fC at 10 pA, 12 us apart,
       then 4 fC at 2 nA, each leakage from its own operating point
     - charge amplifier, reset device, copies, integrator
   * - back
     - bias, shaper, buffer, 2 pF
     - out2 of the front run at 10 pA replayed by an ideal source
     - Sallen-Key stage, output filter, follower, baseline
   * - bias
     - bias
     - enable edge
     - BIAS_START_US
   * - swing
     - bias, shaper, buffer
     - DC sweep of out2 from 0 to 1.2 V in 0.1 V steps
     - FLOOR_V
   * - levels
     - whole channel asleep
     - 1 us transient from the sleep operating point
     - SLEEP_V
   * - channel
     - whole channel, RTL sequencer in d_cosim
     - wake at 1 us, 4 fC from the pixel at 50 us, after ready, and 1.3 fC
       at 65 us, the clock stopped 28 cycles after ready
     - HOLD_V, RECOVERY_MV, RECOVERY_US, and the transistor side of every
       comparison
   * - noise
     - whole channel, static controls at the code
     - .noise at out, 5 pF and 10 pA, and 1 fC for the gain
     - enc_e

3.2 Fits
--------

The stage figures come from the runs as follows. Each time-domain fit takes
the run's waveform on the model's 10 ns grid from 1 us before the 4 fC
charge to 11.9 us after it, measured as a fall from the level before the
charge, and minimises the squared error by a downhill simplex, with the gain
solved in closed form at each step.

* Front run at 10 pA: the input current through two rises and Ri || Ci
  against out2 gives TAU_CSA_NS, TAU_AMP_NS, tau_i and the transresistance
  N Ri. The two rises enter the pulse alike, so the shorter is given to the
  charge amplifier. Ci = tau_i / Ri, and Ri is taken back to a tap sum of 1.
* Front run at both leakages: out2's fall between 10 pA and 2 nA over
  N Ri (2 nA - 10 pA) gives 1 + COPY_ERROR, and out1 - in at each operating
  point gives the reset drops.
* Front run, every charge: the peaks of out2 against the peaks of the linear
  response give INT_NONLINEAR by a least-squares quadratic through zero.
* Back run at 10 pA: the replayed out2 through the Sallen-Key stage and the
  output filter against out3 gives SK_GAIN, TAU_S_US (taken back to a tap
  sum of 1), SK_DAMPING and TAU_OUT_NS.
* Back run, every charge: out against out3 through the follower's pole gives
  FOLLOWER_GAIN and FOLLOWER_NONLIN by least squares at each pole, and the
  pole TAU_FOLLOWER_NS by a golden-section search.
* BASELINE_V is the back run's baseline at 10 pA plus the model's own fall
  at 10 pA.
* Channel run: the baseline from 20 us after the release of hold to the
  charge's baseline window, against the back run's baseline at 10 pA, gives
  RECOVERY_MV and RECOVERY_US (an exponential through the stages, its decay
  searched from 1 us to 1 ms). A decay within 1% of either end of that
  range is reported rather than refused, and the bench prints
  recovery_at_bound = 1 with the fitted recovery_mv and recovery_us. The
  output's mean over the last 1.4 us of hold gives HOLD_V.

The parameters fitted at tt and ss_hot are the following, from the runs of
section 4.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - ss_hot
     - Stage
   * - RC_FACTOR
     -
     - 1.014
     - 1.293
     - replica
   * - TAU_CSA_NS
     - ns
     - 31.0
     - 32.7
     - charge amplifier rise
   * - RESET_LOW_MV, RESET_HIGH_MV
     - mV
     - 78.2, 292.7
     - 93.8, 328.2
     - reset device
   * - COPY_ERROR
     -
     - 0.0013
     - 0.0013
     - pole-zero copies
   * - TAU_AMP_NS
     - ns
     - 88.6
     - 99.9
     - integrator amplifier rise
   * - CI_FF
     - fF
     - 917.5
     - 1029
     - integrator, N Cf / Ci of 6.54 and 5.83
   * - RI_MOHM
     - MOhm
     - 1.155
     - 1.312
     - integrator, tau_i of 1.059 and 1.025 us at codes 3 and 0
   * - INT_NONLINEAR
     - 1/V
     - 0.0030
     - 0.0010
     - integrator
   * - SK_GAIN
     -
     - 3.340
     - 3.342
     - Sallen-Key
   * - TAU_S_US
     - us
     - 1.087
     - 1.413
     - Sallen-Key, tau_s of 1.087 and 1.074 us at codes 3 and 0
   * - SK_DAMPING
     -
     - 0.950
     - 0.943
     - Sallen-Key
   * - TAU_OUT_NS
     - ns
     - 197.5
     - 249.2
     - shaper output filter
   * - FOLLOWER_GAIN
     -
     - 0.961
     - 0.959
     - follower
   * - FOLLOWER_NONLIN
     - 1/V
     - -0.0010
     - 0.0041
     - follower
   * - TAU_FOLLOWER_NS
     - ns
     - 14.7
     - 16.3
     - follower into 2 pF
   * - BASELINE_V
     - V
     - 1.2983
     - 1.2865
     - output at zero leakage
   * - FLOOR_V
     - V
     - 0.565
     - 0.584
     - lowest output (swing run)
   * - SLEEP_V
     - V
     - 0.3805
     - 0.0003
     - output asleep (levels run)
   * - HOLD_V
     - V
     - 0.5652
     - 0.5863
     - output while hold is closed (channel run)
   * - RECOVERY_MV, RECOVERY_US
     - mV, us
     - 4.73, 17.2
     - 0.57, 1000
     - baseline after the release (channel run)
   * - BIAS_START_US
     - us
     - 0.727
     - 0.874
     - bias start (bias run)

The ENC of the corner is 133.6 e at tt and 149.3 e at ss_hot. RC_FACTOR is
taken from the trip at tuned rather than from the bare crossing, because the
comparator adds 73 to 100 ns of delay, and at ff_hot the count sits on the
boundary of codes 6 and 7. RC_FACTOR times the replica alone, and the
corner's resistors are in RI_MOHM and TAU_S_US, so a user who changes only
RC_FACTOR models a replica that no longer matches its channel.

4. Results
==========

4.1 Agreement
-------------

The model bench compiles the model with the fit and drives it with the
stimulus of the whole-channel run: a wake at 1 us, then 4 fC from the
pixel's current source at 50 us and 1.3 fC at 65 us, at 10 pA. ready rises
45.25 us after en, so the first charge comes 3.75 us after ready, and the
second once the first pulse has decayed. Each pulse is read the same way in
both runs. The
peak is the lowest output after the charge against the mean over 0.5 us
before it, and agree_pct is the magnitude of (model peak / channel peak -
1) x 100. The peak instant is the vertex of a least-squares parabola through
the samples within 0.1 us of the lowest, taken from the start of the charge.
The tail is the fall 1, 3 and 6 us after each pulse's own peak instant, as a
share of its peak, and tail_pct is the largest of the three differences.
The sleep level is the mean output over the 0.45 us before en rises, and
the hold level the mean over the last 1.4 us before hold opens. The rows
judge the 4 fC pulse. The 1.3 fC pulse gives the same figures with the
prefix small\_ (small_agree_pct, small_peak_time_us, small_tail_pct and the
tail at each instant), which are records and gate nothing.

The model meets every row at every corner. The figures below were made by
``make model-corners`` at commit 3e961f9, which runs ``signoff sim
signoff/mudex.toml model --corner C --out build/model_corners/C -j 1`` at
each corner C and records what it prints in doc/model_corners.txt. That
commit placed the charge at 45 us with no second charge, and section 4.2
gives tt and ss_hot with the present stimulus. The
limits are at most 3% (model, every corner), 0.05 us (model_peak_time),
1% (model_tail), and 10 mV (model_sleep and model_hold), each judged at
every corner in CI. The figures at each corner are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Channel peak (mV)
     - Model peak (mV)
     - agree_pct (%)
     - Peak instant, channel (us)
     - Peak instant, model (us)
     - peak_time_us (us)
     - tail_pct (%)
     - sleep_mv (mV)
     - hold_mv (mV)
   * - tt
     - 3
     - 75.90
     - 75.73
     - 0.23
     - 2.536
     - 2.546
     - 0.010
     - 0.11
     - 0.009
     - 0.000
   * - ss_hot
     - 0
     - 66.12
     - 66.74
     - 0.94
     - 2.572
     - 2.586
     - 0.014
     - 0.62
     - 0.006
     - 0.000
   * - ss_cold
     - 1
     - 66.50
     - 66.74
     - 0.36
     - 2.656
     - 2.658
     - 0.002
     - 0.71
     - 0.010
     - 0.000
   * - ff_hot
     - 6
     - 86.51
     - 86.83
     - 0.37
     - 2.437
     - 2.446
     - 0.009
     - 0.08
     - 0.003
     - 0.000
   * - ff_cold
     - 7
     - 86.58
     - 86.62
     - 0.05
     - 2.462
     - 2.470
     - 0.009
     - 0.20
     - 0.213
     - 0.000

The tails of the model and the channel at each instant are the following,
in % of the peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Channel 1 us
     - Model 1 us
     - Channel 3 us
     - Model 3 us
     - Channel 6 us
     - Model 6 us
   * - tt
     - 84.15
     - 84.08
     - 32.39
     - 32.39
     - 2.76
     - 2.65
   * - ss_hot
     - 83.88
     - 83.78
     - 31.78
     - 31.93
     - 2.94
     - 3.56
   * - ss_cold
     - 84.89
     - 84.71
     - 34.03
     - 33.61
     - 3.40
     - 2.69
   * - ff_hot
     - 83.63
     - 83.59
     - 31.54
     - 31.62
     - 2.97
     - 2.98
   * - ff_cold
     - 83.95
     - 83.97
     - 32.18
     - 32.37
     - 2.92
     - 2.85

The model's peak lies up to 0.94% (ss_hot) from the channel's, mostly
because the channel's gain is still below its static value 32 us after hold
opens, which the model does not carry (section 7). The back run's own 4 fC
pulse on static levels (76.06 mV at tt) lies within 0.7% of the model's peak
at every corner.

4.2 Charge after ready and the small charge
-------------------------------------------

The bench was run at tt and ss_hot at commit cae23bb (``signoff sim
signoff/mudex.toml model --corner C --out build/sim_model_C -j 1``). The
figures of both charges are given in the following table, the tail
differences in points of each pulse's own peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge (fC)
     - Channel peak (mV)
     - Model peak (mV)
     - Peak (%)
     - Peak instant (us)
     - Tail 1 us
     - Tail 3 us
     - Tail 6 us
   * - tt
     - 4
     - 76.06
     - 75.84
     - 0.28
     - 0.010
     - 0.06
     - 0.04
     - 0.04
   * - tt
     - 1.3
     - 24.54
     - 24.60
     - 0.26
     - 0.010
     - 0.08
     - 0.04
     - 0.13
   * - ss_hot
     - 4
     - 66.11
     - 66.75
     - 0.96
     - 0.014
     - 0.09
     - 0.16
     - 0.62
   * - ss_hot
     - 1.3
     - 21.47
     - 21.68
     - 0.97
     - 0.012
     - 0.09
     - 0.29
     - 0.96

The recovery fit gives 4.32 mV decaying with 18.6 us at tt
(recovery_at_bound = 0), and 0.57 mV at the bound of 1000 us at ss_hot
(recovery_at_bound = 1). At ss_hot the model's tail 6 us after the peak is
nearly the same at both charges (3.56% and 3.50%), while the channel's is
not (2.93% and 2.54%), so the small pulse shows the larger difference.

4.3 Model's own figures
-----------------------

The model's own figures come from the model alone, measured as the benches
measure the channel: gain, peaking time and INL of 0.2 to 8 fC after the
wake at 10 pA, the baseline shift and gain change from 10 pA to 2 nA, and
the wake-up time at 2 nA with 4 fC every 10 us. The specification's limits
apply to them as to the channel (gain 16 to 24 mV/fC, peaking 1.5 to 2.5 us,
INL at most 1%, baseline shift at most 200 mV, wake-up at most 50 us). The
figures, made in the same runs, are the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/fC)
     - Peaking (us)
     - INL (%)
     - Baseline shift (mV)
     - Gain change (%)
     - Wake-up (us)
     - ENC (e)
   * - tt
     - 19.00
     - 2.065
     - 0.017
     - 147.7
     - 0.02
     - 40.26
     - 133.6
   * - ss_hot
     - 16.67
     - 2.074
     - 0.006
     - 127.2
     - 0.14
     - 40.26
     - 149.3
   * - ss_cold
     - 16.78
     - 2.142
     - 0.023
     - 134.2
     - 0.05
     - 40.26
     - 130.2
   * - ff_hot
     - 21.74
     - 1.998
     - 0.009
     - 165.3
     - 0.07
     - 40.26
     - 133.8
   * - ff_cold
     - 21.72
     - 2.018
     - 0.020
     - 168.2
     - 0.01
     - 40.26
     - 118.6

The row model_gain holds the model's gain to the specification's 16 to 24
mV/fC at tt. Its planted fault (tests/faults/shaper_divider.patch) cuts the
bottom leg of the Sallen-Key gain divider to two thirds, Rg and Cg together,
so that K becomes 4.5. On a patched copy of commit 3e961f9 the back run
gives a Sallen-Key gain of 4.51, the model's gain is 32.62 mV/fC, and the
model still agrees with the patched channel within 0.34%.

4.4 Run time
------------

One run of the bench at tt took 81.6 s of user CPU time (``/usr/bin/time -v
signoff sim signoff/mudex.toml model --corner tt -j 1 --out
build/sim_model_tt``, at commit 3e961f9), against 89.3 s for the model that
it replaces (commit 4aeda8f), the two run back to back. Repeated runs of
either vary by about 15% with the load of the machine. The swing sweep in
steps of 0.1 V instead of 0.01 V saves 33 s with the same floor, which pays
for the noise deck (about 10 s) and the sleep run (1 s).

The channel run is 20 us longer since the small charge was added, and its
clock stops 28 cycles after ready, so that it steps at up to 10 ns over the
charges instead of about 3.5 ns. Run alternately on one machine of 8 cores
under a load near 10, the bench at tt took 69.1 and 69.0 s of user CPU time
at commit cdc8b11 and 65.2 and 69.8 s at commit cae23bb (``time signoff sim
signoff/mudex.toml model --corner tt --out build/sim_model_tt -j 1``). Its
channel deck alone took 28.0 and 26.0 s before and 27.0 and 27.3 s after.
The 4 fC peak of the channel run with the clock stopped lies within 0.02% of
a run limited to 2 ns steps (76.06 against 76.07 mV at tt). With the clock
running it read 76.14 mV.

5. Records
==========

``make model-records`` runs ``signoff sim records/model.toml model_records
--corner tt`` (benches/model_records.py), which fits the model as the bench
does, sweeps it and checks it at a few points against the channel on static
levels at the same code, or woken by its sequencer for the wake-up time. The
record is doc/model_records_tt.txt, which names its command and commit. The
sweeps are the following.

* Linearity at 10 pA: 0.2 to 8 fC in 40 steps, then 10 to 50 fC in steps of
  2 fC, once the baseline has recovered from the wake. The model's INL over
  0.2 to 8 fC is 0.003%. Against the channel at 0.2, 2, 4 and 8 fC the model
  lies within 0.07%, and at 12 to 50 fC within 0.22%. At 50 fC both stand at
  the output's floor.
* Leakage from 10 pA to 2 nA: the baseline and the gain of 4 fC once the
  reset device carries the leakage. Against the channel at 10 pA, 100 pA,
  500 pA and 2 nA the baseline lies within 0.51 mV and the gain within
  0.29%.
* Wake-up time from 10 pA to 2 nA: 40.255 us at every leakage, set by ready,
  against 40.253 us for the channel at 10 pA, 200 pA and 2 nA.

6. Use
======

The model needs the sequencer and the kit's clock gate, compiled as the
Makefile's rtl target compiles them:

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I$KIT -s TOP \
        $KIT/primitives.v $KIT/sky130_fd_sc_hd.v rtl/seq.sv model/mudex.sv BENCH.sv

with KIT = $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog. A corner's fit
is written by the model bench to parameters.txt in its run folder, with the
corner's ENC as ENC_E, and can be passed as parameters of the instance. The
noise stays off unless ENC_E is passed, and SEED selects the sequence.
model/mudex_bench.sv drives the model from a file of breakpoints (time in ns,
current in A, en) and records out and ready, which is how the bench and the
records run it.

7. Limits
=========

The following are known and not modelled.

* After hold opens, the channel's gain is about 4.5% low for a charge 13 us
  later and within 2% by 23 us, at 10 pA and at 2 nA alike (wake bench at
  tt). The model's gain settles at once. At the 4 fC charge of the
  comparison, 36.75 us after the release, the channel's peak at ss_hot is
  still 0.96% below the model's, which sets agree_pct there.
* The baseline's recovery after the release is one exponential. At ss_hot
  the channel's baseline overshoots and then settles from below, and the fit
  takes the longest decay allowed, which leaves a steady offset over the
  comparison. The bench then prints recovery_at_bound = 1. The recovery is
  to be refitted once the quiet rail changes the wake.
* During the bias start the channel's output swings to a rail for some
  microseconds, which the model does not show. The hold level is taken from
  the whole-channel run over the same window as its comparison, so the row
  model_hold checks where the model places the level and how it enters and
  leaves it, not a level predicted from a block run.
* The copies' error is fitted to the baseline's shift, so the gain change
  from 10 pA to 2 nA, which the copies' incremental mismatch sets in the
  channel (0.39% at tt), is not reproduced (0.02% in the model).
* Past 8 fC the model's peak follows its quadratic terms down to FLOOR_V,
  the lowest output of the shaper and buffer for any level of out2.
* The noise is white at the sum node. It gives the channel's spread of a
  sampled peak, not the channel's noise spectrum.
