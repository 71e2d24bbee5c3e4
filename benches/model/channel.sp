* model_channel: whole channel woken by its sequencer, then 4 and 1.3 fC
* =============================================================================
* channel.sp  Transistor reference for the model at 4 and 1.3 fC
* =============================================================================

.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include cells/channel.sp

.param ileak=10p

* The clock stops 28 cycles after ready, as in the short wake run. The
* sequencer has gated it off by then, and without its edges the time step can
* grow to 10 ns over the charges.
Vdd        vdd 0 {vdd}
Xpixel     in 0 pixel ileak={ileak}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u cycles=490
Xsequencer clk rst_n en tuned hold_i bias_en_i tune_i code0_i code1_i code2_i ready vdd 0 sequencer
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Charge
* -----------------------------------------------------------------------------

* 4 fC at 50 us, after ready (46.25 us), then 1.3 fC at 65 us once the first
* pulse has decayed, each collected over 100 ns from the pixel's current
* source, so the charge delivered does not depend on the test capacitor.
Vcharge charge 0 pwl(0 0 50u 0 50.01u 40m 50.1u 40m 50.11u 0
+                    65u 0 65.01u 13m 65.1u 13m 65.11u 0)
Gcharge in 0 charge 0 1u

.option klu

.control
save out charge ready en hold_i code0_i code1_i code2_i
tran 10n 75u
wrdata channel.txt v(out) v(charge) v(ready) v(en) v(hold_i)

* code found by the wake's tuning
meas tran bit0 find v(code0_i) at=75u
meas tran bit1 find v(code1_i) at=75u
meas tran bit2 find v(code2_i) at=75u
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9)
echo "code = $&code"
.endc

.end
