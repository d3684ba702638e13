* ==============================================================
* harness.inc   Supplies, clock, sequencer and read path of a bench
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

xseq clk rst_n mode1 mode0 wait2 wait1 wait0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep exp busy vdrv vss seq_drive

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep dout vdda vdd vss vssa readpath

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f
