==========================
MUDEX design failure notes
==========================

Each note gives a failure met while the first channel was designed, its cause
and its fix. The figures are from scratch runs of single blocks with ideal
neighbours, unless a note names a bench.

1. Charge amplifier
===================

1.1 Operating point lost at the slow corners
--------------------------------------------
The first vgf stand-in of the operating-point deck drove the gate through a
high-gain current-balance loop, which did not converge at ss_hot and ss_cold.
An open-loop replica (2 nA forced into its source, gate grounded) converges
at every corner.

1.2 NaN from a narrow long NMOS at ss_cold
------------------------------------------
nfet_01v8 at W = 0.42 um and L = 20 um returned NaN at ss and -20 C inside the
circuit, although the same device alone did not. The hold switch NMOS is now
0.5 um wide, and its comment says why.

1.3 Folded branch starved at ss_cold
------------------------------------
The first bias filters used lvt devices at zero gate-source voltage, which
reached about 1e13 ohm when cold, so the simulator's gmin current pulled the
load gate off and the branch fell to 4 uA. Replica-biased subthreshold filters
of 130 MOhm to 1.4 GOhm track the corners instead.

1.4 Reference noise through the 100:1 mirror
--------------------------------------------
Unfiltered, the sink and load mirrors multiply the reference diode's noise to
about 330 e at the input. The sink, load and cascode gates are filtered, and a
small switch bypasses each filter while hold is asserted, so that the wake is
not slowed.

1.5 Sink 1/f noise
------------------
The 500 uA sink at L = 4 um gave 71 e of 1/f noise. Doubling its length at the
reference's current density brought it to 36 e.

1.6 Folded branch at 40 uA instead of 50 uA
-------------------------------------------
The PMOS reference ran at 2.2 uA from a narrower mirror and at a larger
drain-source voltage than the load. A 5 uA reference of two fingers and a load
of 22 fingers restored 50 uA.

1.7 Phase margin with hold closed
---------------------------------
A single L = 20 um transmission gate (0.35 to 0.95 MOhm) left 64.8 degrees at
ff_cold with hold closed. Two gates in series (0.75 to 1.85 MOhm) move the zero
of the switch and Cf below the crossover.

1.8 out1 jump at the release of hold
------------------------------------
About 23 fC of channel charge from the hold NMOS lifted out1 by 50 to 93 mV at
every release, which Mf needs milliseconds to remove at 10 pA. A charge
cancelling dummy of 0.5/13 um on ``in``, driven by hold_n, leaves -17 to
+26 mV.

2. Reset array and vgf
======================

2.1 vgf below ground at ss_cold
-------------------------------
With the reset units' body at vdd, a unit with its source at 0.73 V needs a
source-gate voltage of about 0.72 V for 2 nA at ss_cold, so vgf had to be
about -40 mV and clipped at ground (dV of 200 mV instead of 140 mV). The array
now sits in a well of its own at out1, and the bias replicas' body sits at
their source, which removes the body effect.

3. Pole-zero stage and shaper
=============================

3.1 Sallen-Key gain too low
---------------------------
A five-transistor vref follower with about 26 kOhm of output resistance, in
series with a 100 kOhm Rg, set K to 2.82 and the gain to 14.7 mV/fC. A
two-stage follower restored K to 3.28.

3.2 Reference buffer margin of 56 degrees
-----------------------------------------
Its Miller capacitor had no zero resistor, and the right-half-plane zero took
the margin. A 20 kOhm resistor in series gives 67 to 77 degrees.

3.3 Noise added after the filter
--------------------------------
A low-impedance resistive divider and the vref follower put wideband noise on
out3 with gain K, outside the filtering, and the chain gave 221 e. A
capacitor-compensated divider, an RC after the amplifier, long low-gm loads and
a filtered buffer gate brought it to about 92 e.

3.4 Slow wake through the divider
---------------------------------
The first compensated divider had a time constant of 10.5 us, and out took
28.7 us after bias_en to settle within 10 mV. A time constant of 4.9 us settles
in 15.9 us at tt and 19.6 us at ss_hot.

3.5 MOS capacitor with no model
-------------------------------
A 36 x 36 um pfet capacitor stopped with "could not find a valid modelname",
because the pfet_01v8 bins end at L = 20 um. It is W = 60, L = 20 um, nf = 3.

3.6 Integrator offset from narrower loads
-----------------------------------------
Narrowing the integrator loads to 6/8 um pulled sum 4.5 mV below vref. They are
back at 12/8 um, with an offset near 2.3 mV.

