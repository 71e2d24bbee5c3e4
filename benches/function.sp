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
Xsequencer clk rst_n en tuned hold_i bias_en_i tune_i code0_i code1_i code2_i ready vdd 0 sequencer
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Test charge
* -----------------------------------------------------------------------------

* A fall of 13.33 mV through 50 ohm into Ct draws 4 fC out of the input, as
* collected electrons do, at 50 us with a 5 ns edge, after ready.
Vtest test_source 0 pwl(0 0 50u 0 50.005u -13.333m)
Rtest test_source test 50

* The source also charges the rest of the test line's load, so measure.py
* takes the charge into the input from the capacitance between test and in.
* This copy of Ct gives the MIM's value at the corner. Its plates are both
* on ground to leave the run unchanged, because a copy driven through a
* resistor of its own moved peak_mv by 0.1 mV, and its integrated current
* read 1% low after the solver's first-order steps at the edges.
Xctcopy 0 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ Ct's size

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save out test_source test ready en code0_i code1_i code2_i
tran 5n 60u
let test_drop = v(test) - v(test_source)
wrdata wave.txt v(out) v(test_source) test_drop v(ready) v(en)

* the kit's MIM at Ct's size, as this corner evaluates it
let mim_ff = 1e15 * @c.xctcopy.c1[capacitance]
echo "mim_ff = $&mim_ff"

* code found by the wake's tuning
meas tran bit0 find v(code0_i) at=60u
meas tran bit1 find v(code1_i) at=60u
meas tran bit2 find v(code2_i) at=60u
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9)
echo "code = $&code"
.endc

.end
