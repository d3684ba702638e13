* ==============================================================
* read.sp   Whole read path: write, read back, invert, read back
* ==============================================================
.include $ROOT/benches/harness.inc

* pattern mode, wait of one cycle
vm1 mode1 0 0
vm0 mode0 0 0
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 {vdd}

* start as after reset: rail collapsed, every cell holding the inverse
* of what is written first, DOUT low
.include $ROOT/benches/preset_inverse.inc
.ic v(xdut.vvdd)=0 v(xdut.xlat.a)=0 v(xdut.xlat.ab)=0
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sen) v(cl) v(exp) v(dout) v(xdut.bl) v(xdut.blb)
tran 20p 660n
wrdata read.dat v(sen) v(cl) v(exp) v(dout) v(xdut.bl) v(xdut.blb)
.endc
.end
