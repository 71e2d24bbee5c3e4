* model_bias: bias start from its enable edge
* =============================================================================
* bias.sp  Bias start-up time for the model fit
* =============================================================================

* The enable rises at 1 us through a small inverter's pair. The csa
* reference current is sensed into a diode load, as the core loads it.
Vdd      vdd   0 {vdd}
Vedge    edge  0 pwl(0 0 1u 0 1.005u {vdd})
Redge    edge  en  1k
XIp      en_n  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIn      en_n  en  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xbias    en en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd 0 bias

Vsense   ib_csa csa_load 0
XLc      csa_load csa_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLi      ib_int  ib_int  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLs      ib_sk   ib_sk   0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLb      ib_buf  ib_buf  0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLt      ib_tune ib_tune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cvref    vref 0 1p
Cvgf     vgf  0 1p

.option klu

.control
save i(vsense)

* A settled mirror gate must hold within 0.1 mV to resolve 1% of its
* current, so the relative tolerance is tightened, and gear keeps the
* trapezoidal rule from ringing on the mirror current.
option reltol=1e-4
option method=gear
tran 5n 21u 0 10n

meas tran final avg i(vsense) from=20u to=21u
let outside = abs(i(vsense) / final - 1) gt 0.01
let bias_start_us = (vecmax(outside * time) - 1u) / 1u
let final_ua = final / 1u
echo "bias_start_us = $&bias_start_us"
echo "final_ua = $&final_ua"
.endc

.end
