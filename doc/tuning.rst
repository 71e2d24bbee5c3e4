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
hold, once the bias has started, and counts clock cycles until the
synchronised comparator output rises. The count includes two cycles of
synchroniser latency. With TUNE_NOMINAL = 62 cycles from release to
crossing at the typical corner, code k is chosen for the counts

    TUNE_LATENCY + 62 / (0.80 + 0.08 k) < count <= TUNE_LATENCY + 62 / (0.72 + 0.08 k)

so that the RC factor count / 62 times (0.76 + 0.08 k) lies within half a
step of 1. Code 0 takes every count above 79.5, which includes a replica
that never trips within hold (the slowest RC). The following table gives the
count and its resolution at the corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - RC factor
     - Count
     - One count
     - Code
   * - tt
     - 1.00
     - 64
     - 1.6%
     - 3
   * - ss_hot
     - 1.28
     - 81
     - 1.3%
     - 0
   * - ss_cold
     - 1.22
     - 78
     - 1.3%
     - 1
   * - ff_hot
     - 0.79
     - 51
     - 2.0%
     - 6
   * - ff_cold
     - 0.76
     - 49
     - 2.1%
     - 7

The slowest corner decides within 102 cycles of hold's start, ahead of its
release at 120 cycles.
