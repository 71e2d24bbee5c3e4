* hit: pixel charges from 0.2 to 8 fC at one leakage
* =============================================================================
* hit.sp  Gain, peaking time and INL from the pixel model
* =============================================================================

.include benches/fixtures.sp
.include cells/channel.sp

.param ileak=10p

Vdd      vdd 0 {vdd}
Xpixel   in 0 pixel ileak={ileak}
Xlevels  hold_i bias_en_i code0_i code1_i code2_i vdd 0 awake
Xchannel in test out hold_i bias_en_i code0_i code1_i code2_i vdd 0 channel
Rtest    test 0 50
Cload    out 0 2p

* -----------------------------------------------------------------------------
* Charges
* -----------------------------------------------------------------------------

* Each charge is collected over 100 ns, 15 us apart. The stimulus node carries
* 10 mV per fC, and 1 uS turns it into the current that leaves the input.
Vcharge charge 0 pwl(
+   0       0
+   10u     0   10.01u  2m    10.1u   2m    10.11u  0
+   25u     0   25.01u  5m    25.1u   5m    25.11u  0
+   40u     0   40.01u  10m   40.1u   10m   40.11u  0
+   55u     0   55.01u  20m   55.1u   20m   55.11u  0
+   70u     0   70.01u  40m   70.1u   40m   70.11u  0
+   85u     0   85.01u  60m   85.1u   60m   85.11u  0
+   100u    0   100.01u 80m   100.1u  80m   100.11u 0 )
Gcharge in 0 charge 0 1u

.control
op
let out1_in_mv = 1000 * (v(xchannel.xopen.xcore.out1) - v(in))
echo "out1_in_mv = $&out1_in_mv"
save out charge
tran 5n 115u
wrdata wave.txt v(out) v(charge)
.endc

.end
