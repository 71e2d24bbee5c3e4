* model_levels: whole channel asleep
* =============================================================================
* levels.sp  Sleep level of the output for the model fit
* =============================================================================

* Asleep the follower's source is off and the output rests where leakage
* leaves it. The level is read from a transient, because a failed operating
* point would silently become a transient one.
.include benches/fixtures.sp
.include cells/channel.sp

Vdd      vdd 0 {vdd}
Xpixel   in 0 pixel ileak=10p
Vhold    hold_level 0 {vdd}
Rhold    hold_i     hold_level 1k
Rbias    bias_en_i  0          1k
Rtune    tune_i     0          1k
Xcode    code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest    test 0 50
Cload    out 0 2p

.option klu

.control
save out
tran 10n 1u
meas tran sleep_v avg v(out) from=0.5u to=1u
echo "sleep_v = $&sleep_v"
.endc

.end
