* dip: 10 mV supply dip on one pin while awake at 2 nA
* =============================================================================
* dip.sp  Output during the design supply dip
* =============================================================================

* The code comes from the tuning run before this one and is set on static
* levels, with the leakage (2 nA). Each supply pin has a drive parameter
* (drive_vdd), 1 on the pin under test and 0 on the others.
.include benches/fixtures.sp
.include cells/channel.sp

* Supply pins
* vss is the channel's reference and the pixel's return. It stays ideal as
* node 0 and is never driven.
* The ripple is the design dip of 10 mV, with 100 ns edges and 2 us at the
* bottom.
Vripple    ripple 0 pwl(0 0 3u 0 3.1u -10m 5.1u -10m 5.2u 0)
Xvdd       vdd 0 ripple supply_pin drive={drive_vdd}

Xpixel     in 0 pixel ileak={ileak}
Xlevels    hold_i bias_en_i tune_i vdd 0 awake
Xcode      code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

.option klu

* Five steps over each 100 ns edge. The output is back within 0.2 mV of its
* baseline when the run ends, 15 us after the dip.
.control
save out ripple
tran 10n 20u 0 20n
wrdata dip.txt v(out) v(ripple)
.endc

.end
