* model_back: bias, shaper and buffer driven by the core's recorded out2
* =============================================================================
* back.sp  Shaper and buffer response for the model fit
* =============================================================================

.include benches/fixtures.sp

.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}

Vdd       vdd       0 {vdd}
Ven       en_l      0 {vdd}
Ven_n     en_n_l    0 0
Vcode0    code0_l   0 {vdd * bit0}
Vcode1    code1_l   0 {vdd * bit1}
Vcode2    code2_l   0 {vdd * bit2}
Vcode0_n  code0_n_l 0 {vdd * (1 - bit0)}
Vcode1_n  code1_n_l 0 {vdd * (1 - bit1)}
Vcode2_n  code2_n_l 0 {vdd * (1 - bit2)}
Ren       bias_en   en_l      1k
Ren_n     bias_en_n en_n_l    1k
Rcode0    code0     code0_l   1k
Rcode1    code1     code1_l   1k
Rcode2    code2     code2_l   1k
Rcode0_n  code0_n   code0_n_l 1k
Rcode1_n  code1_n   code1_n_l 1k
Rcode2_n  code2_n   code2_n_l 1k

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------

* out2 replays the front run's waveform (out2.txt, time and volts) through an
* ideal source, as the integrator's output stage drives it.
Aout2   %v([out2]) replay
.model replay filesource (file="out2.txt" amploffset=[0] amplscale=[1]
+                         timeoffset=0 timescale=1 timerelative=false amplstep=false)

Xbias   bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd 0 bias
Xshaper out2 out3 sko sko ref ref vref ib_sk code0 code1 code2
+       code0_n code1_n code2_n bias_en bias_en_n vdd 0 shaper
Xbuffer out3 out ib_buf bias_en bias_en_n vdd 0 buffer
Cload   out 0 2p

* The core and tuning mirrors, as diodes
XLc  ib_csa  ib_csa  0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLi  ib_int  ib_int  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLt  ib_tune ib_tune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvgf vgf 0 1p

* Wire loads of the channel on these nets
Cw_out3    out3    0 20f
Cw_out     out     0 50f
Cw_vref    vref    0 40f
Cw_ib_sk   ib_sk   0 20f
Cw_ib_buf  ib_buf  0 20f

* End of the run, as the replayed waveform
.csparam stop_time={stop}

.option klu

.control
save out out3
tran 10n $&stop_time
wrdata back.txt v(out) v(out3)
.endc

.end
