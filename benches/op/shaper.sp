* shaper and buffer operating point
*-------------------------------------------------------------------------------
* shaper.sp  Operating point of the shaper and buffer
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
Isk   vdd  ib_sk  5u
Ibuf  vdd  ib_buf 5u

* Integrator output at its 2 nA baseline, 20 x 2 nA x 1.15 MOhm below vref
Eout2 out2 shift vref 0 1
Vdv   shift 0    -0.046

*-------------------------------------------------------------------------------
* Blocks under test, code 3
*-------------------------------------------------------------------------------
Xsk   out2 out3 sko sko ref ref vref ib_sk high high low low low high high low vdd vss shaper
Xbuf  out3 out ib_buf high low vdd vss buffer
Cload out  0    2p

.control
op
print all
print i(vdd)
show m : id vgs vds vth vdsat gm
.endc

.end
