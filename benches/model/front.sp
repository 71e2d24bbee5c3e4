* model_front: bias and core at the tuned code, pixel charges at two leakages
* =============================================================================
* front.sp  Core response at out2 for the model fit
* =============================================================================

.include benches/fixtures.sp

* Static levels of an awake channel at the code that the tuning run found,
* each through the 1 kOhm output of a driving gate. The core takes both
* polarities, which the channel's kit inverters would make.
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}
.param ileak=10p

Vdd       vdd       0 {vdd}
Vhold     hold_l    0 0
Vhold_n   hold_n_l  0 {vdd}
Ven       en_l      0 {vdd}
Ven_n     en_n_l    0 0
Vcode0    code0_l   0 {vdd * bit0}
Vcode1    code1_l   0 {vdd * bit1}
Vcode2    code2_l   0 {vdd * bit2}
Vcode0_n  code0_n_l 0 {vdd * (1 - bit0)}
Vcode1_n  code1_n_l 0 {vdd * (1 - bit1)}
Vcode2_n  code2_n_l 0 {vdd * (1 - bit2)}
Rhold     hold      hold_l    1k
Rhold_n   hold_n    hold_n_l  1k
Ren       bias_en   en_l      1k
Ren_n     bias_en_n en_n_l    1k
Rcode0    code0     code0_l   1k
Rcode1    code1     code1_l   1k
Rcode2    code2     code2_l   1k
Rcode0_n  code0_n   code0_n_l 1k
Rcode1_n  code1_n   code1_n_l 1k
Rcode2_n  code2_n   code2_n_l 1k

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------

Xpixel  in 0 pixel ileak={ileak}
Xbias   bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd 0 bias
Xcore   in in test sum sum out2 vref vgf ib_csa ib_int hold hold_n
+       bias_en bias_en_n code0 code1 code2 code0_n code1_n code2_n vdd 0 core
Rtest   test 0 50

* The shaper, buffer and tuning mirrors, as diodes
XLs  ib_sk   ib_sk   0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb  ib_buf  ib_buf  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLt  ib_tune ib_tune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire loads of the channel on these nets
Cw_out2    out2    0 30f
Cw_vref    vref    0 40f
Cw_vgf     vgf     0 30f
Cw_ib_csa  ib_csa  0 20f
Cw_ib_int  ib_int  0 20f

* -----------------------------------------------------------------------------
* Charges
* -----------------------------------------------------------------------------

* Each charge is collected over 100 ns, 12 us apart, at 10 mV per fC on the
* stimulus node: 4, 0.2, 0.5, 1, 2, 6 and 8 fC. The run at 2 nA stops after
* the first.
Vcharge charge 0 pwl(
+   0       0
+   5u      0   5.01u   40m   5.1u    40m   5.11u   0
+   17u     0   17.01u  2m    17.1u   2m    17.11u  0
+   29u     0   29.01u  5m    29.1u   5m    29.11u  0
+   41u     0   41.01u  10m   41.1u   10m   41.11u  0
+   53u     0   53.01u  20m   53.1u   20m   53.11u  0
+   65u     0   65.01u  60m   65.1u   60m   65.11u  0
+   77u     0   77.01u  80m   77.1u   80m   77.11u  0 )
Gcharge in 0 charge 0 1u

.option klu

.control
save out2 charge in xcore.out1
tran 10n 89u
wrdata front_low.txt v(out2) v(charge)
meas tran out1_low find v(xcore.out1) at=5u
meas tran in_low find v(in) at=5u
let reset_low_mv = 1000 * (out1_low - in_low)
echo "reset_low_mv = $&reset_low_mv"

alterparam ileak=2n
reset
tran 10n 17u
wrdata front_high.txt v(out2) v(charge)
meas tran out1_high find v(xcore.out1) at=5u
meas tran in_high find v(in) at=5u
let reset_high_mv = 1000 * (out1_high - in_high)
echo "reset_high_mv = $&reset_high_mv"
.endc

.end