3.7 Sallen-Key pair widened or shortened
----------------------------------------
To lower the shaper's noise the Sallen-Key input pair was tried at 80 um and
at L = 1 um. The extra bandwidth put the peaking time at ff_cold at 1.4945 and
1.4997 us, under the window, and a larger Miller capacitor could not restore
both ends of the spread. The pair is back at 40/2 um.

3.8 Sallen-Key loads at a quarter of their W/L
----------------------------------------------
Lower-gm mirror loads killed the amplifier's output at ff, 1.71 V, 70 C,
where the mirror node reached 1.21 V against a 1.23 V tail. At half the W/L,
or with a 30 uA tail, the gain at that crossing rose 8 to 15%, up to
24.5 mV/fC. The loads are unchanged.

4. Bias
=======

4.1 Start-up device left on
---------------------------
A single 0.42/20 um pull-up at full gate drive was stronger than its detector,
so the start-up device stayed on and took 0.6 uA from the loop. Two pull-ups in
series and a full copy of the core device as detector leave it at 1 pA.

4.2 Supply sensitivity of the reference
---------------------------------------
Near weak inversion nfet_01v8 shows gds/Id of about 0.15/V, and the reference
moved 1.4% per 100 mV of supply, so the supply ramp case took 9.4 us. NMOS
cascodes on both core branches cut it to 0.4% per 100 mV.

4.3 vref and offset sinks 9% high
---------------------------------
After the core was cascoded, the sinks of vref and of the offset replica sat
at 0.78 V against 0.2 V for the core device. They are cascoded from the same
gate.

4.4 vgf replica node settling from vdd
--------------------------------------
16 nA into the units' own gate capacitance slews for hundreds of microseconds.
The replica node starts low, the units are isolated asleep, and a 2.5 uA
follower drives vgf down from vdd.

4.5 vref filter timer held off by a supply ramp
-----------------------------------------------
The timer that bypasses the vref filter while the bias starts first had its
capacitor to vdd. A supply ramp coupled the timer node up with vdd, the
bypass never closed, and vref was still at 835 mV instead of 600 mV 79 us
into the start-up bench at ss_cold. The timer capacitor is a MIM to vss.

4.6 vref low by 7.5 mV
----------------------
The vref replica was first sized as if the filter's 250 nA trickle came out
of its sink current, but it adds to it, so the replica ran 10% too dense.
The copies then saw another drain voltage than Mf at 10 pA, and the INL at
ff_hot rose from 0.26 to 0.34%. XMvr is 11.65 um wide for the sum.

5. Benches
==========

5.1 Test charge of the wrong sign
---------------------------------
A rising step on the test input pushes charge into ``in``, the opposite of the
electrons collected, and the function bench saw a rising pulse. The test
benches step the source down, and the measurement counts only the charge
within 100 ns of a falling step of the source, because the input node settling
during a wake also moves charge through Ct.

5.2 Loop gain of the Sallen-Key loop
------------------------------------
Opened at the amplifier's inverting input, the Sallen-Key loop still holds the
filter's positive feedback, so its phase started near +80 degrees and its
margin read 436 degrees. The loop is opened at the amplifier's output, where
both feedback paths are seen together, and reads 85 degrees at tt.

5.3 Current term of the double injection
----------------------------------------
The first loop measurement took the current loop gain with the wrong sign. Its
test had an amplifier input that drew no current, so the error did not show.
The test circuit now loads the amplifier input, and the formula follows the
derivation in benches/measure.py.

5.4 Start-up figure from a coarse tolerance
-------------------------------------------
The start-up bench read false start times of 3 us and 10 us, because the
default tolerance let the mirror current step by 1.5% between samples. It runs
with reltol = 1e-4 and Gear integration.

5.5 Sequencer flops losing state in the supply bench
----------------------------------------------------
With the synthesised sequencer as kit-cell transistors, flops lost their state
at falling clock edges and the counter jumped, so hold opened after 2.4 us
instead of 12 us, at tt and at the slow corner alike. Gate-level simulation of
the same netlist was correct, and a run with 0.1 ns steps was correct too:
ngspice's default truncation-error tolerance (trtol of 7) let the latches'
nodes drift between coarse steps. The supply bench sets trtol to 1, as ngspice
does by itself for the XSPICE benches, and prints its currents only when the
sequencer holds the expected state over each window.

5.6 Co-simulation that cannot start twice
-----------------------------------------
A deck that ran the tuning transient with the RTL sequencer in d_cosim and then
an operating point or .noise at the tuned code lost its run: Icarus cannot
start the same simulation again, so d_cosim reported mismatched port counts at
the second analysis, and sign-off voids a run on such a message. hit and leak
now take the code and measure in one transient. noise runs the tuning deck and
the noise deck as two ngspice runs of one command bench (benches/tuned_run.py).

