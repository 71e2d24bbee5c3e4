* MUDEX charge amplifier
*-------------------------------------------------------------------------------
* csa.sp  Folded-cascode charge amplifier with hold and sleep clamp
*-------------------------------------------------------------------------------

.subckt csa in in_amp test out1 ib_csa hold hold_n bias_en bias_en_n vdd vss

*-------------------------------------------------------------------------------
* Bias
*-------------------------------------------------------------------------------

* reference and branch mirrors
xref_n      ib_csa    ib_csa  vss     vss     sky130_fd_pr__nfet_01v8      w=2     l=4   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ one sink finger at 5 uA
xmirror_p   bias_p    ib_csa  vss     vss     sky130_fd_pr__nfet_01v8      w=2     l=4   nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA
xmirror_cp  casc_p    ib_csa  vss     vss     sky130_fd_pr__nfet_01v8      w=1     l=4   nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 2.5 uA
xref_p      bias_p    bias_p  vdd     vdd     sky130_fd_pr__pfet_01v8      w=8     l=2   nf=2   ad=1.16   as=2.32   pd=8.58   ps=17.16  $ two load fingers at 5 uA
xmirror_cn  casc_bias bias_p  vdd     vdd     sky130_fd_pr__pfet_01v8      w=4.4   l=2   nf=1   ad=1.276  as=1.276  pd=9.38   ps=9.38   $ 2.5 uA plus the filter trickle

* cascode gate diodes
xdiode_cn   casc_bias casc_bias vss   vss     sky130_fd_pr__nfet_01v8      w=0.5   l=8   nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ overdrive near 0.5 V puts fold near 0.4 V
xdiode_cp   casc_p    casc_p  vdd     vdd     sky130_fd_pr__pfet_01v8      w=1     l=3.5 nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ overdrive near 0.4 V leaves the load 0.3 V

* bias filters
* The sink and the load copy their references by 100 and 10, so reference
* noise is filtered at their gates. Each filter is a subthreshold device held
* at the gate voltage of a replica carrying a small current, which gives 130
* Mohm to 1.4 Gohm over the corners. While hold is asserted the filters are
* bypassed to settle within the wake-up time.
xtrickle_n  filter_n  ib_csa  vss     vss     sky130_fd_pr__nfet_01v8      w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ about 220 nA
xreplica_n  filter_n  filter_n ib_csa ib_csa  sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5 nf=4   ad=2.9    as=4.35   pd=21.16  ps=31.74  $ weak inversion, 1600 times the W/L of one filter device
xfilter_n1  sink_mid  filter_n ib_csa ib_csa  sky130_fd_pr__pfet_01v8_lvt  w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xfilter_n2  sink_gate filter_n sink_mid ib_csa sky130_fd_pr__pfet_01v8_lvt w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xbypass_nn  sink_gate hold    ib_csa  vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_np  sink_gate hold_n  ib_csa  vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xcap_n      vss       sink_gate vss   vss     sky130_fd_pr__nfet_01v8      w=20    l=20  nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF beside the 27 pF sink gate

xtrickle_p  filter_p  bias_p  vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ about 60 nA
xreplica_p  filter_p  filter_p bias_p vss     sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5 nf=2   ad=1.45   as=2.9    pd=10.58  ps=21.16  $ weak inversion, 800 times the W/L of one filter device
xfilter_p1  load_mid  filter_p bias_p vss     sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xfilter_p2  load_gate filter_p load_mid vss   sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xbypass_pn  load_gate hold    bias_p  vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.5 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_pp  load_gate hold_n  bias_p  vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.5 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xcap_p1     vdd       load_gate vdd   vdd     sky130_fd_pr__pfet_01v8      w=20    l=20  nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF beside the 1.5 pF load gate
xcap_p2     vdd       load_gate vdd   vdd     sky130_fd_pr__pfet_01v8      w=20    l=20  nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF

