* core: charge amplifier, reset array and pole-zero stage
* =============================================================================
* core.sp  Drawn core: CSA, reset array, pole-zero integrator
* =============================================================================

.include csa.sp
.include reset.sp
.include pz.sp

.subckt core in test out2 vref vgf ib_csa ib_int hold hold_n bias_en bias_en_n
+ code0 code1 code2 code0_n code1_n code2_n vdd vss

Xcsa    in test out1 ib_csa hold hold_n bias_en bias_en_n vdd vss csa
Xreset  out1 in sum vgf vdd vss reset
Xpz     out1 sum out2 vref ib_int code0 code1 code2 code0_n code1_n code2_n
+       bias_en bias_en_n vdd vss pz

.ends core
