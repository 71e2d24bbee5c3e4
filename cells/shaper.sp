* shaper: second-order Sallen-Key low-pass
*-------------------------------------------------------------------------------
* shaper.sp  Sallen-Key shaper, gain 3.3, tapped resistors
*-------------------------------------------------------------------------------

.subckt shaper out2 out3 sko sko_amp ref ref_amp vref ib_sk code0 code1 code2 code0_n code1_n code2_n
+ bias_en bias_en_n vdd vss

*-------------------------------------------------------------------------------
* Filter capacitors
*-------------------------------------------------------------------------------
* Units of 300 fF. With C2 / C1 = 23 / 8 and R2 / R1 = 0.975 the poles
* coincide near K = 3.33, and the size keeps the resistor noise low.
XCa1   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa2   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa3   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa4   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa5   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa6   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa7   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCa8   na sko  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

XCb1   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb2   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb3   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb4   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb5   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb6   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb7   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb8   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb9   nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb10  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb11  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb12  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb13  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb14  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb15  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb16  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb17  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb18  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb19  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb20  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb21  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb22  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCb23  nb vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

*-------------------------------------------------------------------------------
* Tapped resistors R1 and R2
*-------------------------------------------------------------------------------
* Segments of 0.76, 0.08, 0.16 and 0.32 R_nom (R1 257 kOhm, R2 251 kOhm)
XR10  out2 r11  vss sky130_fd_pr__res_high_po_0p35 l=195.3  $ 0.76 R_nom, always in
XR11  r11  r12  vss sky130_fd_pr__res_high_po_0p35 l=19.7   $ 0.08 R_nom, code0
XR12  r12  r13  vss sky130_fd_pr__res_high_po_0p35 l=40.3   $ 0.16 R_nom, code1
XR13  r13  na   vss sky130_fd_pr__res_high_po_0p35 l=81.7   $ 0.32 R_nom, code2
XS10  r11  code0_n r12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, 0.4% of R_nom
XS11  r12  code1_n r13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, 0.4% of R_nom
XS12  r13  code2_n na  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, 0.4% of R_nom

XR20  na   r21  vss sky130_fd_pr__res_high_po_0p35 l=190.8  $ 0.76 R_nom, always in
XR21  r21  r22  vss sky130_fd_pr__res_high_po_0p35 l=19.2   $ 0.08 R_nom, code0
XR22  r22  r23  vss sky130_fd_pr__res_high_po_0p35 l=39.4   $ 0.16 R_nom, code1
XR23  r23  nb   vss sky130_fd_pr__res_high_po_0p35 l=79.8   $ 0.32 R_nom, code2
XS20  r21  code0_n r22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, 0.4% of R_nom
XS21  r22  code1_n r23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, 0.4% of R_nom
XS22  r23  code2_n nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 kOhm, 0.4% of R_nom

*-------------------------------------------------------------------------------
* Gain divider, K = 1 + 7 / 3
*-------------------------------------------------------------------------------
* The resistors set K at DC with the bottom at vref, and the capacitors set the
* same ratio above 36 kHz (Rf Cf = Rg Cg = 4.9 us), so the noise of the
* resistors and of the reference buffer is filtered out of the shaper's band.
* A longer time constant would be quieter but would slow the wake-up. The
* divider's noise at sko is near kT K / Cf whatever the resistors, so Cf is
* made large and the resistors small.
XRf1  sko  rf1  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRf2  rf1  rf2  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRf3  rf2  rf3  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRf4  rf3  rf4  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRf5  rf4  rf5  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRf6  rf5  rf6  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRf7  rf6  fb   vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit

XRg1  fb   rg1  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRg2  rg1  rg2  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit
XRg3  rg2  ref  vss sky130_fd_pr__res_high_po_0p35 l=116.75  $ 117 kOhm unit

XCf1   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf2   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf3   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf4   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf5   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf6   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf7   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf8   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf9   sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf10  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf11  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf12  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf13  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf14  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf15  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf16  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf17  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCf18  sko  fb  sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

