* MUDEX bias start-up
*------------------------------------------------------------------------------
* startup.sp  Bias start-up from enable and from supply ramp
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Enable edge, supply present
*------------------------------------------------------------------------------
Vsupply_en   vdd_en    0          {vdd}
Vedge        edge      0          pwl(0 0 1u 0 1.005u {vdd})
Redge        edge      en_a       1k
XIp_a        enn_a     en_a       vdd_en   vdd_en   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XIn_a        enn_a     en_a       0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

xbias        en_a enn_a csa_a int_a sk_a buf_a tune_a vref_a vgf_a vgf_a vdd_en 0 bias

Vsense_a     csa_a     csa_load_a 0
XLc_a        csa_load_a csa_load_a 0       0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLi_a        int_a     int_a      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLs_a        sk_a      sk_a       0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLb_a        buf_a     buf_a      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt_a        tune_a    tune_a     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XCr_a        vref_a    0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg_a        vgf_a     0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35

*------------------------------------------------------------------------------
* Supply ramp of 1 us, enable tied to the supply
*------------------------------------------------------------------------------
* A power-gated column brings the supply up within a microsecond.
Vsupply_ramp vdd_ramp  0          pwl(0 0 1u 0 2u {vdd})
Rtie_b       vdd_ramp  en_b       1k
XIp_b        enn_b     en_b       vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XIn_b        enn_b     en_b       0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

xbias_ramp   en_b enn_b csa_b int_b sk_b buf_b tune_b vref_b vgf_b vgf_b vdd_ramp 0 bias

Vsense_b     csa_b     csa_load_b 0
XLc_b        csa_load_b csa_load_b 0       0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLi_b        int_b     int_b      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLs_b        sk_b      sk_b       0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLb_b        buf_b     buf_b      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt_b        tune_b    tune_b     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XCr_b        vref_b    0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg_b        vgf_b     0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35

*------------------------------------------------------------------------------
* Supply ramp of 100 us, enable tied to the supply
*------------------------------------------------------------------------------
* The start-up circuit must hold the core on while the supply creeps up. The
* time counts from the supply at 99% of its final value, at 100 us.
Vsupply_slow vdd_slow  0          pwl(0 0 1u 0 101u {vdd})
Rtie_d       vdd_slow  en_d       1k
XIp_d        enn_d     en_d       vdd_slow vdd_slow sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XIn_d        enn_d     en_d       0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

xbias_slow   en_d enn_d csa_d int_d sk_d buf_d tune_d vref_d vgf_d vgf_d vdd_slow 0 bias

Vsense_d     csa_d     csa_load_d 0
XLc_d        csa_load_d csa_load_d 0       0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLi_d        int_d     int_d      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLs_d        sk_d      sk_d       0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLb_d        buf_d     buf_d      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt_d        tune_d    tune_d     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XCr_d        vref_d    0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg_d        vgf_d     0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35

*------------------------------------------------------------------------------
* Supply ramp, enable held low
*------------------------------------------------------------------------------
Vsupply_off  vdd_off   0          pwl(0 0 1u 0 11u {vdd})
Rtie_c       0         en_c       1k
XIp_c        enn_c     en_c       vdd_off  vdd_off  sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XIn_c        enn_c     en_c       0        0        sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

xbias_off    en_c enn_c csa_c int_c sk_c buf_c tune_c vref_c vgf_c vgf_c vdd_off 0 bias

XLc_c        csa_c     csa_c      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLi_c        int_c     int_c      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLs_c        sk_c      sk_c       0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLb_c        buf_c     buf_c      0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt_c        tune_c    tune_c     0        0        sky130_fd_pr__nfet_01v8  w=2    l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XCr_c        vref_c    0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg_c        vgf_c     0          sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save i(vsense_a) i(vsense_b) i(vsense_d) i(vsupply_off) v(vref_a) v(vgf_a) v(vref_b) v(vgf_b)

* A settled mirror gate must hold within 0.1 mV to resolve 1% of its current,
* so the default relative tolerance (1 mV near vdd) is tightened. Gear is used
* because the trapezoidal rule rings sample to sample on the mirror current.
option reltol=1e-4
option method=gear
tran 5n 141u 0 10n

* final values
meas tran final_a avg i(vsense_a)    from=140u to=141u
meas tran final_b avg i(vsense_b)    from=140u to=141u
meas tran final_d avg i(vsense_d)    from=140u to=141u
meas tran idd_c   avg i(vsupply_off) from=140u to=141u

* last sample outside 1% of the final value, from the enable edge, from the
* start of the fast ramp and from the slow ramp at 99%
let outside_a     = abs(i(vsense_a) / final_a - 1) gt 0.01
let outside_b     = abs(i(vsense_b) / final_b - 1) gt 0.01
let outside_d     = abs(i(vsense_d) / final_d - 1) gt 0.01
let start_en_us   = (vecmax(outside_a * time) - 1u) / 1u
let start_ramp_us = (vecmax(outside_b * time) - 1u) / 1u
let start_slow_us = (vecmax(outside_d * time) - 100u) / 1u

* Already settled when the slow supply reaches 99% counts as no delay.
if start_slow_us < 0
  let start_slow_us = 0
end

* A copy that never started fails the row.
if final_a < 1u
  let start_en_us = 1000
end
if final_b < 1u
  let start_ramp_us = 1000
end
if final_d < 1u
  let start_slow_us = 1000
end
let start_us = start_en_us
if start_ramp_us > start_us
  let start_us = start_ramp_us
end
if start_slow_us > start_us
  let start_us = start_slow_us
end

* report
let final_en_ua  = final_a / 1u
let sleep_idd_na = abs(idd_c) / 1n
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"
echo "start_slow_us = $&start_slow_us"
echo "start_us = $&start_us"
echo "final_en_ua = $&final_en_ua"
echo "sleep_idd_na = $&sleep_idd_na"
.endc

.end