5.7 Tight truncation tolerance in every channel transient
---------------------------------------------------------
With any XSPICE device in a deck, ngspice lowers trtol to 1 for the whole run.
A hit transient with the tuner in the deck took twice as long as one without.
The decks whose logic is co-simulated set xtrtol to 7, which gives the
channel's analog nodes their usual tolerance. The kit-cell sequencer keeps
trtol at 1 (note 5.5).

5.8 Kit-cell sequencer beside the channel
-----------------------------------------
With the tuning logic the synthesised sequencer grew to 132 cells, and the
supply bench with those cells beside the channel did not finish within 30
minutes: each Newton iteration loaded about 1,500 kit transistors at trtol of 1.
The logic was cut to 110 cells by timing the replica with the hold counter
itself. The supply bench now takes the channel's currents from a run with the
RTL sequencer and the logic's from a short run of the kit-cell sequencer alone
(benches/supply_run.py).

5.9 Integrator loop taken for positive feedback
-----------------------------------------------
At four of the crossings the integrator's loop gain leads by 92 to 116
degrees at 10 Hz, because sum is fed back through N Cf to out1 and the
copies, and the loop measurement refused it as positive feedback. Where it
passed, the lead carried the phase a whole turn round, and the margin read
466 degrees. The loop sweeps start at 0.01 Hz, where every loop gain is
flat, and a whole turn of lead at the crossing is taken off.

6. Layout
=========

6.1 Top cell renamed by the save
--------------------------------
Saving the Magic cell under build/layout renamed the top cell, so sign-off
found no cell core in the GDS. The script writes GDS only.

6.2 One-piece resistors shorted by their riser
----------------------------------------------
Both ends of a one-piece resistor lie on one vertical line, so the riser from
the top end shorted ri1 to ri2 and comp to out2. The top end now leaves
sideways before it turns down.

6.3 Design-rule errors of the first cut
---------------------------------------
Via2 may not sit under the MIM layer, so the bottom plates are reached through
metal-3 tabs below each unit. Via2 needs more metal-2 enclosure, so its pads
are 0.28 by 0.37 um. On the 0.15 um gates the metal-1 and metal-2 spacing and
the metal-1 area failed, and the via pads now run along their strip. The MIM
layer must keep 1.34 um from unrelated metal 3, so the array's row pitch grew
by 1 um.

6.4 Wire capacitance across Cf
------------------------------
The first cut put 30 fF between in and out1, about 10% of Cf, because a
metal-5 lane over another unit's plate couples 6 to 8 fF per crossing. Cf and
Ct now leave on a metal-4 lane in the gap beside them, the units above Cf leave
upwards, and the input's tracks have vss and vdd on both sides. The
extraction gives 15.8 fF between in and out1, of which 1.9 fF is routing.
Magic adds 13.6 fF between the plates of every unit MIM (item 6.7), which
keeps the capacitor ratios.

6.5 Finger widths unlike the schematic
--------------------------------------
The first cut drew the sink in 8.08 um fingers and split the mirror references
into 0.5 um fingers. Narrow-width effects moved out1 - in at 10 pA from 2.65
to 3.82 mV and the INL from 0.15 to 0.40%. Every finger is now drawn at the
schematic's W/nf, and the sink is four stacked pieces.

6.6 Vias off the grid
---------------------
Resistor pieces with a half-length of 45.9125 um put via centres off the
5 nm grid. Magic clipped those vias and dropped their cuts, which opened ri2,
ri3 and out2. Every via centre is snapped to the grid.

6.7 Loop bench refusing the extracted core
------------------------------------------
With the extracted core the charge amplifier's loop at 2 nA reads -90.8
degrees at 100 Hz, which the loop measurement takes for positive feedback.
The loop sweeps then started at 10 Hz, and start at 0.01 Hz since note 5.9.

6.8 Extracted fingers as separate devices
-----------------------------------------
Magic extracts every finger as a device of its own, 452 transistors where the
schematic has 85, and a channel transient on that netlist took 2.7 times as
long as on the same netlist with the fingers merged, with the same figures to
four digits (hit at tt, 10 pA). The channel configurations simulate the
extraction with its fingers merged into the schematic's devices
(scripts/merge_fingers.py, make extract).

7. Margins at the crossings
===========================

