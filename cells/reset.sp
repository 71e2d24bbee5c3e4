* MUDEX reset array
*-------------------------------------------------------------------------------
* reset.sp  Feedback reset device and its pole-zero copies
*-------------------------------------------------------------------------------

.subckt reset out1 in sum vgf vdd vss

* The array sits in a well of its own at out1. Without body effect a unit
* carries 2 nA with vgf above ground at the slow cold corner, where a well
* at vdd would need vgf near -40 mV.

* end dummy
xdummy_left   out1 out1 out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit size, off

* feedback unit
xfeedback     in   vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 120 um2, so the copies' ratio holds the baseline spread

* pole-zero copies
xcopy1        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy2        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy3        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy4        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy5        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy6        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy7        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy8        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy9        sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy10       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy11       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy12       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy13       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy14       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy15       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy16       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy17       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy18       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy19       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit
xcopy20       sum  vgf  out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit, matched to the feedback unit

* end dummy
xdummy_right  out1 out1 out1 out1 sky130_fd_pr__pfet_01v8_lvt w=6 l=20 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit size, off

.ends reset
