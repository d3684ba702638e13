* ==============================================================
* latch.sp   Current latch resolving a weak read after SEN
* ==============================================================
.param t_cl = 1n
.param t_sen = 3.5n
.param t_wake = 0

* Word 1 reads 1, right after waking, against the offset current of the
* delay bench. As there, the current is drawn from the bit line that the
* read leaves high, only while the word line is up, so the latch resolves
* the cell current less 10 uA and an idle column is not loaded.
.include $ROOT/benches/core/top.inc
bopp xdut.bl 0 i = {ioffset} * max(0, min(1, v(wl1) / {vdd}))
.param ioffset = 10u

.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
tran 10p 8n
let half = v(vdd)[0] / 2
meas tran t_sen  when v(sen)=$&half rise=1
meas tran t_out  when v(xdut.out)=$&half rise=1

* A may dip through half VDD with AB before the latch decides, so the
* path to DOUT starts at its last fall
meas tran t_node when v(xdut.xlat.a)=$&half fall=last
meas tran t_dout when v(dout)=$&half rise=1
let resolve = (t_out - t_sen) * 1e9
let to_dout = (t_dout - t_node) * 1e9
echo "resolve_ns = $&resolve"
echo "to_dout_ns = $&to_dout"
.endc
.end
