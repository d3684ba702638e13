* ==============================================================
* delay.sp   SEN to DOUT of a weak read against an offset
* ==============================================================
.include $ROOT/benches/harness.inc

* alternating mode: one read from sleep, then eight back to back
* Read 4 returns 0 (word 0) right after a read of 1, at the sequencer's
* own 2.5 ns from WL and CL to SEN.
vm1 mode1 0 {vdd}
vm0 mode0 0 0
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 {vdd}

* opposing current at BLB while word 0 (holding 0) is read
* The read of 0 was the weaker polarity of the first circuit and is still
* the one timed; the measured mean now changes sign between corners.
* ioffset is the worst-case offset that the rows offset_mean and
* offset_sigma allow, 1 + 6 x 1.5 = 10 uA. It lies above the largest
* measured mean plus six sigma of the extracted core, 7.7 uA at fs_cold
* (mean 0.14 uA, sigma 1.26 uA, 30 samples, signoff sim 2026-12-25).
* An offset draws no current from an idle column, so ioffset follows
* WL0 and does not load the clamp. ileak is
* the leakage of fifteen cells at ff_hot (cell bench, 0.05 nA), rounded
* up; they hold 1 and leak on BLB.
bopp xdut.blb 0 i = {ileak} + {ioffset} * max(0, min(1, v(wl0) / {vdd}))
.param ioffset = 10u
.param ileak   = 0.1n

* awake rail, DOUT low
.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sen) v(cl) v(exp) v(dout)
+ v(xdut.xlat.seni) v(xdut.xlat.a) v(xdut.xlat.ab) v(xdut.out) v(xdut.outb)
+ v(xdut.xout.d) v(xdut.xout.db)
tran 20p 60n
wrdata delay.dat v(sen) v(cl) v(exp) v(dout)

* stage nodes, in the order of the measure's stage file
wrdata stages.dat v(sen) v(xdut.xlat.seni) v(xdut.xlat.a) v(xdut.xlat.ab) v(xdut.out)
+ v(xdut.outb) v(xdut.xout.d) v(xdut.xout.db) v(dout)
.endc
.end
