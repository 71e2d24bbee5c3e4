# MUDEX

MUDEX is a charge readout channel for CdTe pixel detectors, built as one
SKY130 hard macro on a single 1.8 V supply. A detector charge of up to 8 fC
(50,000 electrons) becomes a shaped pulse of 20 mV/fC at an output that drives
a 2 pF sampler. The charge amplifier is reset continuously by a subthreshold
PMOS that the detector leakage biases, and 20 matched copies of it across
20 times the feedback capacitor cancel the pole that it makes (a compensated
continuous reset). A small sequencer wakes the channel from sleep in a
defined order.

The channel's datasheet is doc/datasheet.rst.

## 1. Block diagram

The signal runs through four analog blocks, with the bias block, the
time-constant tuning and the sequencer beside them. The core (charge
amplifier, reset array and pole-zero stage) is drawn, and the rest stays
schematic.

```
            +------------------------- core (drawn) ---------------------------+
 test o-Ct--+                                                                   |
  in  o-----+--+--[ CSA ]--+-- out1 --+--[ 20 x Cf ]--+                         |
               |           |          +--[ 20 x Mf ]--+-- sum --[ INT ]--+      |
               +----Cf-----+                          | Ci || Ri(code)   |      |
               +----Mf-----+           vref -> INT +input                 |      |
               +---hold----+--- sleep clamp on out1                       |      |
            +------------------------------------------------------------|-----+
                                                                        out2
  out2 --[ Sallen-Key, K = 3.33, R(code) ]-- out3 --[ PMOS follower ]-- out (2 pF)

  bias:    beta multiplier with start-up and enable, filtered vref, vgf, five 5 uA references
  tuning:  RC replica of the Ri and Ci units, ratio threshold, comparator
  seq:     en, clk, rst_n, tuned -> clock gate, hold, bias_en, tune, code[2:0], ready
```

The blocks are described in the following table.

| Block | File | Function |
|---|---|---|
| csa | cells/csa.sp | Folded cascode, pfet_01v8 input of 1000/0.5 um at 450 uA, Cf and Ct of 300 fF, hold switch, sleep clamp |
| reset | cells/reset.sp | Mf and its 20 copies, pfet_01v8_lvt 6/20 um units in a well at out1, with dummies |
| pz | cells/pz.sp | 20 x Cf into a two-stage integrator, Ci of 900 fF, Ri of 1.15 MOhm in taps |
| core | cells/core.sp, layout/core.tcl | csa, reset and pz, drawn by a Magic script from the kit's device generators |
| shaper | cells/shaper.sp | Sallen-Key low-pass of gain 3.33 with tapped resistors and a reference buffer |
| buffer | cells/buffer.sp | pfet_01v8_lvt source follower in its own well, 60 uA |
| bias | cells/bias.sp | Beta multiplier, start-up, enable, filtered vref replica and vgf generator |
| tuning | cells/tuning.sp | RC replica, divider threshold and comparator that the sequencer times |
| channel | cells/channel.sp | The blocks wired together, with kit inverters on every control |
| seq | rtl/seq.sv | Wake, sleep and tuning sequencer, 10 MHz |
| rail | cells/rail.sp | Quiet rail for the core and the bias block: a filtered set point below vdd, a follower and shunt, a pass device with a cancelling copy. Built and judged on its own bench, not in the channel yet |

## 2. Ports

The macro has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.71 to 1.89 V. It feeds every block, the sequencer included |
| vss | ground | The channel's reference and the pixel's return: the pixel's capacitance and the sampler's load return here |
| in | analog input | Pixel electrode. Signal and leakage (10 pA to 2 nA) leave this node |
| test | analog input | Test charge through Ct = 300 fF. A fall of 13.33 mV draws 4 fC |
| out | analog output | Shaped pulse, falling from its baseline, into 2 pF |
| clk | digital input | 10 MHz, which may run while the channel sleeps |
| rst_n | digital input | Asynchronous reset, active low |
| en | digital input | High wakes the channel, low puts it to sleep at once |
| ready | digital output | Wake sequence complete |

## 3. Results

The core is drawn, and every channel row is judged with the core extracted
(capacitance only, fingers merged as in the schematic) and the other blocks
on their schematic. Each bench runs at the time-constant code that its own
tuning transient finds. The core's wiring comes from its extraction, and
the channel keeps its estimated loads only on the routes between blocks,
which no layout draws yet. A row that is not met stands in signoff/pending with
its reason, and so does every part not built yet.

