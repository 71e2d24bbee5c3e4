* leak: 4 fC at 10 pA, then at 2 nA, in one run
* =============================================================================
* leak.sp  Gain change and baseline shift with leakage
* =============================================================================

.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include benches/tuner.sp
.include cells/channel.sp

* The tuner has its own supply and finds the code within 13 us. Its clock
* then stops, and the channel settles at that code before the first charge.
Vdd        vdd   0 {vdd}
Vtuner     vdd_t 0 {vdd}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u cycles=140
Xtuner     clk rst_n en code0_i code1_i code2_i ready vdd_t 0 tuner
Xpixel     in 0 pixel ileak=10p
Xlevels    hold_i bias_en_i tune_i vdd 0 awake
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Leakage step and charges
* -----------------------------------------------------------------------------

* The pixel's 10 pA rises by 1.99 nA at 30 us over 1 us. The second charge
* waits until 110 us, once out1 has climbed and the reset device carries the
* new leakage, which the reported reset share confirms.
Ileak  in 0 pwl(0 0 30u 0 31u 1.99n)
Vcharge charge 0 pwl(
+   0       0
+   25u     0   25.01u  40m   25.1u   40m   25.11u  0
+   110u    0   110.01u 40m   110.1u  40m   110.11u 0 )
Gcharge in 0 charge 0 1u

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save out charge in xchannel.xopen.xcore.out1 code0_i code1_i code2_i

* The co-simulation sets no tolerance of its own on the analog nodes.
set xtrtol=7
tran 5n 120u
let feedback = v(xchannel.xopen.xcore.out1) - v(in)
wrdata wave.txt v(out) v(charge) feedback

* code at the first charge
meas tran bit0 find v(code0_i) at=25u
meas tran bit1 find v(code1_i) at=25u
meas tran bit2 find v(code2_i) at=25u
let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9)
echo "code = $&code"
.endc

.end
