* MUDEX bias block
*------------------------------------------------------------------------------
* bias.sp  Beta-multiplier bias, reference lines, start-up
*------------------------------------------------------------------------------

.subckt bias bias_en bias_en_n ib_csa ib_int ib_sk ib_buf ib_tune vref vgf vgf_amp vdd vss

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------
XMn1  ndrain1  ngate     vss     vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6  $ near weak inversion at 5 uA, so dVgs is nearly PTAT
XMn2a ndrain2  ngate     nsrc    vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6  $ four copies of XMn1 give K = 4
XMn2b ndrain2  ngate     nsrc    vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6
XMn2c ndrain2  ngate     nsrc    vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6
XMn2d ndrain2  ngate     nsrc    vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6
XRc1  nsrc     core1     vss          sky130_fd_pr__res_high_po_0p35  l=4  $ two segments set 5 uA at tt
XRc2  core1    vss       vss          sky130_fd_pr__res_high_po_0p35  l=4
XMc1  ngate    cascode   ndrain1 vss  sky130_fd_pr__nfet_01v8     w=10      l=1       ad=2.9    as=2.9    pd=20.58  ps=20.58  $ holds XMn1 at the same Vds as XMn2
XMc2  pgate    cascode   ndrain2 vss  sky130_fd_pr__nfet_01v8     w=10      l=1       ad=2.9    as=2.9    pd=20.58  ps=20.58  $ shields XMn2 from vdd, leaves 0.4 % per 100 mV
XMcp  cascode  pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2       l=4       ad=0.58   as=0.58   pd=4.58   ps=4.58  $ quarter of XMp3, 1.25 uA
XMcn  cascode  cascode   vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=8       ad=0.29   as=0.29   pd=2.58   ps=2.58  $ narrow and long, Vgs about 0.2 V above XMc1
XMp3  pgate    pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ lvt keeps pgate high at ss_cold, L 4 for output resistance
XMp4  ngate    pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matches XMp3

*------------------------------------------------------------------------------
* Output currents
*------------------------------------------------------------------------------
XMoc  ib_csa   pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of XMp3, 1:1
XMoi  ib_int   pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of XMp3, 1:1
XMos  ib_sk    pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of XMp3, 1:1
XMob  ib_buf   pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of XMp3, 1:1
XMot  ib_tune  pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ copy of XMp3, 1:1

*------------------------------------------------------------------------------
* vref replica
*------------------------------------------------------------------------------
XMvr  vreplica vreplica  vdd     vdd  sky130_fd_pr__pfet_01v8     w=11.65   l=0.5     ad=3.379  as=3.379  pd=23.88  ps=23.88  $ input device density at 5.25 uA, the sink and the filter trickle
XMnvr vsink    ngate     vss     vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6  $ copy of XMn1, 1:1
XMc3  vreplica cascode   vsink   vss  sky130_fd_pr__nfet_01v8     w=10      l=1       ad=2.9    as=2.9    pd=20.58  ps=20.58  $ same Vds as XMn1, removes 9 % DIBL error

*------------------------------------------------------------------------------
* vref filter
*------------------------------------------------------------------------------
* The replica passes the noise of the beta multiplier, and the integrator
* raises vref noise by 1 + N Cf / Ci, so vref is filtered below 50 Hz. Each
* filter device is held in weak inversion by a replica on a 250 nA trickle,
* which gives 180 to 730 Mohm each over the corners.
XVt   vfilter  ngate     vss     vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58  $ one finger of XMn1, 250 nA
XVr   vfilter  vfilter   vreplica vreplica sky130_fd_pr__pfet_01v8_lvt w=20      l=0.5     nf=4      ad=2.9    as=4.35   pd=21.16  ps=31.74  $ weak inversion, 1600 times the W/L of one filter device
XVf1  vmid     vfilter   vreplica vreplica sky130_fd_pr__pfet_01v8_lvt w=0.5     l=20      ad=0.145  as=0.145  pd=1.58   ps=1.58  $ long, high resistance
XVf2  vref     vfilter   vmid    vreplica sky130_fd_pr__pfet_01v8_lvt w=0.5     l=20      ad=0.145  as=0.145  pd=1.58   ps=1.58  $ long, high resistance
XVc1  vdd      vref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF, inverted at the Vsg of the input device
XVc2  vdd      vref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF
XVc3  vdd      vref      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=20      l=20      ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 3.4 pF

