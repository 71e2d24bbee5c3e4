* csa: folded-cascode charge amplifier
.subckt csa in in_amp test out1 ib_csa hold hold_n bias_en bias_en_n vdd vss
xcf         in        out1    sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1   $ 300 fF, bottom plate on the driven side
xct         in        test    sky130_fd_pr__cap_mim_m3_1
+           w=12.1 l=12.1                                                $ 300 fF, bottom plate on the driven side
.ends csa

.subckt core in in_amp test sum sum_amp out2 vref vgf ib_csa ib_int hold hold_n
+ bias_en bias_en_n code0 code1 code2 code0_n code1_n code2_n vdd vss
Xcsa    in in_amp test out1 ib_csa hold hold_n bias_en bias_en_n vdd vss csa
.ends core
