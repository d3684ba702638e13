* ==============================================================
* cell.sp   Cell read current, column leakage and load ratio
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* read path reading word 0, to find the sensing voltage and load current
vwl0 wl0s 0 pwl(0 0 1n 0 1.05n {vdd})
rwl0 wl0s wl0 100
vcl  cls  0 pwl(0 0 1n 0 1.05n {vdd})
rcl  cls  cl 100
vsl  sleep 0 0
vsen sen   0 0
vwe  we    0 0
vdin din   0 0
xdut wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cl we din sen sleep dout vdda vdd vss vssa readpath
cdout dout 0 5f

* column alone, bit lines held at the sensing voltage
* Word 0 holds 1 and reads on BLB; the other fifteen hold 0 and leak
* onto BL, against the read.
vbl  bl  0 1
vblb blb 0 1
vwlc wlc 0 {vdd}
xcol wlc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb vdda vss column

.ic v(xdut.xcol.xc0.q)={vdd} v(xdut.xcol.xc0.qb)=0 v(xdut.vvdd)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0  v(xcol.xc1.qb)={vdd}  v(xcol.xc2.q)=0  v(xcol.xc2.qb)={vdd}
.ic v(xcol.xc3.q)=0  v(xcol.xc3.qb)={vdd}  v(xcol.xc4.q)=0  v(xcol.xc4.qb)={vdd}
.ic v(xcol.xc5.q)=0  v(xcol.xc5.qb)={vdd}  v(xcol.xc6.q)=0  v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0  v(xcol.xc7.qb)={vdd}  v(xcol.xc8.q)=0  v(xcol.xc8.qb)={vdd}
.ic v(xcol.xc9.q)=0  v(xcol.xc9.qb)={vdd}  v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd}
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd} v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd}
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

.control
set num_threads=1
save v(xdut.bl) v(xdut.blb) i(vbl) i(vblb)
+ @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsel.xla2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsel.xla3.msky130_fd_pr__pfet_01v8[id]

* read point of the whole path
tran 10p 30n
meas tran vsense find v(xdut.blb) at=29n
meas tran ila1 find @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[id] at=29n
meas tran ila2 find @m.xdut.xsel.xla2.msky130_fd_pr__pfet_01v8[id] at=29n
meas tran ila3 find @m.xdut.xsel.xla3.msky130_fd_pr__pfet_01v8[id] at=29n
let iload = abs(ila1) + abs(ila2) + abs(ila3)

* column at that voltage
alter vbl  dc = tran1.vsense
alter vblb dc = tran1.vsense
tran 10p 30n
meas tran iread find i(vblb) at=29n

* unselected cells alone
* With word 0 on, its high side feeds BL through its pull-up, so the
* fifteen cells' leakage is taken with every word line low.
alter vwlc dc = 0
tran 10p 30n
meas tran ileak find i(vbl) at=29n
let read_ua   = -tran2.iread * 1e6
let leak15_na = -ileak * 1e9
let load_ua   = tran1.iload * 1e6
let ratio     = tran1.iload / (-tran2.iread)
let sense_mv  = tran1.vsense * 1000
echo "read_ua = $&read_ua"
echo "leak15_na = $&leak15_na"
echo "load_ua = $&load_ua"
echo "load_ratio = $&ratio"
echo "sense_level_mv = $&sense_mv"
.endc
.end
