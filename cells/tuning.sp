* tuning: RC replica and comparator for the time-constant code
*-------------------------------------------------------------------------------
* tuning.sp  RC replica, ratio threshold and comparator
*-------------------------------------------------------------------------------

.subckt tuning tune tune_n trip_n ib_tune vdd vss

*-------------------------------------------------------------------------------
* Supply switch
*-------------------------------------------------------------------------------
* Replica and divider draw current only while tune is asserted. The divider
* settles within tens of nanoseconds of the switch closing, long before the
* replica reaches it.
XMh   top  tune_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, shared by both paths, so the ratio holds

*-------------------------------------------------------------------------------
* Replica, R of 8 segments and C of 12 units
*-------------------------------------------------------------------------------
* The same resistor and capacitor units as Ri, Ci and the Sallen-Key network,
* so the crossing time follows their product over process and temperature.
* RC near 8.7 us puts the half-supply crossing near 6 us, 60 clock cycles.
XRr1  top  rr1  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr2  rr1  rr2  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr3  rr2  rr3  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr4  rr3  rr4  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr5  rr4  rr5  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr6  rr5  rr6  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr7  rr6  rr7  vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment
XRr8  rr7  ramp vss sky130_fd_pr__res_high_po_0p35 l=301  $ 300 kOhm segment

XCr1  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ Ci unit, twelve give 3.6 pF
XCr2  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr3  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr4  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr5  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr6  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr7  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr8  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr9  ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr10 ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr11 ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCr12 ramp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Starts from ground at every release
XMd   ramp tune_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties 3.6 pF within 0.2 us

*-------------------------------------------------------------------------------
* Threshold, half of the switched supply
*-------------------------------------------------------------------------------
XRd1  top  tap1 vss sky130_fd_pr__res_high_po_0p35 l=301  $ replica segment
XRd2  tap1 thr  vss sky130_fd_pr__res_high_po_0p35 l=301  $ replica segment
XRd3  thr  tap3 vss sky130_fd_pr__res_high_po_0p35 l=301  $ replica segment
XRd4  tap3 vss  vss sky130_fd_pr__res_high_po_0p35 l=301  $ replica segment

*-------------------------------------------------------------------------------
* Comparator, 5 uA in
*-------------------------------------------------------------------------------
XMb1  ib_tune ib_tune vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA reference
XMb2  tail    ib_tune vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1 tail
XMb3  trip_n  ib_tune vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1:1 second-stage sink

* Offset of the pair: sigma near 1.5 mV for 8 um2, a small part of the 0.9 V
* threshold.
XMi1  mirror ramp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion, 8 um2 for offset
XMi2  stage1 thr  tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches XMi1
* LVT loads leave the pair in saturation with its inputs at half the supply.
XMl1  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ mirror diode
XMl2  stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches XMl1

* Second stage: trip_n falls when the ramp passes the threshold. Held high
* while tune is low, so that no stale decision reaches the logic.
XMo   trip_n stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 10 uA against the 5 uA sink when on
XMr   trip_n tune   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ reset pull-up

.ends tuning
