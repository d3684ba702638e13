* ==============================================================
* conveyor.sp   Conveyor input resistance at the read point
* ==============================================================
.param t_cl = 1n
.param t_sen = 1
.param t_wake = 0
.include $ROOT/benches/core/top.inc

* differential test current into RBL and out of RBLB
iin  0 xdut.rbl  pwl(0 0 20n 0 20.1n 1u 40n 1u 40.1n -1u)
iout xdut.rblb 0 pwl(0 0 20n 0 20.1n 1u 40n 1u 40.1n -1u)

.ic v(xdut.vvdd)={vdd} v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
tran 20p 60n
meas tran pos_rbl  find v(xdut.rbl)  at=39n
meas tran pos_rblb find v(xdut.rblb) at=39n
meas tran neg_rbl  find v(xdut.rbl)  at=59n
meas tran neg_rblb find v(xdut.rblb) at=59n
let rin = ((pos_rbl - pos_rblb) - (neg_rbl - neg_rblb)) / 2u
echo "rin_ohm = $&rin"
.endc
.end
