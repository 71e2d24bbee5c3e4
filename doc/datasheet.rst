================================================
MUDEX charge readout channel for CdTe pixels
================================================

1. Description
==============

MUDEX is one charge readout channel for a CdTe pixel detector, built as a
SKY130 hard macro on a single 1.8 V supply. A detector charge of up to 8 fC
(50,000 electrons, about 220 keV in CdTe) becomes a shaped pulse of about
19 mV/fC at an output that drives a 2 pF sampler. The charge amplifier is
reset continuously by a subthreshold PMOS that the detector leakage biases,
and 20 matched copies of it across 20 times the feedback capacitor cancel
the pole that it makes. Leakage from 10 pA to 2 nA therefore moves the gain
by about 1%. An integrator and a second-order Sallen-Key shaper give a
peaking time near 2 us, and a PMOS source follower drives the output.

A sequencer wakes the channel from sleep in a fixed order, times an RC
replica against the 10 MHz clock to tune the time constants at every wake,
and raises ready once the output has settled. Asleep, the channel draws
less than 1 uA.

The channel is drawn below. The core (charge amplifier, reset array and
pole-zero stage) is laid out, and the other blocks are schematic.

::

                +----------------------- core (drawn) -------------------------+
     test o-Ct--+                                                               |
      in  o-----+--+--[ CSA ]--+-- out1 --+--[ 20 x Cf ]--+                     |
                   |           |          +--[ 20 x Mf ]--+-- sum --[ INT ]--+  |
                   +----Cf-----+                          | Ci || Ri(code)   |  |
                   +----Mf-----+           vref -> INT +input                 |  |
                   +---hold----+--- sleep clamp on out1                       |  |
                +------------------------------------------------------------|--+
                                                                            out2
      out2 --[ Sallen-Key, K = 3.33, R(code) ]-- out3 --[ PMOS follower ]-- out (2 pF)

      bias:    beta multiplier with start-up and enable, filtered vref, vgf
      tuning:  RC replica of the Ri and Ci units, ratio threshold, comparator
      seq:     en, clk, rst_n, tuned -> clock gate, hold, bias_en, tune, code, ready

The figures of this datasheet come from the CI run of ``signoff run
signoff/mudex.toml`` at commit b70cc65 unless a table names another run.
That run simulates the core's extracted netlist (capacitance only) and the
other blocks on their schematic, with estimated loads on the routes between
blocks, at the time-constant code that each bench's own tuning finds.

2. Pins
=======

The macro has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, ground
   * - in
     - analog input
     - Pixel electrode. Signal electrons and leakage leave this node
   * - test
     - analog input
     - Test charge through Ct = 300 fF. A fall of 13.33 mV draws 4 fC at
       nominal Ct
   * - out
     - analog output
     - Shaped pulse, falling from its baseline, into 2 pF
   * - clk
     - digital input
     - 10 MHz. It may run while the channel sleeps
   * - rst_n
     - digital input
     - Asynchronous reset, active low
   * - en
     - digital input
     - High wakes the channel, low puts it to sleep at once
   * - ready
     - digital output
     - Wake sequence complete

Ct is one MIM unit, so the charge that a test step delivers follows the
capacitor's corner: a 13.33 mV step delivers 4.55 fC with slow passives and
3.51 fC with fast ones.

3. Operating conditions
=======================

The channel is specified over the following conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -20
     - 27
     - 70
     - C
   * - Detector capacitance
     -
     - 5
     -
     - pF
   * - Detector leakage
     - 0.01
     -
     - 2
     - nA
   * - Charge, linear range
     - 0.2
     -
     - 8
     - fC
   * - Output load
     -
     - 2
     -
     - pF
   * - Clock
     -
     - 10
     -
     - MHz

The five corners are typical (tt, 1.80 V, 27 C), slow at both ends of
temperature (ss_hot and ss_cold, 1.71 V, slow passives) and fast at both
ends (ff_hot and ff_cold, 1.89 V, fast passives). The crossings of these
ranges are recorded in doc/crossings.rst.

