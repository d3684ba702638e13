* ==============================================================
* read.sp   Whole read path: write, read back, invert, read back
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice
.include $ROOT/benches/seq_drive.spice

* supplies; the drivers have their own
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* 400 MHz clock and reset
vclk clks 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rsts rst_n 100

* pattern mode, wait of one cycle
vm1 mode1 0 0
vm0 mode0 0 0
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 {vdd}

xseq clk rst_n mode1 mode0 wait2 wait1 wait0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep exp busy vdrv vss seq_drive

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep dout vdda vdd vss vssa readpath

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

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
