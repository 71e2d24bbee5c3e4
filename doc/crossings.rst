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

which runs ``signoff run crossings/crossings.toml`` (commit 0690f31). The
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
     - 21.97
     - 22.56
     - 16.73
     - 22.07
     - 16.79
   * - peaking, us (1.5 to 2.5)
     - 1.85 to 1.86
     - 1.96 to 1.98
     - 2.16 to 2.17
     - 1.94 to 1.95
     - 2.06 to 2.07
   * - INL, % (1)
     - 0.15
     - 0.29
     - 0.19
     - 0.47
     - 0.11
   * - ENC, e (200; margin 160)
     - 121.1
     - 143.6
     - 160.5
     - 140.0
     - 142.9
   * - gain change, % (5)
     - 1.48
     - 3.42
     - 1.56
     - 4.67
     - 0.68
   * - baseline shift, mV (200)
     - 156.8
     - 164.1
     - 134.4
     - 163.0
     - 128.8
   * - charge amplifier margin, deg (60)
     - 120.0
     - 115.2
     - 115.9
     - 117.3
     - 120.8
   * - integrator margin, deg (60)
     - 106.5
     - 106.2
     - 106.5
     - 104.7
     - 108.2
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
     - 90.9
     - 90.0
     - 89.7
     - 89.7
     - 89.9
   * - start-up, us (10)
     - 1.59
     - 1.53
     - 1.53
     - 1.61
     - 1.51
   * - tuning residual, % (5)
     - 6.48
     - 1.80
     - 3.62
     - 2.16
     - 0.91

3. Misses
=========

Every row of the specification holds at every crossing on the nominal
sample. Three figures miss a margin or a row of the project's own, and each
stands in signoff/pending.

- ENC reaches 160.5 e at ff_hot_slow, against the 160 e held for the
  layout's input capacitance. The largest shares there are the input device,
  the CSA sink and Mf (doc/noise.rst).
- At ss_cold_fast the replica's RC factor is 0.71, below the 0.72 that code
  7 reaches, so the tuned RC stays 6.5% short. The peaking time there is
  1.85 us, inside its window.
- The gain change at ss_hot_fast is 4.67% before mismatch, 7% inside its
  limit. Its systematic part is described in the design review, section 5.

With mismatch (section 4) the gain change misses its 5% limit at two
crossings, in one sample of ten at ff_hot_low (5.07%) and in seven of ten at
ss_hot_fast (up to 6.82%). The dark-current compensation of the plan, which
is not built, is the repair, and the case stands in signoff/pending.

4. Leakage with mismatch
========================

The leak bench was run with 10 mismatch samples at the two crossings with
the largest gain change, by ``signoff sim crossings/crossings.toml leak
--corner C --samples 10``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain change, %
     - Baseline shift, mV
   * - ff_hot_low
     - 1.54 to 5.07
     - 158.4 to 177.4
   * - ss_hot_fast
     - 1.55 to 6.82
     - 157.1 to 176.8
