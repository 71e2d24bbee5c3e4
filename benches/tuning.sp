* tuning: code found by the replica and the residual RC error
* =============================================================================
* tuning.sp  Time-constant code at one corner
* =============================================================================

.include benches/fixtures.sp
.include benches/cosim/sequencer.sp
.include benches/tuner.sp

Vdd        vdd 0 {vdd}
Xstimulus  clk rst_n en 0 wake_stimulus twake=1u
Xtuner     clk rst_n en code0 code1 code2 ready vdd 0 tuner

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save code0 code1 code2 xtuner.tune_i xtuner.xtuning.ramp xtuner.xtuning.thr xtuner.tuned
tran 5n 14u

* Replica crossing time at the typical corner, where code 3 puts R_nom in
* every tapped resistor
let crossing_nominal = 6.16u

* crossing time from the replica's release
meas tran released when v(xtuner.tune_i)=0.9 rise=1
let margin = v(xtuner.xtuning.ramp) - v(xtuner.xtuning.thr)
meas tran crossed  when margin=0 rise=1 td=$&released
* tuned pulses for some 20 ns as the comparator leaves its reset, far from
* the next clock edge, so the trip is sought after the crossing. A replica
* that has not crossed when hold ends never trips, so tripped starts at zero
* and keeps it when the measure fails.
let tripped = 0
meas tran tripped  when v(xtuner.tuned)=0.9 rise=1 td=$&crossed
meas tran decided  when v(xtuner.tune_i)=0.9 fall=1
meas tran bit0 find v(code0) at=14u
meas tran bit1 find v(code1) at=14u
meas tran bit2 find v(code2) at=14u

let code = (bit0 gt 0.9) + 2 * (bit1 gt 0.9) + 4 * (bit2 gt 0.9)
let crossing_us = (crossed - released) / 1u
let decision_us = (decided - released) / 1u
let factor = (crossed - released) / crossing_nominal
let residual_pct = 100 * abs(factor * (0.76 + 0.08 * code) - 1)
echo "code = $&code"
echo "crossing_us = $&crossing_us"
if tripped > 0
  let trip_us = (tripped - released) / 1u
  echo "trip_us = $&trip_us"
end
echo "decision_us = $&decision_us"
echo "residual_pct = $&residual_pct"
.endc

.end