7.1 Feedback capacitance of a reset device in deep triode
---------------------------------------------------------
The gain rose by 4.7% from 10 pA to 2 nA at ss, 1.71 V, 70 C with fast
passives, and by up to 6.8% with mismatch. At 10 pA the reset device had
3.5 mV across it, and its channel added about 26 fF between in and out1 that
the copies, a few millivolts further from triode, did not match. Doubling the
vgf offset to 24 segments keeps 70 to 80 mV across Mf at 10 pA, and the change
falls to 1.7% (design review, section 5).

7.2 Baseline spread of a single feedback unit
---------------------------------------------
With units of 2/20 um the baseline shift over 10 mismatch samples reached
184 mV at ff_cold, with a sigma of 6.7 mV from the ratio of Mf to its copies.
Units of 6/20 um bring the sigma to 4.0 mV and the worst sample to 177 mV.
Units of 4/20 um left 180 mV on the schematic, at the edge of a 10% margin.

7.3 Tuning grid against the baseline
------------------------------------
A code step of 0.0875 R_nom instead of 0.08 brings the replica back within 5%
at every corner and crossing, but it sets a longer Ri at the fast-passive
crossings, and the baseline shift with mismatch then reaches 180.7 mV at ff,
1.71 V, 70 C with fast passives. The step stays at 0.08 R_nom
(doc/tuning.rst, section 5).

8. Logic
========

8.1 False unknowns from a concatenation
---------------------------------------
Icarus Verilog 13 returned 1 from ``$isunknown`` of a concatenation whose
bits were all known, which gave 285 false failures in the sequencer's bench.
The bench compares the reduction XOR of the outputs with ``'x`` instead.

8.2 Reset missed at time zero
-----------------------------
A bench that drove en low from time zero never raised awake_n, so the
asynchronous reset saw no edge, the flops stayed unknown, and the state fell
into the default branch with ready high. Real flops reset on the level, so
this is a race of the simulation alone. Both logic benches start their
inputs unknown.

9. Model
========

9.1 Baseline that followed each charge
--------------------------------------
The model's gain change from 10 pA to 2 nA read 2.4% against about 0.4% on the
transistors, because its baseline correction followed the reset device's
current, which jumps with every charge. It now follows the input current
through two poles of 30 us.

9.2 Code one step off at a boundary
-----------------------------------
The model picked code 7 at ff_hot where the channel picks 6. The comparator
adds 73 to 100 ns after the replica's crossing, and ff_hot sits on a code
boundary. The model's RC factor is now taken from the time tuned rises.

9.3 Trip time read from the comparator's release
------------------------------------------------
The tuning deck's trip time first read about 1 ns, because tuned pulses high
for about 18 ns as the comparator leaves its held state. The trip is sought
after the replica's crossing, and the tuning bench lets that measure fail
where the replica never trips, which gives code 0 by design.

9.4 Record points lost by the pulse detector
--------------------------------------------
The 0.2 fC point of the linearity record was lost and the 2 fC point
clipped, because pulse detection starts at 2% of the largest charge (50 fC).
The records use the stimulus's own charges.

9.5 File names read as variables
--------------------------------
The records deck failed in ngspice, which reads ``$leak.txt`` as a variable
named ``leak.txt``. The data files have no extension.

10. Review of the signed-off channel
====================================

