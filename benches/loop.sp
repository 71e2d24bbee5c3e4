* loop: loop gain of every feedback amplifier by double injection
* =============================================================================
* loop.sp  Phase margins of the channel's feedback loops
* =============================================================================

.include benches/fixtures.sp
.include cells/channel.sp

Vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Opened channel
* -----------------------------------------------------------------------------

* A whole channel with its pixel, loads and static controls, whose loops are
* opened or joined by its instance.
.subckt opened in in_amp sum sum_amp sko sko_amp ref ref_amp vgf vgf_amp vdd vss
+ ileak=10p hold=0
Xpixel   in vss pixel ileak={ileak}
Xlevels  hold_i bias_en_i tune_i vdd vss awake hold={hold}
Xcode    code0_i code1_i code2_i vdd vss code_levels
Xchannel in test out hold_i bias_en_i tune_i code0_i code1_i code2_i tuned
+        in_amp sum sum_amp sko sko_amp ref ref_amp vgf vgf_amp vdd vss channel_open
Rtest    test vss 50
Cload    out vss 2p
.ends opened

* -----------------------------------------------------------------------------
* One loop opened in each copy
* -----------------------------------------------------------------------------

* Each loop is opened with a series source from the side x that drives the
* opening to the side y that it feeds, and a shunt source into y. Most loops
* open at their amplifier's input gate (y). The Sallen-Key loop opens at its
* amplifier's output (x). The order of the copies is the order in which the
* loop measurement reads them.
Xcsa_low  x1 y1 s1 s1 f1 f1 r1 r1 g1 g1 vdd 0 opened ileak=10p
Xcsa_high x2 y2 s2 s2 f2 f2 r2 r2 g2 g2 vdd 0 opened ileak=2n
Xcsa_hold x3 y3 s3 s3 f3 f3 r3 r3 g3 g3 vdd 0 opened ileak=10p hold=1
Xint      i4 i4 x4 y4 f4 f4 r4 r4 g4 g4 vdd 0 opened
Xsk       i5 i5 s5 s5 y5 x5 r5 r5 g5 g5 vdd 0 opened
Xref      i6 i6 s6 s6 f6 f6 x6 y6 g6 g6 vdd 0 opened
Xvgf      i7 i7 s7 s7 f7 f7 r7 r7 x7 y7 vdd 0 opened

Vinj1 y1 x1 dc 0 ac 1
Vinj2 y2 x2 dc 0 ac 1
Vinj3 y3 x3 dc 0 ac 1
Vinj4 y4 x4 dc 0 ac 1
Vinj5 y5 x5 dc 0 ac 1
Vinj6 y6 x6 dc 0 ac 1
Vinj7 y7 x7 dc 0 ac 1
Iinj1 0 y1 dc 0 ac 0
Iinj2 0 y2 dc 0 ac 0
Iinj3 0 y3 dc 0 ac 0
Iinj4 0 y4 dc 0 ac 0
Iinj5 0 y5 dc 0 ac 0
Iinj6 0 y6 dc 0 ac 0
Iinj7 0 y7 dc 0 ac 0

* The sweep starts at 0.01 Hz, where every loop gain is flat, because the
* charge amplifier's loop at 2 nA passes -90 degrees near 100 Hz and the
* integrator's leads by more than 90 degrees at 10 Hz at some corners, and the
* phase at the lowest frequency gives the sign of the feedback.
* KLU factors the matrix faster than the default solver, with the same
* figures (a fifth faster on the leak deck). .noise stays on the default,
* which KLU breaks.
.option klu

.control
save y1 x1 y2 x2 y3 x3 y4 x4 y5 x5 y6 x6 y7 x7
+ vinj1#branch vinj2#branch vinj3#branch vinj4#branch vinj5#branch vinj6#branch vinj7#branch
ac dec 20 0.01 1g
wrdata loop_v.txt v(y1) v(x1) v(y2) v(x2) v(y3) v(x3) v(y4) v(x4) v(y5) v(x5) v(y6) v(x6) v(y7) v(x7)
alter vinj1 acmag=0
alter vinj2 acmag=0
alter vinj3 acmag=0
alter vinj4 acmag=0
alter vinj5 acmag=0
alter vinj6 acmag=0
alter vinj7 acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
alter iinj3 acmag=1
alter iinj4 acmag=1
alter iinj5 acmag=1
alter iinj6 acmag=1
alter iinj7 acmag=1
ac dec 20 0.01 1g
wrdata loop_i.txt i(vinj1) i(vinj2) i(vinj3) i(vinj4) i(vinj5) i(vinj6) i(vinj7)
.endc

.end
