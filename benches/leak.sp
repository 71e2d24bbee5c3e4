* leak: 4 fC at 10 pA, then at 2 nA, in one run at the tuned code
* =============================================================================
* leak.sp  Gain change and baseline shift with leakage
* =============================================================================

* The code comes as a parameter from the tuning run before this one and is
* set on static levels, so the run starts from the operating point at 10 pA.
.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include benches/tuner.sp
.include cells/channel.sp

* The tuner is parked unpowered and in reset ahead of the channel, because
* ngspice draws mismatch in instance order. Each sample then gives the tuner
* the draws of the tuning run and the channel those of the hit bench.
Vdd        vdd   0 {vdd}
Vtuner     vdd_t 0 0
Xtuner     0 0 0 parked0 parked1 parked2 parked_ready vdd_t 0 tuner
Xpixel     in 0 pixel ileak=10p
Xlevels    hold_i bias_en_i tune_i vdd 0 awake
Xcode      code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

* -----------------------------------------------------------------------------
* Leakage step and charges
* -----------------------------------------------------------------------------

* The first charge waits 10 us, until the start's own settling of some 10 uV
* at out has passed. The pixel's 10 pA rises by 1.99 nA at 15 us over 1 us.
* The second charge waits 80 us after the step, until out1 has climbed and
* the reset device carries the new leakage, which the reported reset share
* confirms. ss_hot needs all of it.
Ileak  in 0 pwl(0 0 15u 0 16u 1.99n)
Vcharge charge 0 pwl(
+   0       0
+   10u     0   10.01u  40m   10.1u   40m   10.11u  0
+   95u     0   95.01u  40m   95.1u   40m   95.11u  0 )
Gcharge in 0 charge 0 1u

* -----------------------------------------------------------------------------
* Time step
* -----------------------------------------------------------------------------

* Two idle sources set a breakpoint every 20 ns for 5 us from each charge, so
* that each pulse is computed at a fine step while the climb between them
* runs at up to 200 ns.
Vpace_low  pace_low  0 pulse(0 0 10u 0 0 20n 20n 250)
Vpace_high pace_high 0 pulse(0 0 95u 0 0 20n 20n 250)

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save out charge in xchannel.xopen.xcore.out1
tran 5n 101u 0 200n
let feedback = v(xchannel.xopen.xcore.out1) - v(in)
wrdata wave.txt v(out) v(charge) feedback
.endc

.end
