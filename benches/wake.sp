* ==============================================================
* wake.sp   One read from collapsed sleep at a set wait
* ==============================================================
.param bit2 = 0
.param bit1 = 0
.param bit0 = 0
.include $ROOT/benches/harness.inc

* wake mode: one read of word 1 five cycles after reset, then sleep
* wake_wait comes in from wait2 to wait0 as 0 or 1 (.param by the runner)
vm1 mode1 0 0
vm0 mode0 0 {vdd}
vw2 wait2 0 {bit2 * vdd}
vw1 wait1 0 {bit1 * vdd}
vw0 wait0 0 {bit0 * vdd}

* as after reset: virtual rail, latch nodes and outputs at 0 V, DOUT low,
* odd words holding 1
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
set wr_singlescale
set wr_vecnames
save v(sleep) v(sen) v(cl) v(exp) v(dout) v(xdut.vvdd) v(xdut.vb)
tran 20p 52n
wrdata wake.dat v(sleep) v(sen) v(cl) v(exp) v(dout) v(xdut.vvdd) v(xdut.vb)
.endc
.end
