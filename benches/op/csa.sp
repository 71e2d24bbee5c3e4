* MUDEX charge amplifier operating point
*-------------------------------------------------------------------------------
* csa.sp  Operating point of csa and reset with ideal neighbours
*-------------------------------------------------------------------------------

.param ileak = 10p

*-------------------------------------------------------------------------------
* Supplies and controls
*-------------------------------------------------------------------------------

vsupply     vdd       0       {vdd}
vground     vss       0       0
vbias_en    bias_en   0       {vdd}
vbias_en_n  bias_en_n 0       0
vhold       hold      0       0
vhold_n     hold_n    0       {vdd}
ibias       vdd       ib_csa  5u

*-------------------------------------------------------------------------------
* Device under test
*-------------------------------------------------------------------------------

xcsa        in in test out1 ib_csa hold hold_n bias_en bias_en_n vdd vss  csa
xreset      out1 in sum vgf vdd vss                                   reset

*-------------------------------------------------------------------------------
* Pixel, test input and pole-zero load
*-------------------------------------------------------------------------------

cpixel      in        0       5p
ileak       in        0       {ileak}
vtest       test      0       0
cpz         out1      sum     6p

* integrator input held at vref, which follows the CSA input
evref       vref      0       in      0       1
esum        sum       0       vref    0       1

*-------------------------------------------------------------------------------
* vgf from a replica unit
*-------------------------------------------------------------------------------

* The replica gate is grounded and 2 nA is forced into its source, so the
* source rises by Vsg. The drain follows the source so that Vsd is 140 mV, and
* the body sits at the source as in the array.
ireplica    vdd       replica_s   2n
breplica_d  replica_d 0       v = v(replica_s) - 0.14
xreplica    replica_d 0       replica_s replica_s  sky130_fd_pr__pfet_01v8_lvt w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
bvgf        vgf       0       v = v(vref) + 0.14 - v(replica_s)

*-------------------------------------------------------------------------------
* Analysis
*-------------------------------------------------------------------------------

.control
set width = 250
op
echo "leakage 10 pA"
print v(in) v(out1) v(sum) v(vref) v(vgf) v(test) v(ib_csa)
print v(xcsa.fold) v(xcsa.load) v(xcsa.casc_n) v(xcsa.casc_bias) v(xcsa.casc_p) v(xcsa.sink_gate) v(xcsa.load_gate) v(xcsa.bias_p)
print v(out1)-v(in) i(vsupply)
show m : id vgs vds vth vdsat gm gds

alter ileak dc = 2n
op
echo "leakage 2 nA"
print v(in) v(out1) v(sum) v(vref) v(vgf) v(test) v(ib_csa)
print v(xcsa.fold) v(xcsa.load) v(xcsa.casc_n) v(xcsa.casc_bias) v(xcsa.casc_p) v(xcsa.sink_gate) v(xcsa.load_gate) v(xcsa.bias_p)
print v(out1)-v(in) i(vsupply)
show m : id vgs vds vth vdsat gm gds
.endc

.end
