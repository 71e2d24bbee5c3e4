* supply: channel woken by its sequencer, awake and then asleep
* =============================================================================
* supply.sp  Analog supply current, awake and asleep
* =============================================================================

* The RTL sequencer drives the channel here, and the kit-cell sequencer's own
* current comes from benches/logic_supply.sp, which supply_run.py adds.
.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include cells/channel.sp

Vdd        vdd 0 {vdd}
Xpixel     in 0 pixel ileak=10p
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u tsleep=18u
Xsequencer clk rst_n en tuned hold_i bias_en_i tune_i code0_i code1_i code2_i ready vdd 0 sequencer
Xchannel   in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd 0 channel
Rtest      test 0 50
Cload      out 0 2p

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save vdd vdd#branch hold_i bias_en_i
tran 5n 25u

* Awake from 15 us, after hold opens, and asleep from 21 us, with the clock
* running throughout
meas tran supply   avg v(vdd)    from=15u to=18u
meas tran i_active avg i(vdd)    from=15u to=18u
meas tran i_asleep avg i(vdd)    from=21u to=25u

* Each figure stands only if the sequencer held its state over its window:
* bias on and hold open while awake, bias off and hold closed asleep.
meas tran bias_awake avg v(bias_en_i) from=15u to=18u
meas tran hold_awake avg v(hold_i)    from=15u to=18u
meas tran bias_sleep avg v(bias_en_i) from=21u to=25u
meas tran hold_sleep avg v(hold_i)    from=21u to=25u
let i_active_analog_ua = -1e6 * i_active
let i_sleep_analog_ua  = -1e6 * i_asleep
let high = 0.9 * supply
let low  = 0.1 * supply
if bias_awake > high
  if hold_awake < low
    echo "supply_v = $&supply"
    echo "i_active_analog_ua = $&i_active_analog_ua"
  end
end
if bias_sleep < low
  if hold_sleep > high
    echo "i_sleep_analog_ua = $&i_sleep_analog_ua"
  end
end
.endc

.end
