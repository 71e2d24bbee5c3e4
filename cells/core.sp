* core: charge amplifier, reset array and pole-zero stage
* =============================================================================
* core.sp  Drawn core: CSA, reset array, pole-zero integrator
* =============================================================================

.include csa.sp
.include reset.sp
.include pz.sp

* in_amp and sum_amp are the amplifier gates behind in and sum, which the
* channel joins to them. They are apart only for the loop bench.
.subckt core in in_amp test sum sum_amp out2 vref vgf ib_csa ib_int hold hold_n
+ bias_en bias_en_n code0 code1 code2 code0_n code1_n code2_n vdd vss

Xcsa    in in_amp test out1 ib_csa hold hold_n bias_en bias_en_n vdd vss csa
Xreset  out1 in sum vgf vdd vss reset
Xpz     out1 sum sum_amp out2 vref ib_int code0 code1 code2 code0_n code1_n code2_n
+       bias_en bias_en_n vdd vss pz

.ends core
