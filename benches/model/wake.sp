* ==============================================================
* wake.sp   Sleep current, then the virtual rail's rise on waking
* ==============================================================
.include $ROOT/benches/model/core.inc

* asleep until 10 ns, then awake and idle
vsl  sleeps 0 pwl(0 {vbridge} 10n {vbridge} 10.05n 0)
vwl0 wl0s   0 0
vwl1 wl1s   0 0
vcl  cls    0 0
vsen sens   0 0
vwe  wes    0 0
vdin dins   0 0

* collapsed sleep state, as the sleep bench starts: virtual rail and
* latch at 0 V, DOUT low
.ic v(xdut.vvdd)=0 v(xdut.xlat.a)=0 v(xdut.xlat.ab)=0
.ic v(xdut.xhdr.sb)=0 v(xdut.xhdr.gate)={vdd}
.ic v(xdut.out)=0 v(xdut.outb)=0
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save i(vdd) i(vdda) i(vssa) v(sleep) v(xdut.vvdd) v(vdd)
tran 20p 16n

* read-path current as the sleep bench takes it: I(VDD) + I(VDDA) less
* what leaves the column through its own ground VSSA
* It settles within the first nanoseconds of the collapsed state.
let ipath = -i(vdd) - i(vdda) - i(vssa)
meas tran iavg avg ipath from=5n to=10n
let sleep_na = iavg * 1e9
echo "sleep_na = $&sleep_na"

* VVDD to 95% of VDD after SLEEP falls
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.95
meas tran t_sleep when v(sleep)=$&half fall=1
meas tran t_rail when v(xdut.vvdd)=$&high rise=1
let rail_ns = (t_rail - t_sleep) * 1e9
echo "rail_ns = $&rail_ns"
.endc
.end