4. Electrical characteristics
=============================

The table gives the least, typical and greatest figure over the five
corners. "Extracted" means the core's extracted netlist with the other
blocks on their schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Charge gain
     - best-fit slope 0.2 to 8 fC, 10 pA and 2 nA
     - 16.68
     - 19.02
     - 21.84
     - mV/fC
     - extracted
   * - Peaking time
     - 5% to peak, tuned
     - 1.98
     - 2.04
     - 2.12
     - us
     - extracted
   * - Integral nonlinearity
     - 0.2 to 8 fC, share of full scale
     -
     - 0.08
     - 0.09
     - %
     - extracted
   * - ENC
     - 5 pF, 10 pA, .noise estimate
     - 118.6
     - 133.6
     - 149.3
     - e rms
     - extracted
   * - Gain change
     - 10 pA to 2 nA, 10 mismatch samples
     -
     - 0.87
     - 1.06
     - %
     - extracted
   * - Baseline shift
     - 10 pA to 2 nA, nominal sample
     - 127.3
     - 147.5
     - 168.1
     - mV
     - extracted
   * - Baseline shift
     - 10 pA to 2 nA, 10 mismatch samples
     -
     -
     - 177.2
     - mV
     - extracted
   * - Wake-up time
     - en to ready, 2 nA
     -
     - 40.3
     -
     - us
     - extracted
   * - Active power
     - tt
     -
     - 1.30
     -
     - mW
     - extracted
   * - Supply current asleep
     - 70 C
     - 0.50
     -
     - 0.79
     - uA
     - extracted
   * - Phase margin, charge amplifier
     - 5 pF, hold open and closed
     - 114.3
     -
     - 125.7
     - deg
     - extracted
   * - Phase margin, integrator
     -
     - 105.6
     -
     - 108.2
     - deg
     - extracted
   * - Phase margin, Sallen-Key amplifier
     -
     - 80.7
     -
     - 81.3
     - deg
     - schematic
   * - Bias start-up
     - enable, 1 us and 100 us supply ramps
     - 1.44
     -
     - 1.69
     - us
     - schematic

The pulse falls from the baseline. The baseline sits near 1.3 V at 10 pA
and falls by the baseline shift at 2 nA. The plot below shows the 4 fC
pulse at the five corners at 10 pA.

.. image:: pulses.png

The gain and the deviation from the best-fit line over the linear range
are shown below.

.. image:: gain_inl.png

5. Wake-up and sleep
====================

A rise of en wakes the channel. The sequencer asserts hold and bias_en,
times the RC replica, releases hold 12 us after bias_en, and raises ready
28 us later, when the output has settled within 10 mV and 2% at 2 nA at
every corner. Once ready rises, the sequencer's clock is stopped until en
falls. The timing is given cycle by cycle in doc/logic.rst.

.. list-table::
   :header-rows: 1

   * - Event
     - Time after en (us)
   * - bias_en rises, hold asserted
     - 0.2 to 0.3
   * - replica released
     - 2.3 to 2.4
   * - code set, typical replica
     - 8.7 to 8.8
   * - hold released
     - 12.2 to 12.3
   * - output settled at 2 nA, slowest corner
     - 35.0
   * - ready rises
     - 40.2 to 40.3

The plot below shows a wake at 2 nA at tt with test charges through it.

.. image:: wake.png

When en falls, the clock stops at the pin through the clock-gate cell, hold
closes, every bias line goes to its off rail, and a clamp holds out1 at vdd,
so in follows it through the hold switch and the pixel leakage is supplied.
The supply current asleep at 70 C is 0.50 to 0.79 uA, of which the logic
draws 0.07 to 0.22 uA. Awake, the sequencer draws 3.2 uA at tt while its clock runs
and 0.096 uA once ready has stopped it (benches/logic_ready.sp at tt, a run
of the kit-cell sequencer through its whole wake, ``signoff sim
records/records.toml gating`` at commit 256580d with the deck of commit
aaf0f1b, recorded by ``make gating``).

