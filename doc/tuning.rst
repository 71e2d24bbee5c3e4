=============================
MUDEX time-constant tuning
=============================

1. Principle
============

The integrator's Ri Ci and the Sallen-Key shaper's R C set the peaking time.
The kit moves res_high_po by 12.5% and the MIM by about 12% at its passive
corners, so the product spreads from 0.76 to 1.28 of its typical value,
wider than the peaking window allows. Ri and both Sallen-Key resistors are
therefore built in taps. Code k of code[2:0] puts (0.76 + 0.08 k) R_nom in
each of them, and code 3 gives R_nom.

At every wake the sequencer times an RC replica against the 10 MHz clock
while hold is asserted, and sets the code that takes the replica back to its
typical time constant. The code is held until the next wake and survives
sleep. Only rst_n returns it to 3.

2. Replica and comparator
=========================

The replica (cells/tuning.sp) is built from the same units as the tuned
networks: eight res_high_po_0p35 segments of 300 kOhm and twelve
cap_mim_m3_1 units of 300 fF, so its RC of about 8.9 us follows their
product over process and temperature. While tune is low, the capacitor is
held at ground and the supply switch is open, so the block draws no
current. When tune rises, the capacitor charges from the switched supply and
a comparator trips when it passes the middle tap of a divider of four
replica segments on the same supply. The crossing comes at RC ln 2, near
6.2 us at the typical corner, and neither the supply nor the divider's
absolute value enters it.

The comparator is an NMOS pair of 4/2 um with an lvt mirror and a second
stage, 5 uA from the bias block. Its output passes a kit inverter
(sky130_fd_sc_hd__inv_1) into the logic, and it is held in its untripped
state while tune is low.

The replica passes the threshold with a slope of V/(2 RC), so an input
offset Vos moves the crossing by 2.9 Vos/V of its time, or 1.7% for 10 mV at
1.71 V. The pair's offset sigma is near 2 mV. An offset of 10 mV still keeps
the residual of section 4 within its 5% row at every corner.

3. Count and code
=================

The sequencer (rtl/seq.sv) releases the replica 20 cycles after it enters
hold, once the bias has started, and watches the comparator through two
synchroniser flops. When it sees the trip, it maps the hold count to the
code. With TUNE_NOMINAL = 62 cycles from release to crossing at the typical
corner and TUNE_LATENCY = 2 cycles of synchroniser, code k is chosen when the
cycles from release to the trip lie in

    2 + 62 / (0.80 + 0.08 k)  <  cycles  <=  2 + 62 / (0.72 + 0.08 k)

so that the RC factor cycles / 62 times (0.76 + 0.08 k) lies within half a
step of 1. Code 0 also takes a replica that has not tripped when hold ends,
which is the slowest RC. One count is 1.6% of the RC at the typical corner,
1.3% at the slow corners and 2.1% at the fast ones. The code range covers RC
factors from 0.72 to 1.39.

The slowest corner decides within 100 cycles of hold's start, ahead of its
release at 120 cycles.

4. Results
==========

The tuning bench (benches/tuning.sp) runs the bias and tuning blocks with the
RTL sequencer in d_cosim for 14 us and prints the code, the replica's
crossing time, the time at which tuned rises (trip_us, 73 to 100 ns after
the crossing at the five corners) and the residual error of the tuned RC,
|crossing / 6.16 us x (0.76 + 0.08 code) - 1|. Its row holds the residual to
5%, half of the widest step plus one count, over 5 mismatch samples. The
following table is from the CI run of ``signoff run signoff/mudex.toml`` at
commit b70cc65.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing (us)
     - RC factor
     - Code
     - Residual, worst of 5 (%)
   * - tt
     - 6.14 to 6.19
     - 1.00
     - 3
     - 0.43
   * - ss_hot
     - 7.84 to 7.90
     - 1.27
     - 0
     - 3.33
   * - ss_cold
     - 7.49 to 7.55
     - 1.22
     - 1
     - 2.95
   * - ff_hot
     - 4.86 to 4.90
     - 0.79
     - 6
     - 2.24
   * - ff_cold
     - 4.64 to 4.68
     - 0.76
     - 7
     - 0.50

The peaking time at the tuned code lies between 1.98 and 2.12 us at the five
corners (hit, same run), against 1.51 to 2.53 us untuned. At the crossing of
slow transistors, -20 C and fast passives the RC factor falls to 0.71, below
the code range, and the residual reaches 6.5% while the peaking time stays
at 1.87 us (doc/crossings.rst).

The planted fault of signoff/mudex.toml moves the comparator's reference to
the divider's upper tap. The replica then trips at 1.39 RC, and the tuning row
reads up to 43% in the same CI run.

5. Range at the crossings
=========================

Over the corners and the crossings the replica's RC factor spans 0.71 (ss,
1.71 V, -20 C, fast passives) to 1.36 (ff, 1.89 V, 70 C, slow passives), a
ratio of 1.92. Eight codes in uniform steps of s R_nom cover it only if
7 s reaches about 0.62, so s must be near 0.0875 or more. Half a step is
then 5.8% of the RC at code 0, before the count's own quantization, so no
3-bit grid keeps the residual within 5% wherever the RC factor lies in that
range. A fourth code bit would. Three grids were run with the tuning bench
at the five corners and the five crossings, 5 mismatch samples each
(``signoff sim CONFIG tuning --corner C --samples 5``, scratch copies of
commit f64891d with rtl/seq.sv and the bench's residual changed).

.. list-table::
   :header-rows: 1

   * - Grid, R / R_nom
     - Worst residual (%)
     - Where
     - Kept
   * - 0.76 + 0.08 k
     - 6.5
     - ss, 1.71 V, -20 C, fast passives, beyond code 7
     - yes
   * - 0.7336 + 0.0888 k
     - 6.2
     - ss_hot, on the boundary of codes 0 and 1
     - no
   * - 0.76 + 0.0875 k
     - 4.8
     - ff, 1.71 V, 70 C, fast passives
     - no

The third grid meets the row everywhere, but it leaves the tuned RC 4%
long at the fast-passive crossings, where the baseline shift with mismatch
then reaches 180.7 mV, less than the 10% margin that the baseline keeps
(leak with 10 samples at ff, 1.71 V, 70 C, fast passives, on that grid drawn
into the core, not kept). The baseline is a limit of the
specification and the residual a row of the project's own, and the peaking
time that the residual protects stays in its window with the first grid
(1.87 us at the worst crossing), so the first grid is kept and the crossing
stands in signoff/pending.
