* hit: pixel charges from 0.2 to 8 fC at one leakage
* =============================================================================
* hit.sp  Gain, peaking time and INL from the pixel model
* =============================================================================

.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include benches/tuner.sp
.include cells/channel.sp

.param ileak=10p

* The tuner has its own supply and finds the code within 13 us. Its clock
* then stops, and the channel settles at that code before the first charge.
Vdd        vdd   0 {vdd}
Vtuner     vdd_t 0 {vdd}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u cycles=140
Xtuner     clk rst_n en code0_i code1_i code2_i ready vdd_t 0 tuner
Xpixel     in 0 pixel ileak={ileak}
Xlevels    hold_i bias_en_i tune_i vdd 0 awake
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Charges
* -----------------------------------------------------------------------------

* Each charge is collected over 100 ns, 15 us apart. The stimulus node carries
* 10 mV per fC, and 1 uS turns it into the current that leaves the input.
Vcharge charge 0 pwl(
+   0       0
+   25u     0   25.01u  2m    25.1u   2m    25.11u  0
+   40u     0   40.01u  5m    40.1u   5m    40.11u  0
+   55u     0   55.01u  10m   55.1u   10m   55.11u  0
+   70u     0   70.01u  20m   70.1u   20m   70.11u  0
+   85u     0   85.01u  40m   85.1u   40m   85.11u  0
+   100u    0   100.01u 60m   100.1u  60m   100.11u 0
+   115u    0   115.01u 80m   115.1u  80m   115.11u 0 )
Gcharge in 0 charge 0 1u

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save out charge code0_i code1_i code2_i in xchannel.xopen.xcore.out1

* The co-simulation sets no tolerance of its own on the analog nodes.
set xtrtol=7
tran 5n 130u
wrdata wave.txt v(out) v(charge)

* code and reset device drop at the first charge
meas tran bit0 find v(code0_i) at=25u
meas tran bit1 find v(code1_i) at=25u
meas tran bit2 find v(code2_i) at=25u
meas tran out1_in find v(xchannel.xopen.xcore.out1) at=25u
meas tran in_level find v(in) at=25u
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9)
let out1_in_mv = 1000 * (out1_in - in_level)
echo "code = $&code"
echo "out1_in_mv = $&out1_in_mv"
.endc

.end