Each figure below is the worst over the five corners (and over the mismatch
samples where a row has them), as the CI run of `signoff run
signoff/mudex.toml` at commit 44c7206 printed it. `signoff run
signoff/mudex.toml` ends SIGNOFF OPEN, with the two supply rows as its only
failures, both listed in signoff/pending. The model rows come from the
model, the rail rows from the rail's own bench, and every other row from the
extracted core with the other blocks on their schematic.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: whole channel woken by its sequencer, peak for 4 fC through Ct | 64 to 96 mV | 79.7 mV | tt | met |
| function: the same at every corner | 64 to 96 mV | 78.0 (78.0 to 80.0) mV | ss_hot | met |
| gain: best-fit slope from 0.2 to 8 fC | 16 to 24 mV/fC | 16.68 (16.68 to 21.85) mV/fC | ss_hot, 10 pA | met |
| peaking: 5% to peak, tuned | 1.5 to 2.5 us | 2.12 (1.98 to 2.12) us | ss_cold, 10 pA | met |
| inl: 0.2 to 8 fC | at most 1% | 0.09% | ff_hot, 10 pA | met (stretch 0.3% met) |
| enc: 5 pF, 10 pA, .noise estimate | at most 200 e | 149.3 (118.6 to 149.3) e | ss_hot | met (stretch 120 e missed) |
| leak_gain: 10 pA to 2 nA, 10 mismatch samples | at most 5% | 1.07% | ff_cold | met |
| leak_baseline: 10 pA to 2 nA | at most 200 mV | 168.1 mV | ff_cold | met |
| wake: enable to settled, 2 nA | at most 50 us | 45.3 us | every corner, set by ready | met |
| power: active | at most 1.7 mW | 1.30 mW | tt | met |
| sleep: supply current asleep at 70 C | at most 2 uA | 0.78 uA | ff_hot | met |
| stability_csa: 5 pF, hold open at 10 pA and 2 nA, hold closed | at least 60 deg | 114.2 deg | ss_hot | met |
| stability_integrator | at least 60 deg | 105.5 deg | ss_hot | met |
| stability_shaper | at least 60 deg | 80.7 deg | ss_cold | met |
| startup: enable, 1 us and 100 us supply ramps, to 1% of final | at most 10 us | 1.69 us | ss_hot | met |
| model: model against transistors, peak at 4 fC from the pixel source | at most 3% | 0.96% | ss_hot | met (model) |
| logic_bench: failed checks of the sequencer's bench around the model | 0 | 0 | tt | met |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | tt | met |
| setup_slack: stock OpenROAD flow, slow and fast, 5% derate | at least 0 ns | 6.04 ns | flow | met |
| hold_slack: the same | at least 0 ns | 0.163 ns | flow | met |
| route_violations: routing and antenna | 0 | 0 | flow | met |

The project adds rows of its own. All but the two supply rows are met in
the same run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| supply_rejection: output per mV of ripple on a supply pin, input-referred, 1 kHz to 10 MHz, 10 pA and 2 nA | at most 50 e/mV | 50,416 e/mV | ss_hot | missed, pending |
| supply_dip: 10 mV dip on a supply pin, 100 ns edges, 2 us at the bottom, 2 nA | at most 500 e | 213,476 e | ff_cold | missed, pending |
| stability_reference: shaper reference buffer | at least 60 deg | 69.4 deg | ff_hot | met |
| stability_vgf: bias vgf buffer | at least 60 deg | 91.7 deg | ss_hot | met |
| leak_settled: share of 2 nA that Mf carries when the charge arrives | at least 99% | 99.20% | ss_hot | met |
| leak_baseline_mismatch: 10 samples at every corner | at most 200 mV | 177.8 mV | ff_cold | met |
| wake_drift_baseline: after ready, against the static reference, 5 samples at every corner | at most 10 mV | 4.1 mV | tt | met |
| wake_drift_gain: the same | at most 2% | 1.90% | ss_cold | met |
| wake_ready: ready before the channel has settled | at most 0 us | 0 us | every corner | met |
| tuning_residual: replica RC at the tuned code, 5 samples at every corner | at most 5% | 3.33% | ss_hot | met |
| model_gain: the model's own gain at tt, for the planted model fault | 16 to 24 mV/fC | 19.01 mV/fC | tt | met |
| model_peak_time: model against transistors, peak instant after 4 fC | at most 0.05 us | 0.014 us | ss_hot | met |
| model_tail: model against transistors, 1, 3 and 6 us after the peak | at most 1% of the peak | 0.64% | ss_cold | met |
| model_sleep: model against transistors, output asleep | at most 10 mV | 0.012 mV | ff_cold | met |
| model_hold: model against transistors, output while hold is closed | at most 10 mV | 0.000 mV | every corner | met |
| stability_rail_shunt, _mirror, _servo: the quiet rail's loops, its own bench | at least 60 deg | 90.5, 66.6, 67.9 deg | ff_hot, ss_cold, ss_cold | met |
| startup_rail: enable, 1 us and 100 us supply ramps, its own bench | at most 10 us | 7.98 us | ss_cold | met |
| rail_control: the rail's own current beyond its load, its own bench | at most 120 uA | 117.3 uA | ff_hot | met |

