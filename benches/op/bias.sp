* MUDEX bias operating point
*------------------------------------------------------------------------------
* bias.sp  Bias block operating point with its loads
*------------------------------------------------------------------------------

Vsupply      vdd       0          {vdd}
Ven          bias_en   0          {vdd}
Ven_n        bias_en_n 0          0

xbias        bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd 0 bias

*------------------------------------------------------------------------------
* Loads
*------------------------------------------------------------------------------
XLc          ib_csa    ib_csa     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLi          ib_int    ib_int     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLs          ib_sk     ib_sk      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLb          ib_buf    ib_buf     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt          ib_tune   ib_tune    0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XCr          vref      0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg          vgf       0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.control
op

* node voltages
print all

* device regions
show m : id vgs vds vth vdsat gm

* reference lines
let offset_mv = (v(xbias.vtop) - v(vref)) / 1m
let idd_ua    = -i(vsupply) / 1u
print offset_mv idd_ua
.endc

.end
