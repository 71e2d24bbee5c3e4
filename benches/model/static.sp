* model_static: whole channel awake on static levels, charges at one leakage
* =============================================================================
* static.sp  Transistor points for the model's records
* =============================================================================

* The code comes from the tuning run before this one. The deck runs the
* charges of the linearity record at 10 pA, then one 4 fC charge at each
* leakage of the leakage record, each run from its own operating point.
.include benches/fixtures.sp
.include cells/channel.sp

.param ileak=10p

Vdd      vdd 0 {vdd}
Xpixel   in 0 pixel ileak={ileak}
Xlevels  hold_i bias_en_i tune_i vdd 0 awake
Xcode    code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest    test 0 50
Cload    out 0 2p

* -----------------------------------------------------------------------------
* Charges
* -----------------------------------------------------------------------------

* 10 mV per fC on the stimulus node, each over 100 ns, 15 us apart: 4, 0.2,
* 2 and 8 fC in range and 12, 20, 30 and 50 fC past it. The leakage runs
* stop after the first.
Vcharge charge 0 pwl(
+   0       0
+   5u      0   5.01u   40m   5.1u    40m   5.11u   0
+   20u     0   20.01u  2m    20.1u   2m    20.11u  0
+   35u     0   35.01u  20m   35.1u   20m   35.11u  0
+   50u     0   50.01u  80m   50.1u   80m   50.11u  0
+   65u     0   65.01u  120m  65.1u   120m  65.11u  0
+   80u     0   80.01u  200m  80.1u   200m  80.11u  0
+   95u     0   95.01u  300m  95.1u   300m  95.11u  0
+   110u    0   110.01u 500m  110.1u  500m  110.11u 0 )
Gcharge in 0 charge 0 1u

.option klu

.control
save out charge
tran 10n 125u
wrdata static_sweep.txt v(out) v(charge)

foreach leak 10p 100p 500p 2n
  alterparam ileak=$leak
  reset
  tran 10n 17u
  wrdata static_$leak v(out) v(charge)
end
.endc

.end
