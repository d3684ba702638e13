* ==============================================================
* latch.sp   Current latch resolving a weak read after SEN
* ==============================================================
.param t_cl = 1n
.param t_sen = 3.5n
.param t_wake = 0

* Word 1 reads 1 against the opposing current of the delay bench, so
* the latch resolves the cell current less 10.1 uA.
.include $ROOT/benches/core/top.inc
iopp xdut.bl 0 dc 10.1u

.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
tran 10p 8n
let half = v(vdd)[0] / 2
meas tran t_sen when v(sen)=$&half rise=1
meas tran t_out when v(xdut.out)=$&half rise=1
let resolve = (t_out - t_sen) * 1e9
echo "resolve_ns = $&resolve"
.endc
.end
