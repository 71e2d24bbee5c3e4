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

The figures below come from `signoff run signoff/mudex.toml` on the schematic
(no block is drawn yet), at the five corners of the specification. A row that
is not met stands in signoff/pending with its reason.

RESULTS_TABLE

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