6. Time-constant tuning
=======================

Ri and both Sallen-Key resistors are built in taps, and code k of code[2:0]
puts (0.76 + 0.08 k) R_nom in each. At every wake the sequencer times an RC
replica of the same units against the clock while hold is asserted, and
picks the code that takes the replica back to its typical time constant.
The code is kept through sleep. The table gives the code found and the
residual error of the tuned RC (5 mismatch samples).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Residual, worst (%)
   * - tt
     - 3
     - 0.43
   * - ss_hot
     - 0
     - 3.33
   * - ss_cold
     - 1
     - 2.95
   * - ff_hot
     - 6
     - 2.24
   * - ff_cold
     - 7
     - 0.50

At ss, 1.71 V, -20 C with fast passives the replica lies beyond code 7, and
the residual reaches 6.5% while the peaking time stays at 1.87 us. The
principle, the count and the range are in doc/tuning.rst.

7. Noise
========

ENC is a .noise estimate: the output noise with the pixel at 5 pF and
10 pA, integrated from 100 Hz to 100 MHz, divided by the output per
electron of a 1 fC charge in the same deck. The table lists the largest
sources at the five corners, each in electrons, adding in quadrature.
In the extracted core, Ri and the other resistors appear as their drawn
pieces, each below the table's last line.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - CSA input device
     - 65.5
     - 71.4
     - 60.8
     - 68.5
     - 59.0
   * - CSA current sink
     - 61.0
     - 68.1
     - 58.3
     - 61.0
     - 53.2
   * - Sallen-Key mirror load (xml2)
     - 28.5
     - 32.2
     - 28.6
     - 27.5
     - 25.1
   * - Sallen-Key mirror load (xml1)
     - 28.2
     - 31.8
     - 28.2
     - 27.2
     - 24.7
   * - Integrator mirror load (xml2)
     - 24.1
     - 28.5
     - 25.6
     - 22.0
     - 20.2
   * - Integrator mirror load (xml1)
     - 23.4
     - 27.5
     - 24.8
     - 21.3
     - 19.6
   * - Sallen-Key R2, fixed segment
     - 23.0
     - 29.6
     - 24.4
     - 20.7
     - 17.3
   * - ENC
     - 133.6
     - 149.3
     - 130.2
     - 133.8
     - 118.6

The history of the noise repairs is in doc/noise.rst.

8. Layout
=========

The core measures 596 by 244 um. It is drawn by layout/core.tcl, which
places the kit's device generators in Magic and wires them by explicit
straps, and it passes the kit's KLayout DRC, Magic's full DRC and LVS
against cells/core.sp. Its extraction holds 5.46 pF of wiring capacitance.

.. image:: core_layout.png

The core's pins are the following. The two loop-break pairs are drawn as
separate pins side by side, and the channel joins them, so that the loop
bench can open the charge amplifier and integrator loops at the layout's
own pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - in, in_amp
     - Charge input and the charge amplifier's gate (loop-break pair)
   * - sum, sum_amp
     - Integrator input and its amplifier's gate (loop-break pair)
   * - test
     - Test capacitor
   * - out2
     - Integrator output
   * - vref, vgf
     - Integrator reference and reset gate bias
   * - ib_csa, ib_int
     - 5 uA bias currents
   * - hold, hold_n, bias_en, bias_en_n
     - Controls, both polarities
   * - code0 to code2, code0_n to code2_n
     - Ri taps, both polarities
   * - vdd, vss
     - Supply

The sequencer goes through the kit's stock OpenROAD flow (platform
sky130hd, slow and fast corners with a 5% derate) with a setup slack of
5.99 ns, a hold slack of 0.166 ns and no routing or antenna violation
(doc/flow.rst).
