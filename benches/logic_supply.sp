* logic_supply: synthesised sequencer as kit cells, awake and then asleep
* =============================================================================
* logic_supply.sp  Logic supply current with the clock running
* =============================================================================

* The sequencer wakes at 1 us and counts through hold, which toggles more
* flops than any later state, and sleeps from 3 us with the clock still
* running. Each window holds whole clock cycles. Each output drives a kit
* inverter as in the channel.
.include benches/fixtures.sp
.include build/seq/seq.sp

Vlogic     vdd_l 0 {vdd}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u tsleep=3u cycles=55
Xsequencer clk rst_n en tuned hold bias_en tune code0 code1 code2 ready vdd_l 0 seq
Rtuned     tuned 0 1k
Xhold      hold    0 0 vdd_l vdd_l hold_n    sky130_fd_sc_hd__inv_1
Xbias_en   bias_en 0 0 vdd_l vdd_l bias_en_n sky130_fd_sc_hd__inv_1
Xtune      tune    0 0 vdd_l vdd_l tune_n    sky130_fd_sc_hd__inv_1
Xcode0     code0   0 0 vdd_l vdd_l code0_n   sky130_fd_sc_hd__inv_1
Xcode1     code1   0 0 vdd_l vdd_l code1_n   sky130_fd_sc_hd__inv_1
Xcode2     code2   0 0 vdd_l vdd_l code2_n   sky130_fd_sc_hd__inv_1
Cready     ready 0 5f

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save vdd_l vlogic#branch hold bias_en
* The kit's flops lose their state between coarse time steps under the
* default truncation-error tolerance (trtol of 7), so it is tightened to 1 as
* XSPICE benches get it.
option trtol=1
tran 5n 5.5u

meas tran l_active avg i(vlogic) from=2u to=3u
meas tran l_asleep avg i(vlogic) from=4u to=5.5u

* Each figure stands only if the sequencer was in hold while awake and
* asleep afterwards.
meas tran bias_awake avg v(bias_en) from=2u to=3u
meas tran hold_awake avg v(hold)    from=2u to=3u
meas tran bias_sleep avg v(bias_en) from=4u to=5.5u
meas tran hold_sleep avg v(hold)    from=4u to=5.5u
meas tran level      avg v(vdd_l)   from=2u to=3u
let i_active_logic_ua = -1e6 * l_active
let i_sleep_logic_ua  = -1e6 * l_asleep
let high = 0.9 * level
let low  = 0.1 * level
if bias_awake > high
  if hold_awake > high
    echo "i_active_logic_ua = $&i_active_logic_ua"
  end
end
if bias_sleep < low
  if hold_sleep > high
    echo "i_sleep_logic_ua = $&i_sleep_logic_ua"
  end
end
.endc

.end
