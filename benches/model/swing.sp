* model_swing: output against a DC level at out2, for the model's floor
* =============================================================================
* swing.sp  Shaper and buffer swing for the model fit
* =============================================================================

.include benches/fixtures.sp

.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4)}

Vdd       vdd       0 {vdd}
Ven       bias_en   0 {vdd}
Ven_n     bias_en_n 0 0
Vcode0    code0     0 {vdd * bit0}
Vcode1    code1     0 {vdd * bit1}
Vcode2    code2     0 {vdd * bit2}
Vcode0_n  code0_n   0 {vdd * (1 - bit0)}
Vcode1_n  code1_n   0 {vdd * (1 - bit1)}
Vcode2_n  code2_n   0 {vdd * (1 - bit2)}

Vout2   out2 0 0.6
Xbias   bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd 0 bias
Xshaper out2 out3 sko sko ref ref vref ib_sk code0 code1 code2
+       code0_n code1_n code2_n bias_en bias_en_n vdd 0 shaper
Xbuffer out3 out ib_buf bias_en bias_en_n vdd 0 buffer
Cload   out 0 2p

XLc  ib_csa  ib_csa  0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLi  ib_int  ib_int  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLt  ib_tune ib_tune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc vout2 0 1.2 0.1
let floor_v = vecmin(v(out))
echo "floor_v = $&floor_v"
.endc

.end
