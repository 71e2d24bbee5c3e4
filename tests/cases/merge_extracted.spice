* merge_extracted.spice  Hand-written netlist in the form Magic extracts
.subckt top in out mid vdd vss
X0 xhalf_inner mid in vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.5
X1 in mid xhalf_inner vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=2 l=0.5
X2 xhalf_inner mid in vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=2 l=0.5
X3 out mid vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 vdd mid out vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X6 in out sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
Cw0 in out 1.5e-15
.ends top
