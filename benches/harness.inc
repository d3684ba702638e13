* ==============================================================
* harness.inc   Supplies, clock, sequencer and read path of a bench
* ==============================================================

.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice
.include $ROOT/benches/drive.inc

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep dout vdda vdd vss vssa readpath

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f
