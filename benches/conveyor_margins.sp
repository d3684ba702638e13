* ==============================================================
* conveyor_margins.sp   Conveyor devices' margins to saturation
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* word 0 selected and read with CL high, latch idle
* The control block then deselects the word for a second run at balance.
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

* differential test current into RBL and out of RBLB
iin  0 xdut.rbl  pwl(0 0 30n 0 30.1n 1u 60n 1u 60.1n -1u)
iout xdut.rblb 0 pwl(0 0 30n 0 30.1n 1u 60n 1u 60.1n -1u)

.ic v(xdut.xcol.xc0.q)={vdd} v(xdut.xcol.xc0.qb)=0 v(xdut.vvdd)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save v(xdut.rbl) v(xdut.rblb) v(xdut.bl) v(xdut.blb) v(xdut.dl) v(xdut.dlb)
+ @m.xdut.xcv.xp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcv.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xcv.xp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcv.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xcv.xn1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcv.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcv.xn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcv.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xcv.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcv.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[vdsat]
tran 10p 90n

* margins to saturation at the read point, before the step
meas tran p1_vds  find @m.xdut.xcv.xp1.msky130_fd_pr__pfet_01v8_lvt[vds]   at=29n
meas tran p1_sat  find @m.xdut.xcv.xp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=29n
meas tran p2_vds  find @m.xdut.xcv.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]   at=29n
meas tran p2_sat  find @m.xdut.xcv.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=29n
meas tran n1_vds  find @m.xdut.xcv.xn1.msky130_fd_pr__nfet_01v8_lvt[vds]   at=29n
meas tran n1_sat  find @m.xdut.xcv.xn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=29n
meas tran n2_vds  find @m.xdut.xcv.xn2.msky130_fd_pr__nfet_01v8_lvt[vds]   at=29n
meas tran n2_sat  find @m.xdut.xcv.xn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=29n
meas tran p1_id   find @m.xdut.xcv.xp1.msky130_fd_pr__pfet_01v8_lvt[id]    at=29n
meas tran p2_id   find @m.xdut.xcv.xp2.msky130_fd_pr__pfet_01v8_lvt[id]    at=29n
let margin_p1 = (abs(p1_vds) - abs(p1_sat)) * 1000
let margin_p2 = (abs(p2_vds) - abs(p2_sat)) * 1000
let margin_n1 = (abs(n1_vds) - abs(n1_sat)) * 1000
let margin_n2 = (abs(n2_vds) - abs(n2_sat)) * 1000
let i_p1 = abs(p1_id) * 1e6
let i_p2 = abs(p2_id) * 1e6
echo "p1_sat_margin_mv = $&margin_p1"
echo "p2_sat_margin_mv = $&margin_p2"
echo "n1_sat_margin_mv = $&margin_n1"
echo "n2_sat_margin_mv = $&margin_n2"
echo "p1_current_ua = $&i_p1"
echo "p2_current_ua = $&i_p2"

.endc
.end