* The bias block sees no hold, so a timer bypasses the filter until 12 to
* 27 us after the bias starts. Its ramp runs from a bias copy and is reset
* asleep.
XDc   settle   pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5     l=20      ad=0.145  as=0.145  pd=1.58   ps=1.58  $ 50 to 120 nA from the pgate line
XDcap settle   vss       sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8  $ 1.7 pF, to vss so that a supply ramp leaves the timer at zero
XDr   settle   bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ timer reset asleep
XDip  bypass   settle    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42    l=2       ad=0.122  as=0.122  pd=1.42   ps=1.42  $ long, limits the current while the ramp crosses
XDin  bypass   settle    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42    l=2       ad=0.122  as=0.122  pd=1.42   ps=1.42  $ long, limits the current while the ramp crosses
XDop  bypass_n bypass    vdd     vdd  sky130_fd_pr__pfet_01v8     w=1       l=0.15    ad=0.29   as=0.29   pd=2.58   ps=2.58  $ minimum inverter
XDon  bypass_n bypass    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42    l=0.15    ad=0.122  as=0.122  pd=1.42   ps=1.42  $ minimum inverter
XVbn  vreplica bypass    vref    vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ ties the filter to the replica while the bias starts
XVbp  vreplica bypass_n  vref    vdd  sky130_fd_pr__pfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ ties the filter to the replica while the bias starts

*------------------------------------------------------------------------------
* vgf offset node
*------------------------------------------------------------------------------
* vtop sits one resistor drop above a second vref replica. The drop is the
* reference current times a resistor ratio, so it is set by the core's dVgs.
XMpr  vtop     rgate     vdd     vdd  sky130_fd_pr__pfet_01v8     w=5.55    l=0.5     ad=1.609  as=1.609  pd=11.68  ps=11.68  $ half of XMvr at half the current
XRo1  vtop     drop1     vss          sky130_fd_pr__res_high_po_0p35  l=4  $ 24 segments set 0.31 V at tt, so Mf leaves deep triode at 10 pA
XRo2  drop1    drop2     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo3  drop2    drop3     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo4  drop3    drop4     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo5  drop4    drop5     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo6  drop5    drop6     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo7  drop6    drop7     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo8  drop7    drop8     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo9  drop8    drop9     vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo10 drop9    drop10    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo11 drop10   drop11    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo12 drop11   drop12    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo13 drop12   drop13    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo14 drop13   drop14    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo15 drop14   drop15    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo16 drop15   drop16    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo17 drop16   drop17    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo18 drop17   drop18    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo19 drop18   drop19    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo20 drop19   drop20    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo21 drop20   drop21    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo22 drop21   drop22    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo23 drop22   drop23    vss          sky130_fd_pr__res_high_po_0p35  l=4
XRo24 drop23   rgate     vss          sky130_fd_pr__res_high_po_0p35  l=4
XMnr  rsink    ngate     vss     vss  sky130_fd_pr__nfet_01v8     w=20      l=2       nf=10     ad=5.8    as=5.8    pd=45.8   ps=45.8  $ half of XMn1
XMc4  rgate    cascode   rsink   vss  sky130_fd_pr__nfet_01v8     w=5       l=1       ad=1.45   as=1.45   pd=10.58  ps=10.58  $ half of XMc3
XTp   vtop     bias_en_n usrc    vdd  sky130_fd_pr__pfet_01v8_lvt w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ passes 16 nA with under 1 mV drop
XTn   vtop     bias_en   usrc    vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ helps XTp when vtop is low

