* ==============================================================
* replica_start.sp   VB on waking against its settled value
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* SLEEP falls at 2 ns and CL rises 2.5 ns later, as in a read at a wait
* of 0; the word lines stay low
* The first CL edge ends the wake boost, so the settled value is taken
* with the boost off.
vsl  sls  0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rsl  sls  sleep 100
vcl  cls  0 pwl(0 0 4.5n 0 4.55n {vdd} 9.5n {vdd} 9.55n 0)
rcl  cls  cl 100
vsen sen  0 0
vwe  we   0 0
vdin din  0 0
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cl we din sen sleep dout vdda vdd vss vssa readpath
cdout dout 0 5f

* sleep state: VB at VSS, bit lines and read lines at VDDA
.ic v(xdut.vb)=0 v(xdut.bl)={vdd} v(xdut.blb)={vdd} v(xdut.rbl)={vdd} v(xdut.rblb)={vdd}
.ic v(xdut.xcol.xc0.q)={vdd} v(xdut.xcol.xc0.qb)=0 v(xdut.vvdd)=0
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save v(xdut.vb)
tran 10p 60n

* at the first CL edge, at the SEN edge one cycle later, and settled
meas tran vb_start   find v(xdut.vb) at=4.5n
meas tran vb_sense   find v(xdut.vb) at=7n
meas tran vb_settled find v(xdut.vb) at=59n
let error_mv = (vb_start - vb_settled) * 1000
let sense_mv = (vb_sense - vb_settled) * 1000
let settled_mv = vb_settled * 1000
echo "vb_start_error_mv = $&error_mv"
echo "vb_sense_error_mv = $&sense_mv"
echo "vb_settled_mv = $&settled_mv"
.endc
.end
