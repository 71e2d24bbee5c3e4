* logic_ready: synthesised sequencer as kit cells, through ready
* =============================================================================
* logic_ready.sp  Logic supply current before and after ready
* =============================================================================

* The sequencer wakes at 1 us and stays awake past ready (46.2 us), so the
* current with the clock running in settle compares with the current once
* the clock gate has stopped it. Each window holds whole clock cycles.
.include benches/fixtures.sp
.include build/seq/seq.sp

Vlogic     vdd_l 0 {vdd}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u cycles=500
Xsequencer clk rst_n en tuned hold bias_en tune code0 code1 code2 ready vdd_l 0 seq
Rtuned     tuned 0 1k
Xhold      hold    0 0 vdd_l vdd_l hold_n    sky130_fd_sc_hd__inv_1
Xbias_en   bias_en 0 0 vdd_l vdd_l bias_en_n sky130_fd_sc_hd__inv_1
Xtune      tune    0 0 vdd_l vdd_l tune_n    sky130_fd_sc_hd__inv_1
Xcode0     code0   0 0 vdd_l vdd_l code0_n   sky130_fd_sc_hd__inv_1
Xcode1     code1   0 0 vdd_l vdd_l code1_n   sky130_fd_sc_hd__inv_1
Xcode2     code2   0 0 vdd_l vdd_l code2_n   sky130_fd_sc_hd__inv_1
Cready     ready 0 5f

.option klu

.control
save vdd_l vlogic#branch hold ready
* The kit's flops lose their state between coarse time steps under the
* default truncation-error tolerance, so it is tightened to 1.
option trtol=1
tran 5n 49u

meas tran l_settle avg i(vlogic) from=43u to=46u
meas tran l_ready  avg i(vlogic) from=47u to=49u

* Each figure stands only if hold was released in settle and ready was high
* after it.
meas tran hold_settle avg v(hold)  from=43u to=46u
meas tran ready_after avg v(ready) from=47u to=49u
meas tran level       avg v(vdd_l) from=43u to=46u
let i_settle_logic_ua = -1e6 * l_settle
let i_ready_logic_ua  = -1e6 * l_ready
let high = 0.9 * level
let low  = 0.1 * level
if hold_settle < low
  echo "i_settle_logic_ua = $&i_settle_logic_ua"
end
if ready_after > high
  echo "i_ready_logic_ua = $&i_ready_logic_ua"
end
.endc

.end
