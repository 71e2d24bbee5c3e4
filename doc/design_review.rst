=====================================
MUDEX design review of the channel plan
=====================================

1. Findings
===========

The plan was reviewed before any circuit by reviewers who had only the
specification and the plan. The table below lists each finding with its
failing case, the fix now in the design, and the test or run that covers it.
"Run" names the command that made the figure; "not run" says what is still
missing.

.. list-table::
   :header-rows: 1
   :widths: 5 18 8 24 24 21

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - res_high_po and the MIM move the RC by 1.69 to 1 over the passive
       corners, against a peaking window of 1.67 to 1
     - serious
     - Ri and both Sallen-Key resistors are built in taps of 8% selected by
       code[2:0]. The replica RC and the code search are not built, so the
       code sits at 3
     - hit at every corner with the tuned code, and untuned at ss_hot and
       ff_cold
     - untuned figures from ``signoff run``; tuned runs wait for the tuning
   * - R2
     - pfet_01v8 Vsg is 1.02 V at the input density, so Vin is 0.60 to 0.99 V
     - serious
     - vref is a replica of the input device. The integrator and the shaper
       take lvt PMOS pairs. The reset array sits in its own well at out1, so
       that vgf stays above ground at ss_cold
     - ``make op`` at every corner (doc/op_points.txt)
     - run
   * - R3
     - a sleep clamp on ``in`` would push current into the input
     - serious
     - the clamp is on out1 only, and ``in`` follows through the hold switch
     - hit prints out1_in_mv at its operating point
     - run at every corner of ``signoff run``
   * - R4
     - reset units of 2 um2 give 4% gain-change sigma
     - serious
     - units of pfet_01v8_lvt 2/20 um (40 um2), each its own instance, with
       dummies
     - leak with 10 mismatch samples at every corner
     - run
   * - R5
     - the logic draws 2.1 uA asleep with the clock running
     - serious
     - en stops the clock through the kit's clock gate, whose latch is the
       first synchronising stage, and the stages behind it are held in reset
     - supply at every corner at 70 C, logic and analog apart
     - run
   * - R6
     - an NMOS follower or the absolute MIM drives the gain out of 16 to 24
     - serious
     - PMOS lvt follower in its own well, gain near 19.5 mV/fC at typical
     - hit at every corner
     - run
   * - R7
     - out1's tail was first added to the wake time
     - disputed
     - the copies hand 20 I_L to the integrator from the release of hold
     - wake at every corner
     - run
   * - R8
     - hold released before the start-up limit
     - minor
     - hold is closed for 120 cycles (12 us)
     - wake at every corner
     - run
   * - R9
     - Ri noise understated, resistors wrongly called noiseless
     - minor
     - N = 20 and Ri near 1.15 MOhm. .noise counts the resistors
     - noise prints each source's share
     - run
   * - R10
     - a strong hold switch leaves 18 to 49 degrees with hold closed
     - minor
     - hold is two transmission gates of 0.5/20 um in series (0.75 to
       1.85 MOhm)
     - loop with hold closed at every corner
     - run
   * - R11
     - a signed baseline shift meets its limit by its sign
     - minor
     - the benches print magnitudes
     - tests/test_measure.py, on waveforms of both signs
     - run
   * - R12
     - the baseline shift reaches 184 to 191 mV untuned at ss_hot
     - minor
     - tau_i is tapped with R1. The dark-current compensation stays the
       repair
     - leak at every corner, with mismatch
     - run untuned
   * - R13
     - CSA headroom at ff_hot
     - withdrawn
     - none needed, as the corrected levels leave 0.57 V
     - covered by ``make op``
     - run

2. Cases from the second review
===============================

A second reading of the plan found the cases below. Each is kept as a row of
the project's own configuration, or as an entry of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - No.
     - Failing case
     - Fix
     - Row or entry
   * - S1
     - With mismatch, gain and baseline move again once Mf takes over the
       leakage, which with 300 mV of dV comes after 50 us
     - vgf sets dV to 140 mV at 2 nA, so out1 reaches its level about 20 us
       after hold opens
     - wake, wake_drift_baseline (at most 10 mV) and wake_drift_gain (at
       most 2%), over 5 mismatch samples at every corner, for every charge
       from ready to the end of the run
   * - S2
     - a 2 nA charge injected before Mf carries the leakage hides the
       copies' ratio error
     - the leak bench injects its second charge 80 us after the step and
       reports the share that Mf carries. The hit bench starts from its DC
       operating point, where Mf carries all of it
     - leak_settled (at least 99%)
   * - S3
     - ready rises on a fixed count, before or long after the channel
       settles
     - wake_us is the later of ready and settling, and the time by which
       ready comes early is a figure of its own
     - wake, wake_ready (at most 0 us)
   * - S4
     - half a code step and the copies' mismatch push the baseline shift
       past 200 mV at the fast corners
     - the baseline shift is judged over the leak bench's mismatch samples.
       The compensation decision must include half a code step (4% of
       tau_i) once the tuning is built
     - leak_baseline_mismatch (at most 200 mV, 10 samples)

3. Review of the first channel
==============================

