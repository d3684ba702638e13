* ==============================================================
* wake.sp   One read from collapsed sleep at a set wait
* ==============================================================
.param bit2 = 0
.param bit1 = 0
.param bit0 = 0
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice
.include $ROOT/benches/seq_drive.spice

* supplies; the drivers have their own
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* wake mode: one read of word 1 five cycles after reset, then sleep
* wake_wait comes in from wait2 to wait0 as 0 or 1 (.param by the runner)
vclk clks 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rsts rst_n 100
vm1 mode1 0 0
vm0 mode0 0 {vdd}
vw2 wait2 0 {bit2 * vdd}
vw1 wait1 0 {bit1 * vdd}
vw0 wait0 0 {bit0 * vdd}

xseq clk rst_n mode1 mode0 wait2 wait1 wait0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep exp busy vdrv vss seq_drive

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep dout vdda vdd vss vssa readpath

xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

* as after reset: virtual rail, latch nodes and outputs at 0 V, DOUT low,
* odd words holding 1
.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)=0 v(xdut.xlat.a)=0 v(xdut.xlat.ab)=0

* SLEEP high from the first step
* The output bridges start at 0 V before the sequencer's reset reaches
* them, which would open the header for 0.2 ns and charge VVDD.
.ic v(xseq.sleep_b)={vdd} v(sleep)={vdd} v(xdut.xhdr.sb)=0 v(xdut.xhdr.gate)={vdd}
.ic v(xdut.out)=0 v(xdut.outb)=0
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sleep) v(sen) v(cl) v(exp) v(dout) v(xdut.vvdd)
tran 20p 40n
wrdata wake.dat v(sleep) v(sen) v(cl) v(exp) v(dout) v(xdut.vvdd)
.endc
.end
