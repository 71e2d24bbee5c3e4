* function: whole channel woken by its sequencer, then 4 fC through Ct
* =============================================================================
* function.sp  Wake from sleep and one test charge
* =============================================================================

.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include cells/channel.sp

Vdd        vdd 0 {vdd}
Xpixel     in 0 pixel ileak=10p
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u
Xsequencer clk rst_n en hold_i bias_en_i code0_i code1_i code2_i ready vdd 0 sequencer
Xchannel   in test out hold_i bias_en_i code0_i code1_i code2_i vdd 0 channel
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Test charge
* -----------------------------------------------------------------------------

* A fall of 13.33 mV through 50 ohm into Ct draws 4 fC out of the input, as
* collected electrons do, at 45 us with a 5 ns edge.
Vtest test_source 0 pwl(0 0 45u 0 45.005u -13.333m)
Rtest test_source test 50

.control
save out test_source test ready en
tran 5n 55u
let test_drop = v(test) - v(test_source)
wrdata wave.txt v(out) v(test_source) test_drop v(ready) v(en)
.endc

.end
