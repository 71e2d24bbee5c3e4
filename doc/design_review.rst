=======================================
MUDEX design review of the channel plan
=======================================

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
       code[2:0], which the sequencer sets at every wake by timing an RC
       replica against the clock (doc/tuning.rst)
     - hit at every corner with the tuned code, and untuned at ss_hot and
       ff_cold
     - run; tuned peaking 1.98 to 2.12 us in the CI run at commit b2c748a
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
     - units of pfet_01v8_lvt 6/20 um (120 um2, section 6), each its own
       instance, with dummies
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
     - tau_i is tuned with R1, and the reset units were widened for the
       spread over mismatch (section 6). The dark-current compensation was
       not needed
     - leak at every corner, with mismatch
     - run; at most 177.2 mV with mismatch (ff_cold, CI at commit b2c748a)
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
     - run; 118.6 to 149.3 e at the five corners, at most 152.9 e at the
       crossings, met
   * - V4
     - leakage moves the gain systematically, 4.67% with mismatch at ff,
       1.71 V, 70 C, fast passives
     - minor
     - the systematic part was traced to the reset device in deep triode at
       10 pA (section 5), and the vgf offset doubled to keep it out. With
       mismatch the gain change is at most 1.06% at the five corners and
       2.30% at the crossings
     - leak at every corner with 10 samples, and at the crossings
     - run, met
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
     - the model bench drives the model and one whole-channel run with the
       same 4 fC from the pixel's current source, not through Ct
       (doc/model.rst)
     - model at every corner
     - run, met (0.76% at ss_cold, at most 3%)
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
     - measured again with the tuning. The reset units grew to 6/20 um, and
       with mismatch the shift reaches 177.2 mV at ff_cold and 174.4 mV at
       the crossings, more than 10% inside its limit, so the dark-current
       compensation is not built (section 6)
     - leak at every corner with 10 samples, and at the crossings
     - run, met

5. Systematic gain change with leakage
======================================

Between 10 pA and 2 nA the gain rose by 4.67% at ss, 1.71 V, 70 C with fast
passives before mismatch, and by up to 6.82% with it. The figures of this
section come from the leak bench at that crossing, by ``signoff sim
crossings/crossings.toml leak --corner ss_hot_fast``, on scratch copies of
commit 0c9c4a7 with the change named.

Saving every stage showed that the step at out1 is already 4 to 6% larger at
2 nA during the first 0.3 us, and that in, sum, out2 and out carry the same
ratio. A charge of 0.4 fC gives the same ratio, so the cause is linear. An
ac run of the charge amplifier at both leakages (300 kHz, schematic) gives a
feedback capacitance of 280 fF at 10 pA against 254 fF at 2 nA. Removing the
hold switch, the copies or the pole-zero capacitors leaves this difference in
place, and so does holding vgf with 34 pF. The extra capacitance belongs to
the reset device itself. At 10 pA it works in deep triode with 3.5 mV across
it, and its channel then couples in to out1. The copies, whose drains sit at
sum a few millivolts lower, carry less of that charge into the integrator,
so the charge gain is lower at 10 pA.

The fix keeps Mf out of deep triode at 10 pA. The vgf offset grew from 12 to
24 resistor segments (0.31 V at 2 nA and tt), so Mf has 70 to 80 mV across it
at 10 pA at the fast-passive crossings. The gain change at the crossing fell
from 4.67 to 2.63% with 20 segments and to 1.65% with 24, which was kept. A
cascode-gate diode of 6 um instead of 8 um took 2% off at this crossing,
where the fold cascode sat 0.175 V below out1 at 10 pA, but added 0.2% at ff,
1.71 V, 70 C, so it was not kept. An ideal sink of the copies' 39.8 nA at sum
took only 0.6% off, which shows that a dark-current compensation would not
repair the gain change.

The larger offset leaves the wake in place. At the five corners with 5
mismatch samples the output settles within 25 to 35 us and ready rises at
40.25 us, as before. out1 at 2 nA reaches 1.09 V at ff, 1.71 V, 70 C, and INL
there stays at 0.19%.

