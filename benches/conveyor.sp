* ==============================================================
* conveyor.sp   Conveyor input resistance and saturation margins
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
* Only nets of the conveyor are probed, because Magic renames its
* devices; the column select stays schematic and keeps its device names.
save v(xdut.rbl) v(xdut.rblb) v(xdut.bl) v(xdut.blb) v(xdut.dl) v(xdut.dlb)
+ @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xsel.xpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsel.xpb.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xsel.xna.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xsel.xnb.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 90n

* read operating point, then the step either way
meas tran pos_rbl  find v(xdut.rbl)  at=59n
meas tran pos_rblb find v(xdut.rblb) at=59n
meas tran neg_rbl  find v(xdut.rbl)  at=89n
meas tran neg_rblb find v(xdut.rblb) at=89n
let rin = ((pos_rbl - pos_rblb) - (neg_rbl - neg_rblb)) / 2u
echo "rin_ohm = $&rin"

* cell current at the read point, before the step
* Both loads carry the same current, so the two read transmission gates
* differ by what the cell sinks from BLB.
meas tran pass_bl   find @m.xdut.xsel.xpa.msky130_fd_pr__pfet_01v8_lvt[id] at=29n
meas tran pass_blb  find @m.xdut.xsel.xpb.msky130_fd_pr__pfet_01v8_lvt[id] at=29n
meas tran passn_bl  find @m.xdut.xsel.xna.msky130_fd_pr__nfet_01v8_lvt[id] at=29n
meas tran passn_blb find @m.xdut.xsel.xnb.msky130_fd_pr__nfet_01v8_lvt[id] at=29n
let cell = abs(pass_bl) + abs(passn_bl) - abs(pass_blb) - abs(passn_blb)
let cell_ua = cell * 1e6
let rin_cell = rin * cell * 1000
echo "cell_ua = $&cell_ua"
echo "rin_cell_mv = $&rin_cell"

* margins to saturation at the read point, before the step
meas tran la_vds  find @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[vds]     at=29n
meas tran la_sat  find @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[vdsat]   at=29n
meas tran lb_vds  find @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[vds]     at=29n
meas tran lb_sat  find @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[vdsat]   at=29n
let margin_la = (abs(la_vds) - abs(la_sat)) * 1000
let margin_lb = (abs(lb_vds) - abs(lb_sat)) * 1000
echo "load_bl_sat_margin_mv = $&margin_la"
echo "load_blb_sat_margin_mv = $&margin_lb"

* balance: no word selected, both sides at the load current
alter @vwl0[pwl] = [ 0 0 90n 0 ]
tran 10p 90n
meas tran bal_pos_rbl  find v(xdut.rbl)  at=59n
meas tran bal_pos_rblb find v(xdut.rblb) at=59n
meas tran bal_neg_rbl  find v(xdut.rbl)  at=89n
meas tran bal_neg_rblb find v(xdut.rblb) at=89n
let rin_balance = ((bal_pos_rbl - bal_pos_rblb) - (bal_neg_rbl - bal_neg_rblb)) / 2u
echo "rin_balance_ohm = $&rin_balance"
.endc
.end