10.1 Antenna violations on the core's control tracks
----------------------------------------------------
Magic's antenna check on the core found 11 violations, up to a ratio of
11,955 against 400 (the integrator's sleep switch XMs2 on metal 3). The
hold, bias_en, bias_en_n and code*_n lines reach small gates over metal-3
tracks up to about 490 um long and over metal-4 spines, with nothing to
discharge them, and signoff checks no antenna rules on a drawn analog block.
A jump to metal 4 would have left the metal-4 spines at 678 to 744. Each of
the seven tracks now has a kit diode (diode_pw2nd_05v5) beside its gate,
sized for the kit's rule with a diode (2600 + 400 A) at 1.25 times the
track's ratio, because Magic passes any diode however small. The sizes were
taken from a run with the diodes drawn but unconnected, since placing them
moved later gates and raised their ratios by up to 6%. ``make antenna`` now
finds no violation, the core keeps its 596 by 244 um, and the function
bench at tt reads 79.47 mV against 79.55 mV before.

10.2 Hold level that no block run gives
---------------------------------------
The stage model first took its level during hold from a short wake of the
channel with static controls, which read 1.80 V at tt, while the channel
woken by its sequencer reads 0.565 V there (1.57 V and 1.64 V at ff_hot).
The bias start drives the shaper to a rail while hold is closed, and which
rail, and how far it has come back when hold opens, follows the path of the
wake. HOLD_V is now the mean of the whole-channel run over the last 1.4 us
of hold, and the model's limits (doc/model.rst, section 7) say that the row
model_hold checks where the model enters and leaves that level.

10.3 Baseline still recovering at the comparison charge
-------------------------------------------------------
With static stages alone the model's tail 6 us after the peak was off by
1.38 points at tt. At 45 us, 44 us after en, out2 still lies 1.1 mV below
its static level while vref has settled, so out sits 2.9 mV low and rises
during the pulse. An out2 recovery term, fitted to the channel's baseline
ahead of the charge, brings the difference to 0.11 points.

11. Supply and CI work
======================

11.1 ready early at ss_cold against the settled channel
-------------------------------------------------------
The wake bench took its final baseline and gain from its own last two
charges, at 106 and 116 us. Against a static reference at the same code and
mismatch draws, those charges still lie 0.95 to 2.1 mV and 0.50 to 1.16% from
the settled channel at the five corners (doc/wake_record.txt). After hold
opens, out1 climbs at I_L / Cf (6.7 mV/us at 2 nA) from in to its operating
point, 0.27 V above in at ss_cold, overshoots by 18 mV near 60 us and is
still 10 mV high at 120 us, while vref stays 0.8 mV below its static level,
because its filter keeps the replica's value from the end of the timed
bypass and reaches the leakage drop across its devices only after
milliseconds. At ss_cold the charge at 36 us was then 2.8% off the settled
gain, so the channel settled at the charge at 46 us (45.0 us after en) while
ready rose at 40.25 us, and wake_ready read 4.75 us. Mismatch sample 4 at
ss_cold read 2.01% of gain drift at 46 us against 2%. ready now follows the
release of hold by 330 cycles instead of 280 (45.25 us after en), so the
first charge after ready is the one at 56 us, and the function bench's
charge moves from 45 to 50 us to stay after ready. The wake bench then meets
every row at every corner, with 45.25 us of wake set by ready and at most
4.11 mV and 1.90% of drift (tt and ss_cold, sample 4).

11.2 Test charge read from a ringing node
-----------------------------------------
The first static reference gave 5.17 fC for a step that the wake's run read
as 5.27 fC. The 50 ohm source into the test line is a stiff node, and the
trapezoidal steps ring on its current by a few microvolts after each edge,
which the charge's integral picks up differently with each run's time steps.
Every step of the wake and of its reference drives the same line, so the
wake's gains are now taken per volt of the test step, which compares them
exactly.

11.3 Quiet rail locked at the wake, and the core too low beneath it
--------------------------------------------------------------------
The rail's first cut met its block bench, where its bias came from vdd.
In a scratch channel, with the core, the bias block and the hold drivers on
it, the wake from sleep failed: the set point sits low asleep, so when
bias_en rose the follower pulled vq to about 0.74 V at once, the bias block
on vq could not start there, ib_rail stayed at zero and the set point never
charged. The same channel read 53.5 e/mV at ff_cold near 1.4 MHz, where the
shunt loop's 7 pF compensation left it little gain, and ENC rose to 188.6 e
at tt, through the follower's sink, the shunt's sense and the set point's
filter.

Three repairs on a candidate branch answered those. A detector on vq holds
the pass device fully on and the shunt off until the rail's reference
flows, and the filter bypasses are low-threshold devices driven from vdd.
The shunt loop's compensation went to 1.3 pF and 20 kOhm, and the enable
and code lines of the core and the bias block come from kit inverters on
vq. The follower's sink became two long devices in series, the shunt and
its sense larger fingers, and the set point's filter 60 pF. The whole of
CI on that candidate (commit 1d7c8af, not on main) met both supply rows at
every corner (16.3 to 23.3 e/mV and 110 to 263 e), ENC (155.1 to 197.7 e,
of which the rail gives 128 e at ss_hot), power (1.46 mW at tt) and the
rail's own rows, but failed the wake at ss_cold (55.0 us, ready 9.75 us
early), the function bench at ss_hot (49.6 mV), the model at ss_hot (58%),
the tail of the model at three corners, three wake samples at ss_hot that
never settle, and the loop bench at ff_cold, whose loops read a gain below
1 at the lowest frequency. In scratch wake runs at ss_cold with an ideal
source in place of the rail, the gain 0.8 us after ready is 2.37% off with
vq at 1.609 V (the rail's level there), 2.01% at 1.66 V and 1.68% at
1.71 V, so the cause is the core's levels 0.1 V below vdd, not the rail's
noise or rejection. The rail therefore stays out of the channel until make
op with the rail shows the column at ss_cold and 1.70 V and the folded
branch's and vgf buffer's levels are lowered where needed (plan section
13).
