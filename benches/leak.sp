* leak: 4 fC at 10 pA, then at 2 nA, in one run
* =============================================================================
* leak.sp  Gain change and baseline shift with leakage
* =============================================================================

.include benches/fixtures.sp
.include cells/channel.sp

Vdd      vdd 0 {vdd}
Xpixel   in 0 pixel ileak=10p
Xlevels  hold_i bias_en_i code0_i code1_i code2_i vdd 0 awake
Xchannel in test out hold_i bias_en_i code0_i code1_i code2_i vdd 0 channel
Rtest    test 0 50
Cload    out 0 2p

* -----------------------------------------------------------------------------
* Leakage step and charges
* -----------------------------------------------------------------------------

* The pixel's 10 pA rises by 1.99 nA at 20 us over 1 us. The second charge
* waits until 100 us, once out1 has climbed and the reset device carries the
* new leakage, which the reported reset share confirms.
Ileak  in 0 pwl(0 0 20u 0 21u 1.99n)
Vcharge charge 0 pwl(
+   0       0
+   10u     0   10.01u  40m   10.1u   40m   10.11u  0
+   100u    0   100.01u 40m   100.1u  40m   100.11u 0 )
Gcharge in 0 charge 0 1u

.control
save out charge in xchannel.xopen.xcore.out1
tran 5n 110u
let feedback = v(xchannel.xopen.xcore.out1) - v(in)
wrdata wave.txt v(out) v(charge) feedback
.endc

.end
