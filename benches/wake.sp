* wake: wake from sleep at 2 nA with test charges through the wake
* =============================================================================
* wake.sp  Enable to a settled baseline and gain
* =============================================================================

.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include cells/channel.sp

* wake_stop, wake_step and wake_cycles come from benches/wake_run.py. The
* short run stops the clock some 28 cycles after ready rises, because the
* sequencer gates its own clock from then on and the bridges put no load on
* the channel, while the whole run keeps it running to the end.
Vdd        vdd 0 {vdd}
Xpixel     in 0 pixel ileak=2n
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u cycles={wake_cycles}
Xsequencer clk rst_n en tuned hold_i bias_en_i tune_i code0_i code1_i code2_i ready vdd 0 sequencer
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Test charges
* -----------------------------------------------------------------------------

* A falling staircase of 13.33 mV steps every 10 us from 6 us, each drawing
* 4 fC out of the input through Ct with a 5 ns edge behind 50 ohm. The run
* ends at wake_stop, and the steps after it are never reached.
Vtest test_source 0 pwl(0 0
+   6u    0       6.005u  -13.333m   16u  -13.333m  16.005u -26.667m
+   26u   -26.667m 26.005u -40m       36u  -40m      36.005u -53.333m
+   46u   -53.333m 46.005u -66.667m   56u  -66.667m  56.005u -80m
+   66u   -80m     66.005u -93.333m   76u  -93.333m  76.005u -106.667m
+   86u   -106.667m 86.005u -120m     96u  -120m     96.005u -133.333m
+   106u  -133.333m 106.005u -146.667m 116u -146.667m 116.005u -160m )
Rtest test_source test 50

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.csparam wake_stop={wake_stop}
.csparam wake_step={wake_step}

.control
save out test_source test ready en code0_i code1_i code2_i
tran 5n $&wake_stop 0 $&wake_step
let test_drop = v(test) - v(test_source)
wrdata wave.txt v(out) v(test_source) test_drop v(ready) v(en)

* code found by the wake's tuning, at the last time point
let last = length(time) - 1
let bit0 = v(code0_i)[last]
let bit1 = v(code1_i)[last]
let bit2 = v(code2_i)[last]
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9)
echo "code = $&code"
.endc

.end
