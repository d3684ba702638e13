* ==============================================================
* conveyor_margins.sp   Conveyor devices' margins to saturation
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice

* --------------------------------------------------------------
* Devices under test: nets and sizes
* --------------------------------------------------------------

* Magic names the extracted devices X0, X1 and so on, so each device is
* read on its labelled nets, and its saturation voltage is taken from a
* twin kit device of the schematic's size, driven at the same terminal
* voltages by unity VCVSs, which draw nothing from the circuit. Ports of
* the conveyor carry the top's names (xdut.dl), its own nets the
* instance's (xdut.xcv.sp1). A misspelt net becomes a new floating node,
* and the operating point then fails.

* P1: drain DL, gate DLB, source SP1, well VDD
ep1d tp1d 0 xdut.dl      0 1
ep1g tp1g 0 xdut.dlb     0 1
ep1s tp1s 0 xdut.xcv.sp1 0 1
ep1b tp1b 0 vdd          0 1

* P2: drain DLB, gate DL, source SP2, well VDD
ep2d tp2d 0 xdut.dlb     0 1
ep2g tp2g 0 xdut.dl      0 1
ep2s tp2s 0 xdut.xcv.sp2 0 1
ep2b tp2b 0 vdd          0 1

* N1: drain and gate DL, source SN1, body VSS
en1d tn1d 0 xdut.dl      0 1
en1g tn1g 0 xdut.dl      0 1
en1s tn1s 0 xdut.xcv.sn1 0 1
en1b tn1b 0 vss          0 1

* N2: drain and gate DLB, source SN2, body VSS
en2d tn2d 0 xdut.dlb     0 1
en2g tn2g 0 xdut.dlb     0 1
en2s tn2s 0 xdut.xcv.sn2 0 1
en2b tn2b 0 vss          0 1

* twins of P1, P2, N1 and N2, as sized in the conveyor
xtp1 tp1d tp1g tp1s tp1b sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtp2 tp2d tp2g tp2s tp2b sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtn1 tn1d tn1g tn1s tn1b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtn2 tn2d tn2g tn2s tn2b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* --------------------------------------------------------------
* Read path at its read point
* --------------------------------------------------------------

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* word 0 selected and read with CL high, latch idle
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

.ic v(xdut.xcol.xc0.q)={vdd} v(xdut.xcol.xc0.qb)=0 v(xdut.vvdd)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save tp1d tp1s tp2d tp2s tn1d tn1s tn2d tn2s
+ @m.xtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xtn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xtn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xtp1.msky130_fd_pr__pfet_01v8_lvt[id]    @m.xtp2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10p 30n

* terminal voltages on the nets, saturation voltages from the twins
let p1_drain = v(tp1d) - v(tp1s)
let p2_drain = v(tp2d) - v(tp2s)
let n1_drain = v(tn1d) - v(tn1s)
let n2_drain = v(tn2d) - v(tn2s)
meas tran p1_vds find p1_drain at=29n
meas tran p2_vds find p2_drain at=29n
meas tran n1_vds find n1_drain at=29n
meas tran n2_vds find n2_drain at=29n
meas tran p1_sat find @m.xtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=29n
meas tran p2_sat find @m.xtp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=29n
meas tran n1_sat find @m.xtn1.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=29n
meas tran n2_sat find @m.xtn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=29n
meas tran p1_id  find @m.xtp1.msky130_fd_pr__pfet_01v8_lvt[id]    at=29n
meas tran p2_id  find @m.xtp2.msky130_fd_pr__pfet_01v8_lvt[id]    at=29n

* margins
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
