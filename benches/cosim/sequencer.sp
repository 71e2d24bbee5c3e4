* sequencer: RTL sequencer in d_cosim between logic bridges
* =============================================================================
* sequencer.sp  RTL sequencer under d_cosim with its bridges
* =============================================================================

* The inputs are sampled at half the supply. Each output drives the channel
* through the 1 kOhm of a small gate, with 1 ns edges.
.subckt sequencer clk rst_n en tuned hold bias_en tune code0 code1 code2 ready vdd vss
Ainputs   [tuned en rst_n clk] [d_tuned d_en d_rst_n d_clk] to_logic
Asequence [d_tuned d_en d_rst_n d_clk] [d_tune d_ready d_code2 d_code1 d_code0 d_bias_en d_hold] rtl
Aoutputs  [d_tune d_ready d_code2 d_code1 d_code0 d_bias_en d_hold]
+         [tune_o ready_o code2_o code1_o code0_o bias_en_o hold_o] to_analog
Rhold     hold_o    hold    1k
Rbias_en  bias_en_o bias_en 1k
Rtune     tune_o    tune    1k
Rcode0    code0_o   code0   1k
Rcode1    code1_o   code1   1k
Rcode2    code2_o   code2   1k
Rready    ready_o   ready   1k
Cready    ready     vss     5f
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model rtl       d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"]
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.ends sequencer
