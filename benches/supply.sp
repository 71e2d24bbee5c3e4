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
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u tsleep=30u
Xsequencer clk rst_n en hold_i bias_en_i code0_i code1_i code2_i ready vdd_l 0 seq
Xchannel   in test out hold_i bias_en_i code0_i code1_i code2_i vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p
Cready     ready 0 5f

.control
save vdd vdd#branch vlogic#branch ready hold_i bias_en_i
tran 20n 40u

* Awake from 25 us and asleep from 35 us, with the clock running throughout
meas tran supply   avg v(vdd)    from=25u to=30u
meas tran i_active avg i(vdd)    from=25u to=30u
meas tran l_active avg i(vlogic) from=25u to=30u
meas tran i_asleep avg i(vdd)    from=35u to=40u
meas tran l_asleep avg i(vlogic) from=35u to=40u

let p_active_mw       = -1e3 * supply * (i_active + l_active)
let i_sleep_ua        = -1e6 * (i_asleep + l_asleep)
let i_sleep_analog_ua = -1e6 * i_asleep
let i_sleep_logic_ua  = -1e6 * l_asleep
let i_active_logic_ua = -1e6 * l_active

* Each figure stands only if the sequencer held its state over its window:
* bias on and hold open while awake, bias off and hold closed asleep.
meas tran bias_awake avg v(bias_en_i) from=25u to=30u
meas tran hold_awake avg v(hold_i)    from=25u to=30u
meas tran bias_sleep avg v(bias_en_i) from=35u to=40u
meas tran hold_sleep avg v(hold_i)    from=35u to=40u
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
