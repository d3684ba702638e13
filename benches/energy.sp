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
save i(vdd) i(vdda) v(cl) v(vdd) i(vpin_cl) i(vpin_sen) i(vpin_sleep)
+ i(vpin_wl0) i(vpin_wl1) i(vpin_we) i(vpin_din)
tran 20p 120n

* from the edge that starts the second read, eight reads of 10 ns
let clnorm = v(cl) / v(vdd)
meas tran tcl when clnorm=0.5 rise=2
let tstart = tcl - 2.5n
let tstop  = tstart + 80n
let pcore  = -i(vdd) * v(vdd)
let parray = -i(vdda) * v(vdd)
meas tran ecore  integ pcore  from=tstart to=tstop
meas tran earray integ parray from=tstart to=tstop

* input pins: the charge that each driver pushes into its pin, taken
* from VDRV at the supply voltage; the pins' discharge costs nothing more
* Only the two alternating words toggle, and WE and DIN stay low.
let qcl    = (i(vpin_cl)    + abs(i(vpin_cl)))    / 2
let qsen   = (i(vpin_sen)   + abs(i(vpin_sen)))   / 2
let qsleep = (i(vpin_sleep) + abs(i(vpin_sleep))) / 2
let qwl0   = (i(vpin_wl0)   + abs(i(vpin_wl0)))   / 2
let qwl1   = (i(vpin_wl1)   + abs(i(vpin_wl1)))   / 2
let qwe    = (i(vpin_we)    + abs(i(vpin_we)))    / 2
let qdin   = (i(vpin_din)   + abs(i(vpin_din)))   / 2
let ppins  = v(vdd) * (qcl + qsen + qsleep + qwl0 + qwl1 + qwe + qdin)
meas tran epins integ ppins from=tstart to=tstop

let read_pj  = (ecore + earray + epins) / 8 * 1e12
let vdd_pj   = ecore / 8 * 1e12
let vdda_pj  = earray / 8 * 1e12
let pins_pj  = epins / 8 * 1e12
echo "read_pj = $&read_pj"
echo "vdd_share_pj = $&vdd_pj"
echo "vdda_share_pj = $&vdda_pj"
echo "pins_share_pj = $&pins_pj"
.endc
.end
