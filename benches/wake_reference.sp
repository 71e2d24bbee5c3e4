* wake_reference: channel settled at 2 nA at the wake's code, two test charges
* =============================================================================
* wake_reference.sp  Final baseline and gain of the wake, from rest
* =============================================================================

* The code comes as a parameter from the wake run before this one. The
* channel starts from its operating point at 2 nA, which is the state that
* the wake settles to. Its instances follow the wake deck's order, and the
* stimulus and sequencer that stand before the channel there hold no kit
* device, so each sample gives the channel the same mismatch draws as in the
* wake.
.include benches/fixtures.sp
.include cells/channel.sp

Vdd        vdd 0 {vdd}
Xpixel     in 0 pixel ileak=2n
Xlevels    hold_i bias_en_i tune_i vdd 0 awake
Xcode      code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Test charges
* -----------------------------------------------------------------------------

* Two 13.33 mV steps 10 us apart, each drawing 4 fC out of the input through
* Ct with a 5 ns edge behind 50 ohm, as in the wake
Vtest test_source 0 pwl(0 0
+   2u    0        2.005u  -13.333m  12u  -13.333m  12.005u -26.667m )
Rtest test_source test 50

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* An idle source sets a breakpoint every 20 ns from the first charge on, as
* the wake deck paces its charges.
Vpace pace 0 pulse(0 0 2u 0 0 20n 20n 900)

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save out test_source test
tran 5n 20u 0 200n
let test_drop = v(test) - v(test_source)
wrdata reference.txt v(out) v(test_source) test_drop
.endc

.end
