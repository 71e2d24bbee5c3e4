* rejection: ripple on one supply pin to out, and 4 fC from the pixel
* =============================================================================
* rejection.sp  Supply rejection at the tuned code
* =============================================================================

* The code comes from the tuning run before this one and is set on static
* levels, with the leakage. Each supply pin has a drive parameter
* (drive_vdd), 1 on the pin under test and 0 on the others.
.include benches/fixtures.sp
.include cells/channel.sp

* Supply pins
* vss is the channel's reference and the pixel's return. It stays ideal as
* node 0 and is never driven.
Vripple    ripple 0 dc 0 ac 1
Xvdd       vdd 0 ripple supply_pin drive={drive_vdd}

Xpixel     in 0 pixel ileak={ileak}
Xlevels    hold_i bias_en_i tune_i vdd 0 awake
Xcode      code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

* 4 fC collected over 100 ns
Vcharge    charge 0 pwl(0 0 2u 0 2.01u 40m 2.1u 40m 2.11u 0)
Gcharge    in 0 charge 0 1u

.option klu

.control
op
ac dec 20 1k 10meg
wrdata ripple.txt v(out)

* 20 ns steps keep the peak within 0.01% of a 5 ns run
setplot new
save out charge
tran 10n 8u 0 20n
wrdata charge.txt v(out) v(charge)
.endc

.end
