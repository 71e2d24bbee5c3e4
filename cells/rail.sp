* MUDEX quiet rail
*------------------------------------------------------------------------------
* rail.sp  Quiet supply for the charge amplifier's input stage
*------------------------------------------------------------------------------

.subckt rail vq shunt shunt_amp mirror mirror_amp trim trim_amp ib_rail hold hold_n
+ bias_en bias_en_n vdd vss

*------------------------------------------------------------------------------
* Reference
*------------------------------------------------------------------------------
xref        ib_rail    ib_rail    vss        vss        sky130_fd_pr__nfet_01v8     w=4    l=20 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one sink unit at 5 uA, long for less 1/f noise
xsleep_ref  ib_rail    bias_en_n  vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ off leakage well below 5 uA

* sink gate filter
xtrickle_n  filter_n   ib_rail    vss        vss        sky130_fd_pr__nfet_01v8     w=0.5  l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ about 0.5 uA
xreplica_n  filter_n   filter_n   ib_rail    ib_rail    sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5 nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  $ weak inversion, 1600 times the W/L of one filter device
xfilter_n1  sink_mid   filter_n   ib_rail    ib_rail    sky130_fd_pr__pfet_01v8_lvt w=0.5  l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xfilter_n2  sink_gate  filter_n   sink_mid   ib_rail    sky130_fd_pr__pfet_01v8_lvt w=0.5  l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xbypass_nn  sink_gate  hold       ib_rail    vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_np  sink_gate  hold_n     ib_rail    vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xcap_n      vss        sink_gate  vss        vss        sky130_fd_pr__pfet_01v8     w=20   l=20 nf=1  ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3 pF in accumulation

* sinks
xsink_c     mirror     sink_gate  vss        vss        sky130_fd_pr__nfet_01v8     w=8    l=20 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ two units through the cascode, the copy's fixed part
xsink_f     shunt      sink_gate  vss        vss        sky130_fd_pr__nfet_01v8     w=40   l=20 nf=10 ad=5.8    as=6.96   pd=42.9   ps=51.48  $ 10 units, about 45 uA for the follower, whose noise reaches vq
xsink_s     set        ib_rail    vss        vss        sky130_fd_pr__nfet_01v8     w=4    l=20 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one unit for the set point, filtered after it
xsink_p     bias_p     ib_rail    vss        vss        sky130_fd_pr__nfet_01v8     w=4    l=20 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ one unit for the PMOS lines, kept off the filtered gate
xdiode_p    bias_p     bias_p     vdd        vdd        sky130_fd_pr__pfet_01v8     w=32   l=4  nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9   $ wide, keeps xsink_p out of triode at ss_cold and the trickle low
xsleep_p    bias_p     bias_en    vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=1  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the PMOS lines off asleep

*------------------------------------------------------------------------------
* Set point
*------------------------------------------------------------------------------
* Asleep the set point sits low and the drains of its replica, of the copy's
* cascode and of the follower are opened, so that a wake charges the filter
* through the replica at once instead of discharging it through 5 uA.
xset        set_d      set        vdd        vdd        sky130_fd_pr__pfet_01v8     w=10   l=0.5 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ seven times the follower's density, sets the drop
xon_s       set_d      bias_en    set        vss        sky130_fd_pr__nfet_01v8_lvt w=2    l=0.5 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ opens the replica asleep
xsleep_s    set        bias_en_n  vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ set point low asleep

* set point filter
* The gates of the filter devices follow the set point, and so vdd. The last
* two are small, so that their gate capacitance couples little of it into vf.
xtrickle_s  filter_s   bias_p     vdd        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=20 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ about 40 nA, 0.2 to 0.9 Gohm a filter device over the corners
xreplica_s  filter_s   filter_s   set        vss        sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9   $ weak inversion, 3200 times the W/L of one first-section device
xfilter_s1  set_a      filter_s   set        vss        sky130_fd_pr__nfet_01v8_lvt w=0.5  l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xfilter_s2  set_mid    filter_s   set_a      vss        sky130_fd_pr__nfet_01v8_lvt w=0.5  l=20 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long, high resistance
xfilter_s3  set_b      filter_s   set_mid    vss        sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small, its gate couples the set point into vf
xfilter_s4  vf         filter_s   set_b      vss        sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small, its gate couples the set point into vf
xbypass_s1n set_mid    hold       set        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_s1p set_mid    hold_n     set        vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_s2n vf         hold       set_mid    vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xbypass_s2p vf         hold_n     set_mid    vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xcap_s      vss        set_mid    vss        vss        sky130_fd_pr__pfet_01v8     w=60   l=20 nf=3  ad=11.6   as=11.6   pd=81.16  ps=81.16  $ 9 pF in accumulation
xcap_f      vss        vf         vss        vss        sky130_fd_pr__pfet_01v8     w=200  l=20 nf=10 ad=29     as=34.8   pd=202.9  ps=243.48 $ 30 pF in accumulation

