* merge_schematic.sp  Small two-level cell for the finger merge
.subckt half a b vdd vss
Xpair   a   b   inner vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3
+       ad=0.8 as=0.8 pd=9 ps=9  $ three fingers
Rtail   inner vss 1k
.ends half

.subckt top in out mid vdd vss
Xhalf   in  mid vdd vss half
Xcopy1  out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcopy2  out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends top
