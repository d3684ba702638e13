* ==============================================================
* header.sp   Virtual rail rising from 0 V after SLEEP falls
* ==============================================================
.param t_cl = 100n
.param t_sen = 100n
.param t_wake = 1n
.include $ROOT/benches/core/top.inc

* as after reset: virtual rail and latch nodes at 0 V
.ic v(xdut.vvdd)=0 v(xdut.xlat.a)=0 v(xdut.xlat.ab)=0
.ic v(xdut.out)=0 v(xdut.outb)=0
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}
.ic v(xdut.xhdr.sb)=0 v(xdut.xhdr.gate)={vdd}

.control
set num_threads=1
tran 10p 8n
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.95
meas tran t_sleep when v(sleep)=$&half fall=1
meas tran t_rail when v(xdut.vvdd)=$&high rise=1
let rise = (t_rail - t_sleep) * 1e9
echo "rise_ns = $&rise"
.endc
.end
