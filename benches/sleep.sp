* ==============================================================
* sleep.sp   Read-path current in sleep, array excluded
* ==============================================================
.include $ROOT/benches/harness.inc

* clock running, sequencer idle in sleep
vm1 mode1 0 {vdd}
vm0 mode0 0 {vdd}
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 0

* collapsed sleep state: virtual rail and latch at 0 V
.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)=0 v(xdut.xlat.a)=0 v(xdut.xlat.ab)=0

* SLEEP high from the first step
* The output bridges start at 0 V before the sequencer's reset reaches
* them, which would open the header for 0.2 ns and charge VVDD.
.ic v(xseq.sleep_b)={vdd} v(sleep_drv)={vdd} v(sleep)={vdd} v(xdut.xhdr.sb)=0 v(xdut.xhdr.gate)={vdd}
.ic v(xdut.out)=0 v(xdut.outb)=0
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save i(vdd) i(vdda) i(vssa) v(xdut.vvdd)
tran 50p 60n

* I(VDD) + I(VDDA) less what enters the column at VDDA, BL and BLB,
* which leaves it through its own ground VSSA
* The leakage has settled by 30 ns: at ff_hot the averages over 30 to
* 60 ns and over 100 to 200 ns agreed within 0.01%.
let ipath = -i(vdd) - i(vdda) - i(vssa)
meas tran iavg avg ipath from=30n to=60n
meas tran ivdd avg i(vdd) from=30n to=60n
meas tran ivdda avg i(vdda) from=30n to=60n
meas tran iarray avg i(vssa) from=30n to=60n
meas tran vvdd find v(xdut.vvdd) at=59n
let current = iavg * 1e9
let array = iarray * 1e9
echo "current_na = $&current"
echo "array_na = $&array"

* VDDA's share, the array's current taken out as above
let ivdda_path = -i(vdda) - i(vssa)
meas tran ishare avg ivdda_path from=30n to=60n
let vdda_share = ishare * 1e9
echo "vdda_share_na = $&vdda_share"
.endc
.end
