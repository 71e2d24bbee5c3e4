* noise: .noise at out, 5 pF and 10 pA at the input, and the gain per fC
* =============================================================================
* noise.sp  Equivalent noise charge through the shaper
* =============================================================================

* The code comes as a parameter from the tuning run before this one, and is
* set on static levels, because .noise solves its own operating point.
.include benches/fixtures.sp
.include cells/channel.sp

Vdd      vdd 0 {vdd}
Xpixel   in 0 pixel ileak=10p
Xlevels  hold_i bias_en_i tune_i vdd 0 awake
Xcode    code0_i code1_i code2_i vdd 0 code_levels code={code}
Xchannel in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest    test 0 50
Cload    out 0 2p

* Zero-valued input for .noise, and one 1 fC charge for the gain
Inoise  in 0 dc 0 ac 1
Vcharge charge 0 pwl(0 0 5u 0 5.01u 10m 5.1u 10m 5.11u 0)
Gcharge in 0 charge 0 1u

.control
op
let noise_supply_ua = -1e6 * i(vdd)
echo "noise_supply_ua = $&noise_supply_ua"
noise v(out) inoise dec 20 100 100meg 1
setplot noise2
print all
setplot new
save out charge
tran 5n 20u
wrdata wave.txt v(out) v(charge)
.endc

.end
