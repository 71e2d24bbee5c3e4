* buffer: PMOS source follower output buffer
*-------------------------------------------------------------------------------
* buffer.sp  PMOS follower driving the 2 pF sampler
*-------------------------------------------------------------------------------

.subckt buffer out3 out ib_buf bias_en bias_en_n vdd vss

*-------------------------------------------------------------------------------
* Bias, 5 uA in
*-------------------------------------------------------------------------------
XMb1  ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ strong inversion, low gm and 1/f noise
XMb2  pbias  ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 1:1, 5 uA
XMb3  pbias  pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 5 uA unit

* Asleep, both bias lines go to their off rails.
XMs1  ib_buf bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMs2  pbias  bias_en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch

* The reference noise reaches out multiplied by the mirror ratio of 12, so the
* gate of the current source is filtered at 150 kHz. The 1 us time constant
* stays short against the wake-up time.
XRb   pbias  pgate vss sky130_fd_pr__res_high_po_0p35 l=99.5                                          $ 100 kOhm, low enough that its own noise is small
XCb   vdd    pgate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 nf=3 ad=17.4 as=17.4 pd=121.7 ps=121.7  $ MOS capacitor near 10 pF, inverted at Vsg of 1.2 V

*-------------------------------------------------------------------------------
* Follower
*-------------------------------------------------------------------------------
XMc   out  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.9 as=13.9 pd=72.4 ps=72.4  $ 12 units, 60 uA
* Body tied to the source in its own well, so the gain has no body-effect loss.
XMf   vss  out3  out out sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=48.6 ps=48.6  $ wide for low Vsg and headroom of XMc

* The follower's white noise reaches out up to gm / C, so its integral is near
* kT / C. A capacitor of its own at out lowers it and leaves the band far above
* the shaper's.
XCo   out  vss sky130_fd_pr__cap_mim_m3_1 w=44.2 l=44.2                                              $ 4 pF, beside the 2 pF sampler

.ends buffer
