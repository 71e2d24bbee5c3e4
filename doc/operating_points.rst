==========================
MUDEX DC operating points
==========================

1. Levels against the plan
==========================

Each block has an operating-point deck in benches/op/, with ideal stand-ins
for its neighbours, and ``make op`` runs every deck at every corner. Its whole
record, with every node and the region of every device, is doc/op_points.txt,
which that target writes. The table below compares the main levels from that
record with the DC table of the plan, at the three corners that the plan
gives. The plan's out1 assumed a dV of 300 mV at 2 nA, and vgf now sets 140 mV,
so out1 sits lower by design.

.. list-table::
   :header-rows: 1

   * - Node
     - Plan tt / ss_cold / ff_hot (V)
     - ``make op`` tt / ss_cold / ff_hot (V)
     - Deck
   * - Vin
     - 0.78 / 0.60 / 0.99
     - 0.787 / 0.593 / 0.976
     - csa
   * - out1 at 2 nA
     - 1.08 / 0.90 / 1.29
     - 0.927 / 0.733 / 1.116
     - csa
   * - sum
     - 0.78 / 0.60 / 0.99
     - 0.782 / 0.591 / 0.967
     - pz
   * - out2 at 2 nA, before any charge
     - 0.73 / 0.55 / 0.94 (lowest plus 178 mV)
     - 0.736 / 0.541 / 0.925
     - pz
   * - vref
     - tracks Vin
     - 0.784 / 0.607 / 0.952
     - bias
   * - vgf
     - above 0.1 V at ss_cold
     - 0.556 / 0.191 / 0.897
     - bias

2. Regions
==========

In the record every device of the signal path is saturated at every corner.
The reset device Mf runs in weak inversion, linear at 10 pA and saturated at
2 nA, as intended. The bias filters of the charge amplifier and the closed
code switches run in their linear region, and the sleep switches are off.