*------------------------------------------------------------------------------
* Reset unit replicas
*------------------------------------------------------------------------------
XU1   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58 $ reset unit, 8 in parallel, body at its source like the array
XU2   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XU3   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XU4   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XU5   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XU6   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XU7   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XU8   vgfr     vgfr      usrc    usrc sky130_fd_pr__pfet_01v8_lvt w=6       l=20      ad=1.74   as=1.74   pd=12.58  ps=12.58
XK01  vgfr     ngate     stack1  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58  $ one finger of XMn1, 16 in series sink 5 uA / 320
XK02  stack1   ngate     stack2  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK03  stack2   ngate     stack3  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK04  stack3   ngate     stack4  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK05  stack4   ngate     stack5  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK06  stack5   ngate     stack6  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK07  stack6   ngate     stack7  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK08  stack7   ngate     stack8  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK09  stack8   ngate     stack9  vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK10  stack9   ngate     stack10 vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK11  stack10  ngate     stack11 vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK12  stack11  ngate     stack12 vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK13  stack12  ngate     stack13 vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK14  stack13  ngate     stack14 vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK15  stack14  ngate     stack15 vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58
XK16  stack15  ngate     vss     vss  sky130_fd_pr__nfet_01v8     w=2       l=2       ad=0.58   as=0.58   pd=4.58   ps=4.58

*------------------------------------------------------------------------------
* vgf buffer
*------------------------------------------------------------------------------
* The replica node settles in microseconds only from below, and vgf must
* start from vdd, so a follower drives the reset array's gates.
XBt   btail    pgate     vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=4       l=4       ad=1.16   as=1.16   pd=8.58   ps=8.58  $ half of XMp3, 2.5 uA tail
XBp1  bmirror  vgfr      btail   vdd  sky130_fd_pr__pfet_01v8_lvt w=4       l=4       ad=1.16   as=1.16   pd=8.58   ps=8.58  $ lvt pair accepts inputs down to 0 V
XBp2  vgf      vgf_amp   btail   vdd  sky130_fd_pr__pfet_01v8_lvt w=4       l=4       ad=1.16   as=1.16   pd=8.58   ps=8.58  $ matches XBp1
XBn1  bmirror  bmirror   vss     vss  sky130_fd_pr__nfet_01v8     w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ wide for vgf near 0 V at ss_cold, L 4 for DIBL
XBn2  vgf      bmirror   vss     vss  sky130_fd_pr__nfet_01v8     w=8       l=4       ad=2.32   as=2.32   pd=16.58  ps=16.58  $ matches XBn1

*------------------------------------------------------------------------------
* Enable
*------------------------------------------------------------------------------
XEp   pgate    bias_en   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ off rail for every PMOS mirror
XEn   ngate    bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ off rail for every NMOS mirror
XEvr  vreplica bias_en   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ vref to vdd asleep
XEvg  vgf      bias_en   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ vgf to vdd asleep
XErg  rgate    bias_en   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ holds XMpr off
XEur  vgfr     bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ replica node starts low
XEoc  ib_csa   bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ output lines to vss asleep
XEoi  ib_int   bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58
XEos  ib_sk    bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58
XEob  ib_buf   bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58
XEot  ib_tune  bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
XSu1  kick     bias_en_n pullup  vdd  sky130_fd_pr__pfet_01v8     w=0.42    l=20      ad=0.122  as=0.122  pd=1.42   ps=1.42  $ two in series, about 0.3 uA
XSu2  pullup   bias_en_n vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42    l=20      ad=0.122  as=0.122  pd=1.42   ps=1.42
XSd   kick     ngate     vss     vss  sky130_fd_pr__nfet_01v8     w=40      l=2       nf=20     ad=11.6   as=11.6   pd=91.6   ps=91.6  $ copy of XMn1, sinks 5 uA against the pull-up
XSo   kick     bias_en_n vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=0.5     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ holds kick low asleep
XSk   pgate    kick      vss     vss  sky130_fd_pr__nfet_01v8     w=1       l=1       ad=0.29   as=0.29   pd=2.58   ps=2.58  $ pulls pgate down until the core conducts

.ends bias