The model takes its level during hold from the same whole-channel run that
model_hold compares it with, because no block run gives that level
(doc/model.rst, section 7), so that row checks only where the model enters
and leaves it. The same run compares the model with the channel at a second
charge of 1.3 fC as a record: its tail differs by at most 0.96 points of the
peak (ss_hot, where the recovery fit sits at its bound of 1000 us).

signoff/pending lists what is open. The supply reaches the input as charge:
the loop holds the input device's Vsg, so in follows vdd, and the pixel's
capacitance, which returns to vss, turns each move into charge. The quiet
rail that is to feed the core, the bias block and the hold drivers is built
and judged as a block on its own bench (cells/rail.sp), but it is not in the
channel yet, so both supply rows miss by about a thousand times. A
candidate with the rail in the channel, run through the whole of CI at
commit 1d7c8af on a branch of its own, met both supply rows at every corner
(at most 23.3 e/mV and 263 e) and ENC (197.7 e at ss_hot), but failed the
wake at ss_cold (55.0 us), because the core's levels fall 0.1 V with the
rail (doc/failures.rst, section 11.3, and doc/design_review.rst, sections 9
and 10). The stretch row enc_stretch is missed at four of five corners (149.3 e
at ss_hot against 120 e) and gates nothing. At the crossing of slow
transistors, 1.71 V, -20 C and fast passives the tuning residual is 6.5%
against the project's own 5%, with the peaking time inside its window, and
three code grids show that a 3-bit code cannot cover that range within 5%
without costing the baseline its 10% margin (doc/tuning.rst, section 5). The
power-up from a switched supply and the blocks drawn beside the core are not
built yet. Antenna rules and the MIM over-count of the extraction are
checked by the project's own `make antenna` and `make mim`, under rows whose
reasons start with 'tool:', because signoff cannot check or change either.

The wake bench takes its final baseline and gain from the channel at rest at
its code, with the same mismatch draws, and stops two charges after ready.
Against that reference the channel at ss_cold settled only at 45.0 us, so
ready now rises 330 cycles after hold instead of 280, at 45.25 us
(doc/failures.rst, section 11.1). `make wake-record` runs the whole 126 us
wake beside it at every corner (doc/wake_record.txt): its last two charges
lie 0.95 to 2.1 mV and 0.50 to 1.16% from the reference, because out1 and the
bias filters settle over milliseconds.

The drawn core passes its own configuration in the same CI run: `signoff run
signoff/core.toml` ends SIGNOFF PASS, with zero DRC errors in the kit's
KLayout deck and Magic's full rules, an LVS match, and a phase margin of the
charge amplifier on the extracted core alone with 5 pF at its input of
114.3 deg (ss_hot) against at least 60 deg. The core's netlist did not
change, so it still measures 596 by 244 um, and its extraction holds 5.51 pF
of wiring capacitance. In the same run `make antenna` finds no antenna
violation in the core's GDS, and `make mim` reads 13.63 fF beside the kit's
lone MIM cell. Every drawn MIM so reads 4.5% high, the extracted gain about
4.3% low, and the function bench, which prints the charge through the
capacitance between test and in, gives 4.19 fC for its 4 fC step at tt.

The four planted faults of the configurations are caught in that run: the
tuning comparator on the wrong divider tap fails tuning_residual (42.96%),
the Sallen-Key divider's bottom leg at two thirds raises the model's gain to
32.62 mV/fC (model_gain), ready one cycle early fails 190 checks of the logic
bench, and a pole-zero copy's drain on the charge input fails the core's LVS.
A unit test drops the antenna diode of the integrator's sleep switch on a
copy of the layout script and sees `make antenna` fail on that gate.

