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
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u tsleep=40u
Xsequencer clk rst_n en hold_i bias_en_i code0_i code1_i code2_i ready vdd_l 0 seq
Xchannel   in test out hold_i bias_en_i code0_i code1_i code2_i vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p
Cready     ready 0 5f

.control
save vdd vdd#branch vlogic#branch ready
tran 5n 60u

* Awake from 35 us and asleep from 50 us, with the clock running throughout
meas tran supply   avg v(vdd)    from=35u to=40u
meas tran i_active avg i(vdd)    from=35u to=40u
meas tran l_active avg i(vlogic) from=35u to=40u
meas tran i_asleep avg i(vdd)    from=50u to=60u
meas tran l_asleep avg i(vlogic) from=50u to=60u

let p_active_mw       = -1e3 * supply * (i_active + l_active)
let i_sleep_ua        = -1e6 * (i_asleep + l_asleep)
let i_sleep_analog_ua = -1e6 * i_asleep
let i_sleep_logic_ua  = -1e6 * l_asleep
let i_active_logic_ua = -1e6 * l_active
echo "p_active_mw = $&p_active_mw"
echo "i_sleep_ua = $&i_sleep_ua"
echo "i_sleep_analog_ua = $&i_sleep_analog_ua"
echo "i_sleep_logic_ua = $&i_sleep_logic_ua"
echo "i_active_logic_ua = $&i_active_logic_ua"
.endc

.end
