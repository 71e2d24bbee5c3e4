* MUDEX quiet rail bench
* =============================================================================
* rail.sp  Quiet rail: level, rejection, noise, loops, currents, start-up
* =============================================================================

* -----------------------------------------------------------------------------
* Loaded rail
* -----------------------------------------------------------------------------

* Awake, with hold open. The input branch's sink sits outside, so that its
* current can be read. The charge amplifier makes 5.5 pF appear at vq. The
* vref filter capacitors hang between vq and vref, which the vref filter lets
* follow vq, so they load vq only through the route of vref.
.subckt loaded_rail vq shunt shunt_amp mirror mirror_amp trim trim_amp ib_rail pin vdd vss
Xrail    vq shunt shunt_amp mirror mirror_amp trim trim_amp ib_rail vss vdd vdd vss pin vss rail
Cinput   vq   vss  5.5p
Cfilter  vq   vref 10p
Cwire    vref vss  40f
Rfilter  vref vq   1g noisy=0
.ends loaded_rail

* A rail that wakes with its own supply, bias and input branch. The branch's
* sink copies the bias block's line through a gate of 30 pF, as the charge
* amplifier's does while hold bypasses its filter, so that the load comes up
* with the bias at every corner.
.subckt waking_rail vq pin bias_en bias_en_n hold hold_n vss iload=548u
xbias    bias_en bias_en_n line ib_rail sk buf tune vref vgf vgf pin vss bias
XLs      sk     sk     vss    vss    sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLb      buf    buf    vss    vss    sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLt      tune   tune   vss    vss    sky130_fd_pr__nfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XCr      vref   vss    sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg      vgf    vss    sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Xrail    vq s s m m t t ib_rail hold hold_n bias_en bias_en_n pin vss rail
XLref    line   line   vss    vss    sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
XLcopy   copy   line   vss    vss    sky130_fd_pr__nfet_01v8  w=2  l=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
Cgate    line   vss    30p
Vsense   pin    copy   0
* The sink lets go as vq nears vss, as the input device would.
Bload    vq     vss    I = {iload / 5u} * i(Vsense) * (1 - exp(-max(v(vq), 0) / 0.1))
Cinput   vq     vss    5.5p
.ends waking_rail

* -----------------------------------------------------------------------------
* Awake copies
* -----------------------------------------------------------------------------

* The bias block's five lines feed the five copies, each line standing in for
* the rail's own.
Vdd      vdd    0      dc {vdd} ac 1
xbias    vdd 0 ib_a ib_b ib_c ib_d ib_e vref vgf vgf vdd 0 bias
XCr      vref   0      sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCg      vgf    0      sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Full load (the input device with the replicas): level, rejection and noise
Vpin_a   vdd    pin_a  0
Xa       vq_a s_a s_a m_a m_a t_a t_a ib_a pin_a vdd 0 loaded_rail
Vload_a  vq_a   load_a 0
Iload_a  load_a 0      548u

* Lightest load
Vpin_b   vdd    pin_b  0
Xb       vq_b s_b s_b m_b m_b t_b t_b ib_b pin_b vdd 0 loaded_rail
Vload_b  vq_b   load_b 0
Iload_b  load_b 0      458u

* One loop opened in each copy, with a series source from the side x that
* drives the opening to the amplifier side y, and a shunt source into y: the
* shunt at its gate, the pass device and its copy at their gates, the trim
* device at its gate.
Xc       vq_c x1 y1 m_c m_c t_c t_c ib_c vdd vdd 0 loaded_rail
Xd       vq_d s_d s_d x2 y2 t_d t_d ib_d vdd vdd 0 loaded_rail
Xe       vq_e s_e s_e m_e m_e x3 y3 ib_e vdd vdd 0 loaded_rail
Iload_c  vq_c   0      548u
Iload_d  vq_d   0      548u
Iload_e  vq_e   0      548u
Vinj1    y1     x1     dc 0 ac 0
Vinj2    y2     x2     dc 0 ac 0
Vinj3    y3     x3     dc 0 ac 0
Iinj1    0      y1     dc 0 ac 0
Iinj2    0      y2     dc 0 ac 0
Iinj3    0      y3     dc 0 ac 0

* -----------------------------------------------------------------------------
* Asleep
* -----------------------------------------------------------------------------

* bias_en low and hold closed, with the bias block's line at vss as it leaves
* it asleep. The input device is off, so vq carries no load.
Vpin_s   vdd    pin_s  0
Xs       vq_s s_s s_s m_s m_s t_s t_s 0 vdd 0 0 vdd pin_s 0 rail
Cinput_s vq_s   0      5.5p

* -----------------------------------------------------------------------------
* Waking
* -----------------------------------------------------------------------------

* Enable edge at 1 us with the supply present; hold opens 12 us later.
Vsup_f   sup_f   0     {vdd}
Ven_f    en_f    0     pwl(0 0 1u 0 1.005u {vdd})
Venn_f   enn_f   0     pwl(0 {vdd} 1u {vdd} 1.005u 0)
Vhold_f  hold_f  0     pwl(0 {vdd} 13u {vdd} 13.005u 0)
Vholdn_f holdn_f 0     pwl(0 0 13u 0 13.005u {vdd})
Xf       vq_f sup_f en_f enn_f hold_f holdn_f 0 waking_rail

