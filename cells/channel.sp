* channel: the MUDEX readout channel
* =============================================================================
* channel.sp  Whole channel with its control drivers
* =============================================================================

* The leaf blocks (core, shaper, buffer, bias) and the kit cells are supplied
* by the sign-off tool, so this file holds the levels above them only.

.subckt channel in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned vdd vss
Xopen in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned
+     in sum sum sko sko ref ref vgf vgf vdd vss channel_open
.ends channel

* -----------------------------------------------------------------------------
* Channel with its loops brought out
* -----------------------------------------------------------------------------

* Each feedback loop can be opened at a pair of ports that the channel above
* joins: the amplifier gates in_amp, sum_amp, ref_amp and vgf_amp beside the
* nodes that feed them, and the Sallen-Key amplifier's output sko_amp beside
* the network that it drives (sko), because that loop holds the filter's
* positive feedback as well. The loop bench opens one pair at a time.
.subckt channel_open in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned
+ in_amp sum sum_amp sko sko_amp ref ref_amp vgf vgf_amp vdd vss

* Control drivers
* Each control passes two kit inverters, which give both polarities at full
* rails whatever drives the channel.
Xhold_n     hold_i     vss vss vdd vdd hold_n     sky130_fd_sc_hd__inv_1
Xhold       hold_n     vss vss vdd vdd hold       sky130_fd_sc_hd__inv_1
Xbias_en_n  bias_en_i  vss vss vdd vdd bias_en_n  sky130_fd_sc_hd__inv_1
Xbias_en    bias_en_n  vss vss vdd vdd bias_en    sky130_fd_sc_hd__inv_1
Xtune_n     tune_i     vss vss vdd vdd tune_n     sky130_fd_sc_hd__inv_1
Xtune       tune_n     vss vss vdd vdd tune       sky130_fd_sc_hd__inv_1
Xcode0_n    code0_i    vss vss vdd vdd code0_n    sky130_fd_sc_hd__inv_1
Xcode0      code0_n    vss vss vdd vdd code0      sky130_fd_sc_hd__inv_1
Xcode1_n    code1_i    vss vss vdd vdd code1_n    sky130_fd_sc_hd__inv_1
Xcode1      code1_n    vss vss vdd vdd code1      sky130_fd_sc_hd__inv_1
Xcode2_n    code2_i    vss vss vdd vdd code2_n    sky130_fd_sc_hd__inv_1
Xcode2      code2_n    vss vss vdd vdd code2      sky130_fd_sc_hd__inv_1

* The comparator's decision enters the logic through a kit inverter.
Xtuned      trip_n     vss vss vdd vdd tuned      sky130_fd_sc_hd__inv_1

* Analog blocks
Xbias    bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf_amp vdd vss bias
Xtuning  tune tune_n trip_n ib_tune vdd vss tuning
Xcore    in in_amp test sum sum_amp out2 vref vgf ib_csa ib_int hold hold_n
+        bias_en bias_en_n code0 code1 code2 code0_n code1_n code2_n vdd vss core
Xshaper  out2 out3 sko sko_amp ref ref_amp vref ib_sk code0 code1 code2
+        code0_n code1_n code2_n bias_en bias_en_n vdd vss shaper
Xbuffer  out3 out ib_buf bias_en bias_en_n vdd vss buffer

* Estimated wire loads
* Routes between blocks, at about 0.1 fF/um of metal 2 over their planned length
Cw_out2    out2    vss  30f
Cw_out3    out3    vss  20f
Cw_vref    vref    vss  40f
Cw_vgf     vgf     vss  30f
Cw_ib_csa  ib_csa  vss  20f
Cw_ib_int  ib_int  vss  20f
Cw_ib_sk   ib_sk   vss  20f
Cw_ib_buf  ib_buf  vss  20f
Cw_ib_tune ib_tune vss  20f
Cw_out     out     vss  50f

.ends channel_open
