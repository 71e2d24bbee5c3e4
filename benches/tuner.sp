* tuner: bias, tuning replica and sequencer, for the code of a deck
* =============================================================================
* tuner.sp  Tuning fixture with the RTL sequencer
* =============================================================================

* The RTL sequencer in d_cosim with the bias block and the tuning block as
* the channel wires them, every bias output loaded by a diode as its block
* loads it. A deck keeps it to one transient, because the co-simulation
* cannot start again for a second analysis.
.subckt tuner clk rst_n en code0 code1 code2 ready vdd vss
Xsequencer  clk rst_n en tuned hold bias_en_i tune_i code0 code1 code2 ready vdd vss sequencer
Rhold       hold vss 1meg

* Control drivers
Xbias_en_n  bias_en_i  vss vss vdd vdd bias_en_n  sky130_fd_sc_hd__inv_1
Xbias_en    bias_en_n  vss vss vdd vdd bias_en    sky130_fd_sc_hd__inv_1
Xtune_n     tune_i     vss vss vdd vdd tune_n     sky130_fd_sc_hd__inv_1
Xtune       tune_n     vss vss vdd vdd tune       sky130_fd_sc_hd__inv_1
Xtuned      trip_n     vss vss vdd vdd tuned      sky130_fd_sc_hd__inv_1

* Bias and replica
Xbias       bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd vss bias
Xtuning     tune tune_n trip_n ib_tune vdd vss tuning

* Loads
XLc  ib_csa ib_csa vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLi  ib_int ib_int vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLs  ib_sk  ib_sk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb  ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvref vref vss 1p
Cvgf  vgf  vss 1p
.ends tuner
