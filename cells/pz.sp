* pz: pole-zero network and integrator
*-------------------------------------------------------------------------------
* pz.sp  Pole-zero capacitors and tapped integrator
*-------------------------------------------------------------------------------

.subckt pz out1 sum sum_amp out2 vref ib_int code0 code1 code2 code0_n code1_n code2_n
+ bias_en bias_en_n vdd vss

*-------------------------------------------------------------------------------
* Pole-zero capacitors, 20 x Cf
*-------------------------------------------------------------------------------
* Unit of 300 fF, the same cell as Cf, so the ratio holds at every corner.
XCn1  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn2  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn3  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn4  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn5  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn6  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn7  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn8  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn9  out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn10 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn11 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn12 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn13 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn14 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn15 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn16 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn17 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn18 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn19 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCn20 out1 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

*-------------------------------------------------------------------------------
* Integrator feedback, Ci and tapped Ri
*-------------------------------------------------------------------------------
* Ci of three units sets the gain N Cf / Ci = 6.67.
XCi1  out2 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCi2  out2 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCi3  out2 sum sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Segments of 0.76, 0.08, 0.16 and 0.32 R_nom (R_nom = 1.145 MOhm)
XRi0  sum  ri1  vss sky130_fd_pr__res_high_po_0p35 l=873.6  $ 0.76 R_nom, always in
XRi1  ri1  ri2  vss sky130_fd_pr__res_high_po_0p35 l=91.1   $ 0.08 R_nom, code0
XRi2  ri2  ri3  vss sky130_fd_pr__res_high_po_0p35 l=183.2  $ 0.16 R_nom, code1
XRi3  ri3  out2 vss sky130_fd_pr__res_high_po_0p35 l=367.3  $ 0.32 R_nom, code2

* A clear bit bypasses its segment. The nodes stay below 1 V, so an NMOS alone
* conducts well with its gate at vdd.
XSi0  ri1  code0_n ri2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 kOhm, 0.2% of R_nom
XSi1  ri2  code1_n ri3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 kOhm, 0.2% of R_nom
XSi2  ri3  code2_n out2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 kOhm, 0.2% of R_nom

* The code and sleep lines reach these small gates on long metal 3 tracks, so
* each track carries an antenna diode, n+ to the p-well (anode first), sized
* for the kit's rule with a diode (ratio at most 2600 + 400 A, A in um2).
XDcode0_n   vss code0_n   sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6   $ 1.5 um square, ratio 2646 without it
XDcode1_n   vss code1_n   sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6   $ 1.5 um square, ratio 2689 without it
XDcode2_n   vss code2_n   sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6   $ 1.5 um square, ratio 2732 without it

*-------------------------------------------------------------------------------
* Bias, 5 uA in
*-------------------------------------------------------------------------------
XMb1  ib_int ib_int vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ strong inversion, low gm and 1/f noise
XMb2  pbias  ib_int vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 1:1, 5 uA
XMb3  pbias  pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA unit, Vdsat near 0.17 V

* Asleep, both bias lines go to their off rails.
XMs1  ib_int bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMs2  pbias  bias_en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMs3  stage1 bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps the output stage off
XDbias_en_n vss bias_en_n sky130_fd_pr__diode_pw2nd_05v5 area=16   perim=16  $ antenna diode, 4 um square, ratio 6231 without it
XDbias_en   vss bias_en   sky130_fd_pr__diode_pw2nd_05v5 area=36   perim=24  $ antenna diode, 6 um square, ratio 12372 without it

*-------------------------------------------------------------------------------
* Amplifier, first stage
*-------------------------------------------------------------------------------
XMt   tail   pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=25.8 ps=25.8  $ 5 units, 25 uA
* LVT pair because vref reaches 0.60 V at ss_cold, too low for a 1 V threshold.
XMi1  mirror sum_amp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=48.6 ps=48.6  $ weak inversion for gm and low noise
XMi2  stage1 vref  tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=48.6 ps=48.6  $ weak inversion for gm and low noise
XMl1  mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2  $ strong inversion and long L for low 1/f noise
XMl2  stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2  $ strong inversion and long L for low 1/f noise

*-------------------------------------------------------------------------------
* Amplifier, output stage and compensation
*-------------------------------------------------------------------------------
XMo   out2   stage1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=18.5 ps=18.5  $ 15 uA, gm sets the second pole
XMp   out2   pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=18.5 ps=18.5  $ 3 units, 15 uA
XCc   stage1 comp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                         $ 1 pF Miller
XRz   comp   out2 vss sky130_fd_pr__res_high_po_0p35 l=8                                           $ about 9 kOhm, zero near 1/gm of the output stage

.ends pz
