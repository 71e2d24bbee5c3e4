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
