* model_wake_point: wake from sleep with test charges at one leakage
* =============================================================================
* wake_point.sp  Transistor wake points for the model's records
* =============================================================================

* The wake bench's deck with charges from the pixel, at the leakage that the
* record passes as .param ileak, to check the model's wake-up time.
.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include cells/channel.sp


Vdd        vdd 0 {vdd}
Xpixel     in 0 pixel ileak={ileak}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u
Xsequencer clk rst_n en tuned hold_i bias_en_i tune_i code0_i code1_i code2_i ready vdd 0 sequencer
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Cload      out 0 2p

* 4 fC from the pixel's current source every 10 us from 6 us
Vcharge charge 0 pwl(0 0
+   6u   0 6.01u   40m 6.1u   40m 6.11u   0   16u  0 16.01u  40m 16.1u  40m 16.11u  0
+   26u  0 26.01u  40m 26.1u  40m 26.11u  0   36u  0 36.01u  40m 36.1u  40m 36.11u  0
+   46u  0 46.01u  40m 46.1u  40m 46.11u  0   56u  0 56.01u  40m 56.1u  40m 56.11u  0
+   66u  0 66.01u  40m 66.1u  40m 66.11u  0   76u  0 76.01u  40m 76.1u  40m 76.11u  0
+   86u  0 86.01u  40m 86.1u  40m 86.11u  0   96u  0 96.01u  40m 96.1u  40m 96.11u  0
+   106u 0 106.01u 40m 106.1u 40m 106.11u 0   116u 0 116.01u 40m 116.1u 40m 116.11u 0 )
Gcharge in 0 charge 0 1u
Rtest   test 0 50

.option klu

.control
save out charge ready en
tran 10n 126u
wrdata wake_point.txt v(out) v(charge) v(ready) v(en)
.endc

.end
