==========================================
MUDEX figures at the crossings of the ranges
==========================================

1. Crossings
============

The five corners of the specification move process, supply, temperature and
the passives together. The shortest bench of each block was also run at the
crossings that the ranges allow, with the core extracted and the tuned code
found in each deck, by

    make crossings

which runs ``signoff run crossings/crossings.toml`` (commit f64891d). The
configuration lies outside signoff/, so CI does not run it. The crossings
are the following.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
     - Code found
   * - ss_cold_fast
     - ss
     - 1.71
     - -20
     - fast
     - 7
   * - ff_hot_low
     - ff
     - 1.71
     - 70
     - fast
     - 6
   * - ff_hot_slow
     - ff
     - 1.89
     - 70
     - slow
     - 0
   * - ss_hot_fast
     - ss
     - 1.71
     - 70
     - fast
     - 7
   * - ff_cold_slow
     - ff
     - 1.89
     - -20
     - slow
     - 0

2. Figures
==========

The table gives each row's figure at each crossing. Gain, peaking and INL
are the worse of 10 pA and 2 nA, and the leak rows come from the nominal
sample. Rows marked with a limit in parentheses are the project's own.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_cold_fast
     - ff_hot_low
     - ff_hot_slow
     - ss_hot_fast
     - ff_cold_slow
   * - gain, mV/fC (16 to 24)
     - 21.79
     - 22.01
     - 16.67
     - 21.77
     - 16.71
   * - peaking, us (1.5 to 2.5)
     - 1.87 to 1.88
     - 1.98 to 1.99
     - 2.17 to 2.19
     - 1.95 to 1.96
     - 2.08 to 2.09
   * - INL, % (1)
     - 0.11
     - 0.19
     - 0.08
     - 0.15
     - 0.08
   * - ENC, e (200; margin 160)
     - 115.1
     - 133.7
     - 152.9
     - 130.1
     - 137.5
   * - gain change, % (5)
     - 0.86
     - 1.77
     - 0.22
     - 1.54
     - 0.28
   * - baseline shift, mV (200)
     - 157.2
     - 166.3
     - 135.9
     - 164.2
     - 129.8
   * - charge amplifier margin, deg (60)
     - 117.3
     - 117.4
     - 116.3
     - 115.8
     - 118.9
   * - integrator margin, deg (60)
     - 106.5
     - 106.8
     - 106.9
     - 105.6
     - 108.1
   * - Sallen-Key margin, deg (60)
     - 79.8
     - 81.6
     - 81.9
     - 79.8
     - 82.0
   * - reference buffer margin, deg (60)
     - 68.7
     - 69.4
     - 73.1
     - 68.6
     - 73.2
   * - vgf buffer margin, deg (60)
     - 92.5
     - 92.1
     - 91.8
     - 92.1
     - 92.2
   * - start-up, us (10)
     - 1.59
     - 1.53
     - 1.53
     - 1.61
     - 1.51
   * - tuning residual, % (5)
     - 6.48
     - 1.81
     - 3.62
     - 2.16
     - 0.91

3. Misses
=========

Every row of the specification holds at every crossing, with and without
mismatch. One row of the project's own misses, and it stands in
signoff/pending: at ss_cold_fast the replica's RC factor is 0.71, below the
0.72 that code 7 reaches, so the tuned RC stays 6.5% short. The peaking time
there is 1.87 us, inside its window. doc/tuning.rst, section 5, gives the
three grids that were tried and why a 3-bit code cannot hold 5% over the
whole range.

4. Leakage with mismatch
========================

The leak bench was run with 10 mismatch samples at the two crossings with
the largest gain change, by ``signoff sim crossings/crossings.toml leak
--corner C --samples 10`` at commit f64891d.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain change, %
     - Baseline shift, mV
   * - ff_hot_low
     - 1.39 to 2.30
     - 162.2 to 174.4
   * - ss_hot_fast
     - 1.21 to 1.95
     - 160.3 to 172.3

Before the reset device was kept out of deep triode at 10 pA and the reset
units were widened (design review, section 5), the same runs gave up to
5.07% and 6.82% of gain change and up to 177.4 mV of baseline shift.