XCg1   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg2   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg3   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg4   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg5   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg6   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg7   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg8   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg9   fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg10  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg11  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg12  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg13  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg14  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg15  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg16  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg17  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg18  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg19  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg20  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg21  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg22  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg23  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg24  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg25  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg26  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg27  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg28  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg29  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg30  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg31  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg32  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg33  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg34  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg35  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg36  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg37  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg38  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg39  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg40  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg41  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCg42  fb   vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

*-------------------------------------------------------------------------------
* Bias, 5 uA in
*-------------------------------------------------------------------------------
XMb1  ib_sk  ib_sk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ strong inversion, low gm and 1/f noise
XMb2  pbias  ib_sk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 1:1, 5 uA
XMb3  pbias  pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 5 uA unit, Vdsat near 0.17 V

* Asleep, both bias lines go to their off rails.
XMs1  ib_sk  bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMs2  pbias  bias_en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum switch
XMs3  stage1 bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeps the output stage off

*-------------------------------------------------------------------------------
* Reference buffer for the divider
*-------------------------------------------------------------------------------
* The divider carries DC current while vref may carry gate loads only, so a
* two-stage follower drives the bottom of Rg. Its low output resistance keeps
* K steady over the corners.
XMrt  rtail  pbias  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ half unit, 2.5 uA
XMr1  rmir   ref_amp rtail rtail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=13.2 ps=13.2  $ weak inversion for gain
XMr2  rst1   vref   rtail rtail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=13.2 ps=13.2  $ weak inversion for gain
XMr3  rmir   rmir   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ strong inversion and large area for low 1/f noise
XMr4  rst1   rmir   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ strong inversion and large area for low 1/f noise
XMr5  ref    rst1   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ output stage
XMr6  ref    pbias  vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 1 unit, 5 uA, well above the 0.4 uA of the divider
XCr   rst1   rcomp sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2                                                $ 600 fF Miller
XRr   rcomp  ref   vss sky130_fd_pr__res_high_po_0p35 l=19                                                   $ about 20 kOhm, moves the zero into the left half plane
XMs4  rst1   bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ keeps the output stage off

*-------------------------------------------------------------------------------
* Amplifier, first stage
*-------------------------------------------------------------------------------
XMt   tail   pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=25.2 ps=25.2  $ 4 units, 20 uA for low input noise
* LVT pair because nb falls to 0.35 V at ss_cold.
XMi1  mirror fb   tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=11.6 as=11.6 pd=48.6 ps=48.6  $ weak inversion for gm, area for 1/f noise
XMi2  stage1 nb    tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=11.6 as=11.6 pd=48.6 ps=48.6  $ weak inversion for gm, area for 1/f noise
XMl1  mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2    $ low gm for noise, Vgs low enough for 0.35 V in
XMl2  stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2    $ low gm for noise, Vgs low enough for 0.35 V in

*-------------------------------------------------------------------------------
* Amplifier, output stage and compensation
*-------------------------------------------------------------------------------
XMo   sko_amp    stage1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=25.2 ps=25.2  $ 20 uA, out3 down to 0.25 V
XMp   sko_amp    pbias  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=25.2 ps=25.2  $ 4 units, 20 uA
XCc   stage1 comp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5                                          $ 2 pF Miller, sets the noise bandwidth
XRz   comp   sko_amp  vss sky130_fd_pr__res_high_po_0p35 l=2                                            $ about 3 kOhm, near 1/gm of the output stage

*-------------------------------------------------------------------------------
* Output filter
*-------------------------------------------------------------------------------
* The amplifier's own noise reaches its output with gain K up to the loop
* bandwidth, outside the shaper's filtering. A pole at 1.6 MHz, outside the
* loop, removes most of it.
XRo   sko    out3 vss sky130_fd_pr__res_high_po_0p35 l=19.1                                          $ 20 kOhm
XCo   out3   vss  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85                                         $ 5 pF, kT/C of 29 uV

.ends shaper
