* core_loop: charge amplifier loop gain of the drawn core alone
* =============================================================================
* core_loop.sp  Phase margin of the core's charge amplifier
* =============================================================================

.include benches/fixtures.sp
.include cells/bias.sp
.include cells/shaper.sp

Vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Surroundings of the core
* -----------------------------------------------------------------------------

* The channel's own bias block feeds the core, and its shaper loads out2. The
* wire loads are those that the channel puts on the lines between blocks.
Xbias    bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf vdd 0 bias
Xshaper  out2 out3 sko sko ref ref vref ib_sk code0 code1 code2
+        code0_n code1_n code2_n bias_en bias_en_n vdd 0 shaper
Xsink    ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsink_t  ib_tune ib_tune 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_out2    out2    0  30f
Cw_out3    out3    0  20f
Cw_vref    vref    0  40f
Cw_vgf     vgf     0  30f
Cw_ib_csa  ib_csa  0  20f
Cw_ib_int  ib_int  0  20f
Cw_ib_sk   ib_sk   0  20f

* Awake, hold open and the code at its centre (3), each level through the
* 1 kOhm output of a driving gate
Rhold      hold      0    1k
Rhold_n    hold_n    vdd  1k
Rbias      bias_en   vdd  1k
Rbias_n    bias_en_n 0    1k
Rcode0     code0     vdd  1k
Rcode0_n   code0_n   0    1k
Rcode1     code1     vdd  1k
Rcode1_n   code1_n   0    1k
Rcode2     code2     0    1k
Rcode2_n   code2_n   vdd  1k
Rtest      test      0    50

* -----------------------------------------------------------------------------
* Core with its loop opened at the input gate
* -----------------------------------------------------------------------------

* A series source drives the amplifier gate in_amp (y) from in (x), where the
* pixel and the feedback capacitor meet, and a shunt source feeds y.
Xpixel  x 0 pixel ileak=10p
Xcore   x y test sum sum out2 vref vgf ib_csa ib_int hold hold_n
+       bias_en bias_en_n code0 code1 code2 code0_n code1_n code2_n vdd 0 core

Vinj y x dc 0 ac 1
Iinj 0 y dc 0 ac 0

.control
save y x vinj#branch
ac dec 20 100 1g
wrdata loop_v.txt v(y) v(x)
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 100 1g
wrdata loop_i.txt i(vinj)
.endc

.end
