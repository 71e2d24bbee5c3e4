* model_levels: whole channel asleep, then awake with hold closed
* =============================================================================
* levels.sp  Sleep and hold levels of the output for the model fit
* =============================================================================

* The code comes from the tuning run before this one. Each state is a short
* transient from its own operating point, because a failed operating point
* would silently become a transient one.
.include benches/fixtures.sp
.include cells/channel.sp

.param awake=0

Vdd      vdd 0 {vdd}
Xpixel   in 0 pixel ileak=10p
Vhold    hold_level  0 {vdd}
Vbias    bias_level  0 {vdd * awake}
Rhold    hold_i      hold_level 1k
Rbias    bias_en_i   bias_level 1k
Rtune    tune_i      0          1k
Xcode    code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest    test 0 50
Cload    out 0 2p

.option klu

.control
save out
tran 10n 3u
meas tran sleep_v avg v(out) from=2u to=3u
echo "sleep_v = $&sleep_v"

alterparam awake=1
reset
tran 10n 3u
meas tran hold_v avg v(out) from=2u to=3u
echo "hold_v = $&hold_v"
.endc

.end