* The cascode gate is filtered as well. The noise of its 2.5 uA diode reaches
* the fold node and is otherwise as large as that of the input device.
xtrickle_c  filter_c  ib_csa  vss     vss     sky130_fd_pr__nfet_01v8      w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ about 220 nA
xreplica_c  filter_c  filter_c casc_bias casc_bias sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9    as=4.35   pd=21.16  ps=31.74  $ weak inversion, 1600 times the W/L of one filter device
xfilter_c1  casc_mid  filter_c casc_bias casc_bias sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xfilter_c2  casc_n    filter_c casc_mid casc_bias sky130_fd_pr__pfet_01v8_lvt  w=0.5 l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xbypass_cn  casc_n    hold    casc_bias vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_cp  casc_n    hold_n  casc_bias vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5 nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xcap_c      vss       casc_n  vss     vss     sky130_fd_pr__nfet_01v8      w=20    l=20  nf=1   ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF

* The hold lines reach the bypass gates on long metal 3 tracks, so each track
* carries an antenna diode, n+ to the p-well (anode first).
xantenna_hold   vss hold    sky130_fd_pr__diode_pw2nd_05v5  area=0.2025 perim=1.8  $ minimum, ratio 1122 without it
xantenna_hold_n vss hold_n  sky130_fd_pr__diode_pw2nd_05v5  area=0.2025 perim=1.8  $ minimum, ratio 1140 without it

* sleep
xsleep_n    ib_csa    bias_en_n vss   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=1   nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ off leakage well below 5 uA
xsleep_p    bias_p    bias_en vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1   nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ off leakage well below 5 uA

*-------------------------------------------------------------------------------
* Amplifier
*-------------------------------------------------------------------------------

xinput      fold      in_amp  vdd     vdd     sky130_fd_pr__pfet_01v8      w=1000  l=0.5 nf=100 ad=145    as=147.9  pd=1029   ps=1050   $ 450 uA near inversion coefficient 2, gm near 7 mS
xsink       fold      sink_gate vss   vss     sky130_fd_pr__nfet_01v8      w=404   l=8   nf=202 ad=58.58  as=59.16  pd=462.6  ps=467.2  $ 500 uA, reference density at twice the length for less 1/f noise
xcasc_n     out1      casc_n  fold    vss     sky130_fd_pr__nfet_01v8      w=40    l=1   nf=8   ad=5.8    as=7.25   pd=42.32  ps=52.9   $ 50 uA near weak inversion, L of 1 um for output resistance
xcasc_p     out1      casc_p  load    vdd     sky130_fd_pr__pfet_01v8      w=40    l=0.5 nf=8   ad=5.8    as=7.25   pd=42.32  ps=52.9   $ 50 uA near weak inversion, small Vdsat
xload       load      load_gate vdd   vdd     sky130_fd_pr__pfet_01v8      w=88    l=2   nf=22  ad=12.76  as=13.92  pd=94.38  ps=102.96 $ 22 fingers, 50 uA at the lower Vsd

*-------------------------------------------------------------------------------
* Feedback, test input and switches
*-------------------------------------------------------------------------------

xcf         in        out1    sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 300 fF, bottom plate on the driven side
xct         in        test    sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 300 fF, bottom plate on the driven side

* The hold switch is kept near 1 Mohm so that the loop keeps its margin
* while it is closed. Its PMOS carries when both sides sit near vdd asleep.
* The NMOS is 0.5 um wide because 0.42 um at L = 20 um returns NaN at the
* ss corner and -20 C.
xhold_n1    in        hold    hold_mid vss    sky130_fd_pr__nfet_01v8      w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long and narrow, weak when on
xhold_n2    hold_mid  hold    out1    vss     sky130_fd_pr__nfet_01v8      w=0.5   l=20  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ second half, 40 um in all
xhold_p1    in        hold_n  hold_mid vdd    sky130_fd_pr__pfet_01v8      w=0.42  l=20  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long and narrow, weak when on
xhold_p2    hold_mid  hold_n  out1    vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=20  nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ second half, 40 um in all

* The dummy takes up the channel charge that the hold NMOS releases into in
* when hold falls. Without it out1 lifts by 50 to 90 mV at hold release and
* Mf needs milliseconds at 10 pA to bring it back.
xhold_dummy in        hold_n  in      vss     sky130_fd_pr__nfet_01v8      w=0.5   l=13  nf=1   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ residual step within 26 mV at every corner

* sleep clamp
xclamp      out1      bias_en vdd     vdd     sky130_fd_pr__pfet_01v8      w=1     l=1   nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ small, carries only the pixel current asleep

.ends csa
