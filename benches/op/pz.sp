* pz operating point
*-------------------------------------------------------------------------------
* pz.sp  Operating point of the pole-zero stage
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Supplies and controls
*-------------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vss   vss  0  0
Vhigh high 0  {vdd}
Vlow  low  0  0

*-------------------------------------------------------------------------------
* Neighbours
*-------------------------------------------------------------------------------
* vref from a replica of the bias diode, so it follows the corner on its own
XMref vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=11.1 l=0.5 ad=3.2 as=3.2 pd=22.8 ps=22.8
Iref  vref 0    5u
Iint  vdd  ib_int 5u

* CSA output 0.3 V above vref, copies carrying 20 x 2 nA
Eout1 out1 shift vref 0 1
Vdv   shift 0    0.3
Icopy out1 sum  40n

*-------------------------------------------------------------------------------
* Block under test, code 3
*-------------------------------------------------------------------------------
Xpz out1 sum sum out2 vref ib_int high high low low low high high low vdd vss pz

.control
op
print all
print i(vdd)
show m : id vgs vds vth vdsat gm
.endc

.end
