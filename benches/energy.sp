* ==============================================================
* energy.sp   Energy per read at 100 MHz, alternating data
* ==============================================================
.include $ROOT/benches/harness.inc

* alternating mode: one read from sleep, then eight back to back
vm1 mode1 0 {vdd}
vm0 mode0 0 0
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 {vdd}

* awake rail, DOUT low
.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save i(vdd) i(vdda) v(cl) v(vdd)
tran 20p 120n

* from the edge that starts the second read, eight reads of 10 ns
let clnorm = v(cl) / v(vdd)
meas tran tcl when clnorm=0.5 rise=2
let tstart = tcl - 2.5n
let tstop  = tstart + 80n
let ptotal = -(i(vdd) + i(vdda)) * v(vdd)
let pcore  = -i(vdd) * v(vdd)
let parray = -i(vdda) * v(vdd)
meas tran etotal integ ptotal from=tstart to=tstop
meas tran ecore  integ pcore  from=tstart to=tstop
meas tran earray integ parray from=tstart to=tstop
let read_pj  = etotal / 8 * 1e12
let vdd_pj   = ecore / 8 * 1e12
let vdda_pj  = earray / 8 * 1e12
echo "read_pj = $&read_pj"
echo "vdd_share_pj = $&vdd_pj"
echo "vdda_share_pj = $&vdda_pj"
.endc
.end
