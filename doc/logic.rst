=====================
MUDEX sequencer logic
=====================

1. Sequence
===========

The sequencer (rtl/seq.sv) runs from the 10 MHz clock through a kit
clock-gate cell (sky130_fd_sc_hd__dlclkp_1) whose enable is en and not
ready. When en rises, the gate's latch and two synchroniser flops bring the
channel out of sleep, and bias_en rises with hold still asserted. The RC
replica is released (tune) 21 cycles later and timed against the clock
while hold is asserted, and its count is mapped to code[2:0]. Hold is
released 120 cycles after bias_en, and ready rises 330 cycles after that.
The edge that raises ready is the last one, so the clock stays stopped until
en falls and rises again.

The following ports are used.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz clock, which may run while the channel sleeps
   * - rst_n
     - input
     - Asynchronous reset, active low. Sleep, and code 3
   * - en
     - input
     - High wakes the channel, low puts it to sleep at once
   * - tuned
     - input
     - Replica comparator, high once the replica has crossed its threshold
   * - hold
     - output
     - Feedback switch closed, high asleep and in the first part of the wake
   * - bias_en
     - output
     - Bias block enabled
   * - tune
     - output
     - Replica released
   * - code[2:0]
     - output
     - Time-constant code, kept through sleep
   * - ready
     - output
     - Wake sequence complete

When en falls, hold, bias_en, tune and ready take their sleep values at
once, whatever the state. The code is kept through sleep, so the channel
wakes at its last code, and only rst_n returns it to 3. A wake that is cut
short before the replica has been timed leaves the code as it was.

2. Timing
=========

The wake follows the table below. Edges are counted on the clock from the
rise of en (or of rst_n, when en is already high), so each time has the
phase of en within one cycle.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock edge after en
     - Time after en (us)
   * - bias_en rises
     - 3
     - 0.2 to 0.3
   * - tune rises
     - 24
     - 2.3 to 2.4
   * - tune falls, code set (typical replica)
     - 88
     - 8.7 to 8.8
   * - hold released
     - 123
     - 12.2 to 12.3
   * - ready rises, clock stopped
     - 453
     - 45.2 to 45.3

Hold is therefore asserted for 120 cycles (12.0 us) after bias_en, and ready
follows its release by 330 cycles (33.0 us).

The replica trips RC_FACTOR x 6.16 us after tune rises. The first
synchroniser stage samples the trip at the first edge after it, and tune
falls with the new code two edges later. A replica that has not been seen by
the 123rd edge is stopped there and gives code 0. With the mapping of MUDEX
time-constant tuning, section 3, the trip selects the code as follows.

.. list-table::
   :header-rows: 1

   * - Code
     - Trip after tune rises (us)
     - RC factor
   * - 7
     - up to 4.9
     - up to 0.795
   * - 6
     - 4.9 to 5.2
     - 0.795 to 0.844
   * - 5
     - 5.2 to 5.6
     - 0.844 to 0.909
   * - 4
     - 5.6 to 6.0
     - 0.909 to 0.974
   * - 3
     - 6.0 to 6.5
     - 0.974 to 1.055
   * - 2
     - 6.5 to 7.1
     - 1.055 to 1.153
   * - 1
     - 7.1 to 7.8
     - 1.153 to 1.266
   * - 0
     - beyond 7.8, or no trip
     - beyond 1.266

A trip that falls exactly on a clock edge may be counted on either side of
its boundary.

3. Testbench
============

The logic bench (benches/logic/logic_bench.sv) runs 19 copies of the
channel model (model/mudex.sv) side by side in Icarus, each with its own
replica timing and stimulus. The sequencer is probed inside each model
(dut.sequencer), with its gated clock. Every copy goes through the same
scenario of 12 wakes.

.. list-table::
   :header-rows: 1

   * - Wake
     - Started by
     - Stopped by
     - Stopped at edge
   * - From reset, then at the held code
     - en
     - en
     - 473 (ready)
   * - In hold, before tuning
     - en
     - en and rst_n
     - 10
   * - During tuning
     - en
     - en and rst_n
     - 30
   * - At the end of hold
     - en
     - en
     - 120
   * - In settle
     - en
     - en and rst_n
     - 250
   * - At ready
     - en
     - rst_n
     - 473
   * - After rst_n
     - en
     - en
     - 423
   * - Release of rst_n with en high
     - rst_n
     - en
     - 423

rst_n is also asserted asleep, and en is raised while rst_n is low. The
replica trips 20 ns either side of every boundary of section 2, at the ends
of the code range (RC factor 0.72 and 1.39), at the typical value, late in
hold (9.65 us, seen at the last edge of hold) and never (RC factor 2.0).

The bench makes the following checks.

.. list-table::
   :header-rows: 1

   * - Check
     - Requirement
   * - Counts
     - bias_en, tune, hold and ready change exactly once, at the edges of section 2
   * - Code
     - Set once, at the decision edge, to the code of section 2
   * - Replica
     - tuned rises once, within 10 ns of RC_FACTOR x 6.16 us after tune, and never while tune is low
   * - Order
     - hold asserted when bias_en rises, and when tune rises. hold released when ready rises
   * - Gated clock
     - 453 edges from the wake to ready, none after ready while en is high, none while en is low
   * - Sleep
     - At en falling, hold high and bias_en, tune and ready low at once, tuned not high, code unchanged
   * - Code kept
     - Unchanged through sleep and through a wake cut short before the decision
   * - Reset
     - At rst_n falling, the sleep values and code 3 at once, from every state
   * - Steady asleep
     - No output change while asleep or held in reset
   * - Port
     - The model's ready equals the sequencer's ready
   * - Known
     - No unknown sequencer output from the first reset on

Each failed check is printed once, with its copy and wake, and the bench
prints their number as ``failures``.

The reset test (benches/logic/logic_reset.sv) drives the sequencer alone.
All inputs start unknown, and rst_n is asserted with en unknown. en is
driven low before rst_n is released, and tuned is unknown whenever tune is
low, because the comparator's output is not defined there. Every output bit
is sampled 1 ns after each clock edge and each input change, through two
whole wakes, a reset during tuning and a sleep during tuning. Each unknown
bit in a sample counts once in ``unknowns``.

Both run from one command bench of the sign-off configuration,
``signoff sim signoff/mudex.toml logic``, which compiles the sequencer with
the kit's Verilog cells (FUNCTIONAL). It exits non-zero if a compilation or
a simulation fails or a figure is missing.

4. Results
==========

The CI run of ``signoff run signoff/mudex.toml`` at commit b2c748a judges
both rows with the model of doc/model.rst.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - logic_bench
     - failures
     - 0
     - 0
   * - logic_reset
     - unknowns
     - 0
     - 0

The planted fault of the sign-off configuration decodes ready one count
early in settle. The same run finds it through logic_bench, with 190 failed
checks. Before the model was built, the bench was run against a stand-in
holding only the sequencer and the replica timing of the model's interface,
which gave the same two figures with 8510 checks and 1974 samples of 7
outputs.
