# MUDEX

MUDEX is a charge readout channel for CdTe pixel detectors, built as one
SKY130 hard macro on a single 1.8 V supply. A detector charge of up to 8 fC
(50,000 electrons) becomes a shaped pulse of 20 mV/fC at an output that drives
a 2 pF sampler. The charge amplifier is reset continuously by a subthreshold
PMOS that the detector leakage biases, and 20 matched copies of it across
20 times the feedback capacitor cancel the pole that it makes (a compensated
continuous reset). A small sequencer wakes the channel from sleep in a
defined order.

## 1. Block diagram

The signal runs through four analog blocks, with a bias block and the
sequencer beside them.

```
            +------------------------------ core ------------------------------+
 test o-Ct--+                                                                   |
  in  o-----+--+--[ CSA ]--+-- out1 --+--[ 20 x Cf ]--+                         |
               |           |          +--[ 20 x Mf ]--+-- sum --[ INT ]--+      |
               +----Cf-----+                          | Ci || Ri(code)   |      |
               +----Mf-----+           vref -> INT +input                 |      |
               +---hold----+--- sleep clamp on out1                       |      |
            +------------------------------------------------------------|-----+
                                                                        out2
  out2 --[ Sallen-Key, K = 3.33, R(code) ]-- out3 --[ PMOS follower ]-- out (2 pF)

  bias:  beta multiplier with start-up and enable, vref, vgf, four 5 uA references
  seq:   en, clk, rst_n -> clock gate, hold, bias_en, code[2:0], ready
```

The blocks are described in the following table.

| Block | File | Function |
|---|---|---|
| csa | cells/csa.sp | Folded cascode, pfet_01v8 input of 1000/0.5 um at 450 uA, Cf and Ct of 300 fF, hold switch, sleep clamp |
| reset | cells/reset.sp | Mf and its 20 copies, pfet_01v8_lvt 2/20 um units in a well at out1, with dummies |
| pz | cells/pz.sp | 20 x Cf into a two-stage integrator, Ci of 900 fF, Ri of 1.15 MOhm in taps |
| core | cells/core.sp | csa, reset and pz |
| shaper | cells/shaper.sp | Sallen-Key low-pass of gain 3.33 with tapped resistors and a reference buffer |
| buffer | cells/buffer.sp | pfet_01v8_lvt source follower in its own well, 60 uA |
| bias | cells/bias.sp | Beta multiplier, start-up, enable, vref replica and vgf generator |
| channel | cells/channel.sp | The blocks wired together, with kit inverters on every control |
| seq | rtl/seq.sv | Wake and sleep sequencer, 10 MHz |

## 2. Ports

The macro has the following ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| in | analog input | Pixel electrode. Signal and leakage (10 pA to 2 nA) leave this node |
| test | analog input | Test charge through Ct = 300 fF. A fall of 13.33 mV draws 4 fC |
| out | analog output | Shaped pulse, falling from its baseline, into 2 pF |
| clk | digital input | 10 MHz, which may run while the channel sleeps |
| rst_n | digital input | Asynchronous reset, active low |
| en | digital input | High wakes the channel, low puts it to sleep at once |
| ready | digital output | Wake sequence complete |

## 3. Results

No block is drawn yet, so the rows are judged on the schematic at the five
corners of the specification. A row that is not met stands in signoff/pending
with its reason, and so does every part not built yet.

Each figure below is the worst over the five corners (and over the mismatch
samples where a row has them), as the CI run of `signoff run
signoff/mudex.toml` printed it. Every figure comes from the schematic.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt: whole channel woken by its sequencer, peak for 4 fC through Ct | 64 to 96 mV | 76.7 mV | tt | met |
| function: the same at every corner | 64 to 96 mV | 74.8 mV | ff_hot | met |
| gain: best-fit slope from 0.2 to 8 fC | 16 to 24 mV/fC | 17.0 (17.0 to 22.0) mV/fC | ss_hot, 10 pA | met |
| peaking: 5% to peak | 1.5 to 2.5 us | 2.53 (1.51 to 2.53) us | ss_hot, 2 nA | missed, code held at 3 until the tuning is built |
| inl: 0.2 to 8 fC | at most 1% | 0.26% | ff_hot, 10 pA | met (stretch 0.3% met) |
| enc: 5 pF, 10 pA, .noise estimate | at most 200 e | 185 e | ss_hot | met (stretch 120 e missed) |
| leak_gain: 10 pA to 2 nA, 10 mismatch samples | at most 5% | 3.6% | ff_hot | met |
| leak_baseline: 10 pA to 2 nA | at most 200 mV | 164 mV | ss_hot | met |
| wake: enable to settled, 2 nA | at most 50 us | 40.3 us | every corner, set by ready | met |
| power: active | at most 1.7 mW | 1.28 mW | tt | met |
| sleep: supply current asleep at 70 C | at most 2 uA | 0.71 uA | ff_hot | met |
| stability_csa: 5 pF, hold open at 10 pA and 2 nA, hold closed | at least 60 deg | 115 deg | ff_hot | met |
| stability_integrator | at least 60 deg | 103 deg | ss_hot | met |
| stability_shaper | at least 60 deg | 84.7 deg | ff_hot | met |
| startup: enable or supply ramp to 1% of final | at most 10 us | 9.06 us | ss_cold | met |
| model, logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | | | not built yet |

The project adds rows of its own, all met in the same run.

| Row | Limit | Worst | Where |
|---|---|---|---|
| stability_reference: shaper reference buffer | at least 60 deg | 69.0 deg | ff_hot |
| stability_vgf: bias vgf buffer | at least 60 deg | 89.1 deg | ss_hot |
| leak_settled: share of 2 nA that Mf carries when the charge arrives | at least 99% | 99.8% | ss_hot |
| leak_baseline_mismatch: 10 samples at every corner | at most 200 mV | 173 mV | ss_hot |
| wake_drift_baseline: after ready, 5 samples at every corner | at most 10 mV | 1.96 mV | ss_hot |
| wake_drift_gain: after ready, 5 samples at every corner | at most 2% | 1.09% | ss_hot |
| wake_ready: ready before the channel has settled | at most 0 us | 0 us | every corner |

## 4. Use

Two commands set up a fresh machine and run the work. The first runs the main
job, the whole channel woken by its sequencer with one 4 fC test charge at the
typical corner, and prints its figures. The second builds everything and
passes the tests, which end with `signoff run` on each configuration in
signoff/.

```
make setup function
make setup test
```

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice, Icarus Verilog, Yosys and the SKY130 PDK under
$PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which CI prints first.

Other targets are `make op` (the operating point of every block at every
corner, recorded in doc/op_points.txt) and `make unit` (the tests of the
measurement scripts alone).

## 5. Documents

The design review and the cases found in it are in doc/design_review.rst, and
the design failures met so far, each with its cause and fix, in
doc/failures.rst.