*------------------------------------------------------------------------------
* Pass device and its copy
*------------------------------------------------------------------------------
* The cascode holds the copy's drain at vq, so that the copy works at the pass
* device's Vsd. The diode loop through it then moves the gates with vdd just
* enough to cancel the pass device's output conductance. The cascode's gate
* sits on the filter's midpoint, because its gate-drain capacitance carries
* the swing of the pass gate, which the second section then keeps from vf.
xpass       vq         mirror_amp vdd        vdd        sky130_fd_pr__pfet_01v8     w=2560 l=0.5 nf=256 ad=371.2  as=374.1  pd=2634.24 ps=2654.82 $ 256 fingers, near saturation at the drop
xcopy       copy       mirror_amp vdd        vdd        sky130_fd_pr__pfet_01v8     w=80   l=0.5 nf=8  ad=11.6   as=14.5   pd=82.32  ps=102.9  $ 8 fingers, one in 32 of the pass device
xcascode    cascode    set_mid    copy       copy       sky130_fd_pr__pfet_01v8     w=140  l=0.5 nf=14 ad=20.3   as=23.2   pd=144.06 ps=164.64 $ the follower's density, holds the copy's drain at vq
xon_c       cascode    bias_en    mirror     vss        sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ opens the copy asleep
xsleep_g    mirror_amp bias_en_n  vss        vss        sky130_fd_pr__nfet_01v8     w=1    l=0.5 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ pass device fully on asleep

*------------------------------------------------------------------------------
* Follower and shunt
*------------------------------------------------------------------------------
xfollower   follow     vf         vq         vq         sky130_fd_pr__pfet_01v8     w=700  l=0.5 nf=70 ad=101.5  as=104.4  pd=720.3  ps=740.88 $ near weak inversion at 45 uA, its noise is the rail's
xon_f       follow     bias_en    shunt      vss        sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 nf=1  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ opens the follower asleep, low threshold for the shunt gate level
xshunt      vq         shunt_amp  vss        vss        sky130_fd_pr__nfet_01v8     w=20   l=1  nf=20 ad=2.9    as=3.19   pd=25.8   ps=28.38  $ takes what the load leaves
xsleep_x    shunt      bias_en_n  vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ shunt off asleep
xcomp_r     shunt      comp       vss                   sky130_fd_pr__res_high_po_0p35 l=8                                                          $ about 10 kOhm, its zero takes the pole at vq
xcomp_c     vq         comp       vq         vq         sky130_fd_pr__pfet_01v8_lvt w=40   l=20 nf=2  ad=5.8    as=11.6   pd=40.58  ps=81.16  $ 7 pF inverted, splits the poles at shunt and vq

*------------------------------------------------------------------------------
* Servo
*------------------------------------------------------------------------------
* The servo adds to the copy's current until the shunt carries about 25 uA, so
* that the pass device follows the load. Hold presets it from the sink gate,
* near the most that the pass device can give at the slowest corner.
xsense      trim       shunt_amp  vss        vss        sky130_fd_pr__nfet_01v8     w=1    l=1  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ one finger of the shunt
xsource_t   trim       bias_p     vdd        vdd        sky130_fd_pr__pfet_01v8     w=9.6  l=4  nf=1  ad=2.784  as=2.784  pd=19.78  ps=19.78  $ about 1 uA, holds the shunt near 25 uA
xtrim       copy       trim_amp   vss        vss        sky130_fd_pr__nfet_01v8     w=12   l=20 nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16  $ adds to the copy's current
xpreset_n   trim       hold       sink_gate  vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xpreset_p   trim       hold_n     sink_gate  vdd        sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, low leakage
xcap_t      vss        trim       vss        vss        sky130_fd_pr__pfet_01v8     w=60   l=20 nf=3  ad=11.6   as=11.6   pd=81.16  ps=81.16  $ 9 pF in accumulation, sets the servo's crossing
xsleep_t    trim       bias_en_n  vss        vss        sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ trim off asleep

.ends rail
