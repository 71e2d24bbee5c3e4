* supply: channel and synthesised sequencer, awake and then asleep
* =============================================================================
* supply.sp  Active power and sleep current
* =============================================================================

.include benches/fixtures.sp
.include build/seq/seq.sp
.include cells/channel.sp

* The sequencer's kit cells have their own supply, so that logic and analog
* currents can be read apart.
Vdd        vdd   0 {vdd}
Vlogic     vdd_l 0 {vdd}
Xpixel     in 0 pixel ileak=10p
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u tsleep=18u
Xsequencer clk rst_n en tuned hold_i bias_en_i tune_i code0_i code1_i code2_i ready vdd_l 0 seq
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p
Cready     ready 0 5f

.control
save vdd vdd#branch vlogic#branch ready hold_i bias_en_i
* The kit's flops lose their state between coarse time steps under the
* default truncation-error tolerance (trtol of 7), so it is tightened to 1 as
* XSPICE benches get it.
option trtol=1
tran 5n 25u

* Awake from 15 us, after hold opens, and asleep from 21 us, with the clock
* running throughout
meas tran supply   avg v(vdd)    from=15u to=18u
meas tran i_active avg i(vdd)    from=15u to=18u
meas tran l_active avg i(vlogic) from=15u to=18u
meas tran i_asleep avg i(vdd)    from=21u to=25u
meas tran l_asleep avg i(vlogic) from=21u to=25u

let p_active_mw       = -1e3 * supply * (i_active + l_active)
let i_sleep_ua        = -1e6 * (i_asleep + l_asleep)
let i_sleep_analog_ua = -1e6 * i_asleep
let i_sleep_logic_ua  = -1e6 * l_asleep
let i_active_logic_ua = -1e6 * l_active

* Each figure stands only if the sequencer held its state over its window:
* bias on and hold open while awake, bias off and hold closed asleep.
meas tran bias_awake avg v(bias_en_i) from=15u to=18u
meas tran hold_awake avg v(hold_i)    from=15u to=18u
meas tran bias_sleep avg v(bias_en_i) from=21u to=25u
meas tran hold_sleep avg v(hold_i)    from=21u to=25u
let high = 0.9 * supply
let low  = 0.1 * supply
if bias_awake > high
  if hold_awake < low
    echo "p_active_mw = $&p_active_mw"
    echo "i_active_logic_ua = $&i_active_logic_ua"
  end
end
if bias_sleep < low
  if hold_sleep > high
    echo "i_sleep_ua = $&i_sleep_ua"
    echo "i_sleep_analog_ua = $&i_sleep_analog_ua"
    echo "i_sleep_logic_ua = $&i_sleep_logic_ua"
  end
end
.endc

.end