6. Dark-current compensation
============================

The plan keeps a dark-current compensation as the repair if the baseline
shift or the gain change keeps less than 10% margin. With the reset units of
2/20 um the baseline shift with mismatch reached 181.95 mV at ff_cold. Its
spread is the ratio error between Mf, a single unit, and the twenty copies.
The units are now 6/20 um (120 um2), which cuts that spread by the square
root of three. Over 10 samples the shift then reaches at most 177.2 mV at
ff_cold in the CI run at commit b70cc65 and 174.4 mV at the crossings
(doc/crossings.rst, section 4), and the gain change at most 2.30%. The
compensation is therefore not built.

It would also be costly. It must take the copies' DC current out of sum but
leave their signal current, which carries the pole-zero cancellation, so its
filter must be about 100 times slower than the shaping (near 200 us) to
disturb the cancellation by less than 2%. A subthreshold mirror filters with
C n Vt / I, so the same filter is 200 times slower at 10 pA, and after each
wake it would settle the baseline in milliseconds at intermediate leakage
unless it were bypassed and then held by a buffer of its own.

7. Review of the margin changes
===============================

The changes of sections 5 and 6 alter the reset array and the vgf offset that
the plan fixed, and the sequencer now stops its clock once ready rises, so
the plan was worked through once more for the cases they touch. Each case
below has its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Finding
     - Test or run
   * - M1
     - a larger offset raises out1 at 2 nA, with the least headroom at ff,
       1.71 V, 70 C and 8 fC
     - minor
     - out1 reaches 1.09 V there, and the PMOS cascode and load keep their
       saturation
     - hit at the crossings, INL 0.19% at ff_hot_low (doc/crossings.rst)
   * - M2
     - out1 must climb 0.31 V after hold opens, twice as far as before
     - minor
     - the copies hand N I_L to the integrator as before, and the output
       settles ahead of ready
     - wake at every corner with 5 mismatch samples
   * - M3
     - the vgf buffer drives three times the gate area
     - minor
     - the follower is a single stage, so the larger load lowers its
       crossing and leaves its margin near 92 degrees
     - loop at every corner and at the crossings
   * - M4
     - the wider units load out1 and raise the charge amplifier's input
       capacitance through Mf
     - minor
     - the charge amplifier's margin rises, and ENC falls because Mf no
       longer works in deep triode at 10 pA
     - loop and noise at every corner and at the crossings
   * - M5
     - tuned rises for about 18 ns as the comparator leaves its held state
       when tune rises (the model bench's tuning run at ff_hot)
     - minor
     - tune rises on a clock edge and the synchroniser samples tuned on the
       next one, 100 ns later, so the pulse never reaches the count. It is
       not repaired, and a sequencer that samples tuned sooner after tune
       would need the comparator's output held until its stage settles
     - tuning at every corner with 5 samples; the model's trip time is
       searched after the replica's crossing
   * - M6
     - the sequencer's clock is stopped once ready rises, so a fault in the
       gate's enable could freeze the sequencer awake or let edges reach the
       flops while the channel measures
     - minor
     - the gate's enable is en and not ready, registered by the gate's own
       latch. The bench around the model counts gated clock edges after ready
       and checks sleep and reset from every state, and the flow times the
       enable at both corners
     - logic bench and flow; the kit-cell sequencer past ready draws 0.096 uA
       against 3.2 uA with its clock running (make gating)

8. Review of the signed-off channel
===================================

The channel was reviewed again once both configurations ended SIGNOFF PASS.
The netlists, the core's layout script and a CI run on a clean clone were
read, and extra cases were run on the extracted core: supply to output,
Magic's antenna check on the core's GDS, supply ramps with en high, the model
at charges it was not fitted on, wakes interrupted by en and rst_n, and a
50 fC overload. Each finding is listed below with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - X1
     - The input device's source and well sit on vdd and the loop holds its
       Vsg, so in follows vdd, and the pixel's 5 pF, which returns to vss,
       turns every move of vdd into charge. At tt on the extracted core,
       vdd to out peaks at 152 V/V near 100 kHz, about 34,600 e per mV
     - blocker
     - open. The supply_rejection bench and its dip case are built (Y1, Y7,
       Y8) and hold the figure, 49,970 e/mV at tt against at most 50. The
       input stage moves to a rail that is quiet against vss (Y2, Y3, Y9),
       which is not built yet, and signoff/pending lists both rows
     - supply_rejection at tt in the CI run named in the README
   * - X2
     - With en and rst_n high while vdd ramps in 100 us, the sequence runs by
       count from en, so hold opens and the replica is timed before the
       supply is in range, and the channel wakes with a wrong code and its
       reset device off
     - serious
     - open. A supply monitor will hold the sequencer in reset until vdd is
       in range, and the vref filter's bypass will follow hold. Neither is
       built yet, and signoff/pending lists them (power_up)
     - not run
   * - X3
     - Magic's antenna check on the core's GDS reports 11 violations, ratios
       up to about 12,000 against 400, on long metal-3 and metal-4 tracks to
       the gates of Ri's tap switches, the integrator's sleep switches and a
       filter bypass switch. signoff checks no antenna rules on a drawn
       analog block
     - serious
     - a kit diode beside each of the seven gates, sized for the kit's rule
       with a diode, since a jump to metal 4 leaves the metal-4 spines over
       the limit. ``make antenna`` runs Magic's check on every drawn GDS in
       CI and fails on any violation or unreadable report, and
       signoff/pending keeps a 'tool:' row for it (core_antenna)
     - make antenna, no violation in the CI run named in the README;
       tests/test_antenna_fault.py drops the bias_en diode on a copy and
       sees make antenna fail on XMs2
   * - X4
     - The 10 pA pulse of the leak bench is read from a window that ends
       after the leakage step, so the baseline's fall at the step can be
       taken for the pulse (21 mV of margin at 2 nA, tt)
     - minor
     - each pulse is read after its own charge against the mean output of
       the 0.5 us before it. Its peak is the first minimum at least 1 mV deep
       from which the output climbs back by a quarter of its depth, and a
       pulse that never climbs back before the next charge fails the run.
       The deck now starts from the operating point at the tuned code and
       spaces its events by what the figures show settled
     - tests/test_measure.py: a record whose 150 mV step is deeper than its
       80 mV pulse (the old reader gave 33.6%), unequal pulses in both
       orders, and a garbled record; leak at every corner with 10 samples in
       the CI run named in the README
   * - X5
     - The model is three equal real poles with one fitted time constant.
       Its peak comes 0.25 us (tt) and 0.29 us (ss_hot) early, its tail is
       off by up to 5% of the peak 3 to 4 us after it, and asleep it reads
       0 V where the channel reads 0.38 V
     - moderate
     - the model is written as the channel's stages (charge amplifier, reset
       device and pole-zero copies, integrator, Sallen-Key stage with the
       shaper's output filter, follower), each fitted to its own block run
       in the model bench. It reads the channel's level asleep, and during
       hold the level of the whole-channel run, which no block run predicts
       because the bias start drives the shaper to a rail. It adds the
       corner's ENC as seeded noise when asked
     - model at every corner in CI with the rows model_peak_time,
       model_tail, model_sleep and model_hold; make model-corners at commit
       3e961f9 gives at most 0.014 us, 0.71% and 0.21 mV
       (doc/model_corners.txt); tests/test_model_run.py checks the noise's
       spread against ENC_E with a fixed seed
   * - X6
     - The gain is 16.68 mV/fC at ss_hot against 16, 4% inside the limit,
       from the MIM's absolute value through N Cf / Ci
     - minor
     - none. No other gain error may be added. The test charge through Ct
       follows the same MIM, so a calibration with the test input removes it
     - hit at every corner, 16.68 mV/fC at ss_hot in the CI run at commit
       732885f

Three cases of the same review needed no change. With en low during hold or
rst_n low during the settle, the whole wake restarts and ready rises 40.25 us
(45.25 us since section 10) after the last release, with charges after ready within 1.2 mV and 0.38% of
their final values. A 50 fC charge recovers within 1 mV 12.4 us later and
latches nothing. The tuning comparator's pulse of 25 to 35 ns as tune rises
(M5) reaches no count.

9. Review of the supply and macro plan
======================================

The plan's sections on the supply, the pixel's return and power-up were
reviewed before any of that work. The findings that the quiet rail and its
benches answer are listed below. The supply monitor and power-up (Y4, Y10)
and the drawn macro (Y5, Y6) belong to later work and stand in
signoff/pending (power_up, macro_blocks).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Y1
     - A rejection target of 350 e/mV, set 40 dB below the first channel,
       lets a 10 mV dip add 3,500 e at 2 nA, seven times the linearity
       limit of 1% of full scale (500 e)
     - serious
     - both figures come from the linearity row. The dip's largest
       excursion is held at 500 e and the rejection at 50 e/mV on every
       supply pin, worst from 1 kHz to 10 MHz, aiming at 25. The rows
       supply_rejection and supply_dip are in signoff/mudex.toml and listed
       in signoff/pending until the rail is built
     - supply_rejection at every corner in the CI run named in the README
       (49,970 e/mV and 212,300 e at tt)
   * - Y2
     - A rail set against vss has no headroom at ss_cold. At 1.70 V, Vin is
       0.593 V, vgf 0.191 V and out2 0.363 V at 8 fC, and a rail 0.16 V
       below vdd puts vgf's buffer sink in triode and out2 under 0.3 V
     - blocker
     - open. The rail (cells/rail.sp) is vdd filtered below about 100 Hz
       less a Vsg difference, with its filter bypassed while hold is
       closed, and drops 0.10 to 0.14 V. With the core and the bias block on
       it, a candidate failed the wake at ss_cold (55.0 us), because the
       core's levels fall with vq (doc/failures.rst, section 11.3). make op
       at ss_cold and 1.70 V with the rail comes next, lowering the folded
       branch's and the vgf buffer's levels where needed
     - the rail bench at every corner in the CI run named in the README;
       the CI run of the candidate at commit 1d7c8af, not on main
   * - Y3
     - The rail's noise reaches in through the 5.5 pF that does not move
       with it. 149.3 e at ss_hot leaves 57 e under 160 e, about
       1.8 nV/rtHz at the rail, which competes with the 222 uA left under
       1.7 mW
     - serious
     - open. With the follower's sink stacked, larger fingers on the shunt
       and its sense and 60 pF on the set point, the candidate read 155.1 to
       197.7 e (ss_hot), of which the rail gives 128 e, with at most
       115.9 uA of control current and 1.46 mW at tt. The 200 e row holds,
       and the 160 e aim needs a quieter follower than 120 uA allows. The
       noise bench does not yet print the rail's share as a density
     - the CI run of the candidate at commit 1d7c8af, not on main
   * - Y7
     - Ct delivers 3.51 to 4.55 fC for a nominal 4 fC at the passive
       corners, so a rejection referred to a charge through Ct is off by up
       to 14%
     - minor
     - the figure is referred to 4 fC from the pixel model's current source
       in the same deck, at the same operating point
     - tests/test_rejection.py; supply_rejection at every corner
   * - Y8
     - A row for each supply pin cannot be written before the pins are
       chosen
     - minor
     - one figure, worst over every supply pin, with each pin's figure and
       the frequency of its worst printed beside it. A new pin is one more
       entry in benches/rejection_run.py, which refuses to run when the
       decks and its list disagree
     - tests/test_rejection.py (unequal pins in both orders)
   * - Y9
     - With the input device, the vref replica and its capacitors and vgf's
       replica on an ideal source, 431 e/mV remain at tt through the hold
       dummy, whose gate carries hold_n at vdd
     - serious
     - open. Scratch runs at tt and 2 nA on commit 56592aa, with parts of
       the channel on an ideal source at vdd less 0.1 V, show where the rail
       must reach: the core alone leaves 3,650 e/mV, the core with the two
       replicas, their filter capacitors and the hold drivers 3,190 e/mV
       (through the rest of the bias block, whose lines and vgf buffer stay
       on vdd), and the core, the whole bias block and every driver of the
       core's controls 1.85 e/mV. The shaper, the follower and the tuning
       block then barely matter. The rail therefore feeds the core, the bias
       block and those drivers, about 610 uA at tt. The candidate put them
       there, with the enable and code drivers of the core and the bias
       block on vq too, and read 16.3 to 23.3 e/mV and 110 to 263 e over the
       corners
     - the scratch runs named here, outside CI; the CI run of the
       candidate at commit 1d7c8af, not on main

10. Review of the channel's repairs
===================================

The antenna diodes, the leak reader and the model as stages were reviewed
with a CI run on a clean clone and the model against transistor runs at
charges that it was not fitted on.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Z1
     - CI's time depends on the machine. One commit took 14.6 min and
       81 CPU-min on one machine of 8 cores and 33 min and 200 CPU-min on
       another, where the wake bench held some 80 CPU-min (six runs of
       126 us at a 5 ns step with the sequencer in d_cosim at each corner)
     - serious
     - the wake deck stops two charges after ready, with a largest step of
       20 ns and the clock stopped 28 cycles after ready, and takes its
       final baseline and gain from a static reference at its code with the
       same mismatch draws (benches/wake_run.py). Against that reference
       ready was early at ss_cold (doc/failures.rst, section 11.1), so
       ready's count went from 280 to 330 cycles after hold. The whole
       126 us wake lies 0.95 to 2.1 mV and 0.50 to 1.16% from the reference
       at its last two charges, because out1 and the bias filters settle
       over milliseconds after the wake
     - make wake-record (doc/wake_record.txt); the wake bench took 33.0 and
       14.7 CPU-min at commits 050f520 and a75863e, back to back on one
       machine of 8 cores (signoff sim signoff/mudex.toml wake -j 8)
   * - Z2
     - At ss_hot the model's recovery fit sits at its bound (1000 us), and
       6 us after the peak of a 1.3 fC pulse the model is 1.47 points of the
       peak off, against 0.62 at 4 fC
     - minor
     - open. The fit prints recovery_at_bound (1 at ss_hot) with the
       fitted offset and decay instead of failing, and the channel run takes
       1.3 fC 15 us after its 4 fC charge, whose peak, peak instant and
       tails are printed as records (0.96 points 6 us after the peak at
       ss_hot, doc/model.rst, section 4.2). The recovery is to be refitted
       once the rail changes the wake. signoff/pending lists it
       (model_recovery)
     - tests/test_model_fit.py and tests/test_model_run.py; the model bench
       at tt and ss_hot (commit cae23bb)
   * - Z3
     - Magic's extraction counts the metal-4 to metal-3 overlap above each
       MIM, which the MIM's top plate shields in silicon (13.63 fF beside
       the kit's 12.1 by 12.1 um cell), so every drawn MIM reads 4.5% high,
       the extracted gain about 4.4% low, and the function bench printed
       5.27 fC for its 4 fC step at tt, the whole test line's load
     - minor
     - signoff's extraction cannot be changed, so signoff/pending keeps a
       'tool:' row (core_mim_extraction). ``make mim`` extracts the kit's
       cell alone in CI and fails when the figure moves more than 10% from
       that row's. The function bench prints the charge through the
       capacitance between test and in (4.19 fC at tt), from the netlist it
       simulated and a copy of Ct at the corner
     - make mim (13.63 fF) and the function bench at every corner in the
       CI run named in the README