The whole of CI (`bash .ci/run` on a clean clone with 8 cores, CI=true and an
empty HOME) took 15.8 minutes of wall time and 72.6 minutes of user CPU time
at commit 44c7206. Back to back on one machine of 8 cores, commit cdc8b11
took 16.4 and 74.3 minutes and commit 050f520 20.2 and 93.1 minutes, so CI
now costs 80% of that commit's CPU time with the supply-rejection and rail
benches in. Most of the saving is the wake bench: its 30 runs (`signoff sim
signoff/mudex.toml wake -j 8`) took 33.0 minutes of user CPU time at commit
050f520 and 14.7 at commit a75863e, back to back on the same machine. One
function run at tt (`signoff sim signoff/mudex.toml function --corner tt
-j 1`) took 0.70 minutes of user CPU time on the same machine, so CI costs
about 104 function runs. The crossings of the ranges, outside CI, are in
doc/crossings.rst.

## 4. Use

Two commands set up a fresh machine and run the work. The first runs the main
job, the whole channel woken by its sequencer with one 4 fC test charge at the
typical corner, and prints its figures. The second builds everything and
passes the tests, which end with `signoff run` on each configuration in
signoff/ (the channel, signoff/mudex.toml, and the drawn core,
signoff/core.toml).

```
make setup function
make setup test
```

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog, Yosys, Magic and the SKY130 PDK under
$PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints first.

Other targets are the following.

| Target | What it does |
|---|---|
| `make layout` | Draws the core with Magic into build/layout/core.gds |
| `make extract` | Extracts the core and merges its fingers into the schematic's devices (build/extracted/core_merged.spice), which the channel simulates |
| `make antenna` | Runs Magic's antenna check on every drawn GDS (build/layout/core.gds) and fails on any violation or unreadable report, as `make test` does in CI |
| `make mim` | Extracts the kit's 12.1 by 12.1 um MIM cell alone with Magic and fails when the capacitance it counts beside the device moves more than 10% from the pending row core_mim_extraction, as `make test` does in CI |
| `make picture` | Writes doc/core_layout.png from the layout (needs the KLayout module of $PYTHON_EXE) |
| `make crossings` | Runs the shortest benches at the crossings of the ranges (doc/crossings.rst), outside CI |
| `make model-records` | Sweeps the real-number model over charge, leakage and wake with transistor points (doc/model_records_tt.txt), outside CI |
| `make wake-record` | Runs the whole 126 us wake and the short wake of CI at every corner against the static reference, and records them in doc/wake_record.txt, outside CI |
| `make model-corners` | Runs the model bench at all five corners and records its fit and its figures against the transistors (doc/model_corners.txt), outside CI |
| `make op` | Operating point of every block at every corner, recorded in doc/op_points.txt |
| `make flow` | Runs the sequencer through the kit's stock OpenROAD flow (doc/flow.rst), as the bench flow of signoff/mudex.toml does in CI |
| `make gating` | Runs the kit-cell sequencer through its whole wake to measure its current once ready has stopped its clock (records/records.toml), outside CI |
| `make plots RUN="..."` | Draws the datasheet's plots (doc/*.png) from the last run of signoff/mudex.toml and the model's records (needs matplotlib) |
| `make unit` | The tests of the project's scripts alone |

## 5. Documents

The following documents describe the design.

| Document | Contents |
|---|---|
| doc/datasheet.rst | The datasheet: description, pins, conditions, characteristics over the corners, wake-up and sleep, tuning, noise, layout, model and logic |
| doc/logic.rst | The sequencer: sequence, timing and its self-checking bench |
| doc/tuning.rst | Time-constant tuning: replica, comparator, count and code |
| doc/flow.rst | The sequencer through the stock OpenROAD flow: corners, derate, floorplan, figures |
| doc/noise.rst | Noise paths and the share of each source |
| doc/crossings.rst | Figures at the crossings of the ranges |
| doc/wake_record.txt | The whole wake against its static reference at every corner (generated by `make wake-record`) |
| doc/model.rst | Real-number model: stages and their equations, the block run behind each figure, agreement |
| doc/design_review.rst | Cases from the reviews, with their fixes and runs |
| doc/failures.rst | Design failures met, each with its cause and fix |
| doc/operating_points.rst | Operating points of every block |
| doc/core_layout.png | The drawn core (generated by scripts/layout_png.py) |