The first whole channel was reviewed on the schematic, with its shortest
benches run at the crossings of the specification's ranges. The cases below
are closed by the design as it now stands. The figures come from the CI run
of ``signoff run signoff/mudex.toml`` (extracted core) unless a row names
``make crossings``, whose figures are in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - V1
     - untuned peaking leaves its window at the crossings (1.41 and 2.71 us)
     - serious
     - the replica RC, comparator and code search of doc/tuning.rst set
       code[2:0] at every wake
     - hit at every corner and at the crossings, tuned; tuning with 5
       mismatch samples; the planted fault on the comparator's tap
     - run, met
   * - V2
     - the start-up row measured the bench's own 10 us supply ramp
     - serious
     - the supply ramps in 1 us, timed from the start of the ramp, and in
       100 us, timed from 99% of the supply
     - startup at every corner
     - run, met
   * - V3
     - ENC of 185 to 188 e leaves too little margin for the layout
     - serious
     - vref is filtered behind its replica, the Sallen-Key divider and the
       output follower carry more capacitance, and the vgf offset grew by one
       segment (doc/noise.rst)
     - noise at every corner on the extracted core, at the tuned code, and
       at the crossings
     - run; 127 to 155 e at the five corners, 160.5 e at one crossing
   * - V4
     - leakage moves the gain systematically, 4.67% with mismatch at ff,
       1.71 V, 70 C, fast passives
     - minor
     - the systematic part was traced to the integrator's output
       (section 5), and one more vgf segment took 0.2% off it. The
       dark-current compensation is not built. With mismatch the gain change
       is at most 3.48% at the five corners and misses 5% at two crossings
     - leak at every corner with 10 samples, and at the crossings
     - run; listed in signoff/pending
   * - V5
     - the gain margin follows the absolute MIM
     - minor
     - no other gain error was added. In the layout, in and out1 run apart,
       and 1.9 fF of routing lies between them
     - hit on the extracted core
     - run, met
   * - V6
     - the loop bench's break pins must survive the layout
     - minor
     - in and in_amp, sum and sum_amp are separate pins side by side in the
       drawn core, joined in the channel
     - core_loop on the extracted core alone, and loop on the channel
     - run, met

4. Review of the work that follows the first channel
====================================================

The plan for the tuning, the drawn core and the model was read once more
with the sign-off rules beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - W1
     - .noise solves its own operating point, before any clock edge
     - serious
     - the noise bench runs the tuning deck first and then .noise with the
       code on static levels, prints the code and the supply current at the
       noise operating point, and refuses an ENC from a channel that draws
       less than half its active current
     - noise; tests/test_measure.py (the refusal)
     - run
   * - W2
     - the test input does not deliver 4 fC at the passive corners
     - serious
     - belongs to the model, which is not built
     - model
     - not run; listed in signoff/pending
   * - W3
     - a circuit fault in a drawn block never reaches the simulated netlist
     - serious
     - the circuit fault is planted in the tuning block, which stays
       schematic, and the layout fault in the core's script, whose build
       remakes the layout by relative paths
     - the faults of signoff/mudex.toml and signoff/core.toml
     - run, both caught
   * - W4
     - CI time grows past its aim
     - serious
     - hit and leak take the code from a tuning transient in the same deck;
       noise and supply split into two runs; the extraction is simulated with
       its fingers merged; the transient decks run on KLU
     - CI's wall and CPU time, in the README
     - run
   * - W5
     - the tuning moves the worst baseline shift to the fast corners
     - minor
     - measured again with the tuning. With mismatch the shift reaches
       181.95 mV at ff_cold, 9.0% inside its limit, so the dark-current
       compensation is due. It is not built
     - leak at every corner with 10 samples, and at the crossings
     - run; listed in signoff/pending

5. Systematic gain change with leakage
======================================

Between 10 pA and 2 nA the gain rises by 2.2% at ff_hot and by 3.7 to 4.9%
at the fast-passive crossings, before mismatch. Saving each stage's waveform
in the leak bench at ff, 1.71 V, 70 C with fast passives shows that the
change appears at the integrator's output (+1.65%), and that the shaper turns
the different pulse shape at out2 into +3.7% at its peak. The Sallen-Key loop
gain is the same at both leakages, so the shaper adds no error of its own.
The schematic shows the same change as the extraction (3.98% against 3.66%),
and holding the integrator's reference on in removes only 0.4%.

At 10 pA the reset device works in its linear region with 3 to 7 mV across
it, and the copies see a few millivolts more, because sum sits below in by
the integrator's offset. The likely cause is that the copies' current then
follows out1 differently from Mf's at 10 pA, so that their zero does not
track the pole of Mf there as it does at 2 nA. The runs support this only in
part: a larger vgf offset, which moves Mf out of deep triode, took the change
at the worst crossing from 4.87 to 4.67% with one more segment (in the
design) and to 4.02% with four (a scratch run, not kept, because the wake
then settles after ready), and the spread over mismatch grows where Mf works
at the least voltage. The plan's dark-current compensation,
which would also remove most of the baseline shift, is not built and stands
in signoff/pending.

A dark-current compensation must take the copies' DC current out of sum but
leave their signal current, which carries the pole-zero cancellation. Its
filter must therefore be about 100 times slower than the shaping (near
200 us) to disturb the cancellation by less than 2%. After hold opens, the
copies' current climbs with out1 over about 20 us, so a filter that slow
settles the baseline long after the 50 us wake limit unless it is bypassed
during the wake, as the bias filters are. That bypass, and where the sensing
unit sits in the drawn reset array, are the open parts of its design.