* Supply ramps of 1 us and 100 us with the enable tied to the supply. Hold
* stays closed until 12 us after the supply is up.
Vsup_g   sup_g   0     pwl(0 0 1u 0 2u {vdd})
Ren_g    sup_g   en_g  1k
Vhold_g  hold_g  0     pwl(0 0 1u 0 2u {vdd} 14u {vdd} 14.005u 0)
Vholdn_g holdn_g 0     pwl(0 0 14u 0 14.005u {vdd})
Xg       vq_g sup_g en_g 0 hold_g holdn_g 0 waking_rail

Vsup_h   sup_h   0     pwl(0 0 1u 0 101u {vdd})
Ren_h    sup_h   en_h  1k
Vhold_h  hold_h  0     pwl(0 0 1u 0 101u {vdd} 113u {vdd} 113.005u 0)
Vholdn_h holdn_h 0     pwl(0 0 113u 0 113.005u {vdd})
Xh       vq_h sup_h en_h 0 hold_h holdn_h 0 waking_rail

.control
* level
op
let vq_v          = v(vq_a)
let drop_mv       = (v(vdd) - v(vq_a)) / 1m
let vq_light_v    = v(vq_b)
let drop_light_mv = (v(vdd) - v(vq_b)) / 1m
echo "vq_v = $&vq_v"
echo "drop_mv = $&drop_mv"
echo "vq_light_v = $&vq_light_v"
echo "drop_light_mv = $&drop_light_mv"

* rejection and noise at vq, on the default solver, which .noise needs
ac dec 20 100 100meg
wrdata rejection.txt v(vq_a)
noise v(vq_a) vdd dec 20 100 10meg
setplot noise1
wrdata noise.txt onoise_spectrum

* loops, voltage injection and then current injection
alter vdd acmag=0
alter vinj1 acmag=1
alter vinj2 acmag=1
alter vinj3 acmag=1
ac dec 20 0.01 1g
wrdata loop_v.txt v(y1) v(x1) v(y2) v(x2) v(y3) v(x3)
alter vinj1 acmag=0
alter vinj2 acmag=0
alter vinj3 acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
alter iinj3 acmag=1
ac dec 20 0.01 1g
wrdata loop_i.txt i(vinj1) i(vinj2) i(vinj3)

* Currents and start-up. A settled level must hold within 0.1 mV, so the
* default relative tolerance is tightened, and Gear keeps the wake free of
* the trapezoidal rule's ringing.
save vdd vq_f vq_g vq_h vpin_a#branch vload_a#branch vpin_b#branch vload_b#branch vpin_s#branch
option reltol=1e-4
option method=gear
tran 5n 130u 0 20n

* currents at the end, the servo settled
meas tran pin_a  avg i(vpin_a)  from=125u to=130u
meas tran load_a avg i(vload_a) from=125u to=130u
meas tran pin_b  avg i(vpin_b)  from=125u to=130u
meas tran load_b avg i(vload_b) from=125u to=130u
meas tran pin_s  avg i(vpin_s)  from=120u to=130u
let control_full_ua  = (pin_a - load_a) / 1u
let control_light_ua = (pin_b - load_b) / 1u
let control_ua       = control_full_ua
if control_light_ua > control_ua
  let control_ua = control_light_ua
end
let sleep_ua = abs(pin_s) / 1u

* last sample outside 1% of the final level, from the enable edge and from
* each supply at 99% of its final value
meas tran final_f avg v(vq_f) from=125u to=130u
meas tran final_g avg v(vq_g) from=125u to=130u
meas tran final_h avg v(vq_h) from=125u to=130u
let outside_f     = abs(v(vq_f) / final_f - 1) gt 0.01
let outside_g     = abs(v(vq_g) / final_g - 1) gt 0.01
let outside_h     = abs(v(vq_h) / final_h - 1) gt 0.01
let start_en_us   = (vecmax(outside_f * time) - 1u) / 1u
let start_ramp_us = (vecmax(outside_g * time) - 1.99u) / 1u
let start_slow_us = (vecmax(outside_h * time) - 100u) / 1u

* Already settled when the supply reaches 99% counts as no delay.
if start_ramp_us < 0
  let start_ramp_us = 0
end
if start_slow_us < 0
  let start_slow_us = 0
end

* A rail that never left vdd or never came up fails.
if final_f < 1
  let start_en_us = 1000
end
if final_f > v(vdd)[0] - 0.01
  let start_en_us = 1000
end
if final_g < 1
  let start_ramp_us = 1000
end
if final_g > v(vdd)[0] - 0.01
  let start_ramp_us = 1000
end
if final_h < 1
  let start_slow_us = 1000
end
if final_h > v(vdd)[0] - 0.01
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
echo "control_full_ua = $&control_full_ua"
echo "control_light_ua = $&control_light_ua"
echo "control_ua = $&control_ua"
echo "sleep_ua = $&sleep_ua"
echo "start_en_us = $&start_en_us"
echo "start_ramp_us = $&start_ramp_us"
echo "start_slow_us = $&start_slow_us"
echo "start_us = $&start_us"
.endc

.end
