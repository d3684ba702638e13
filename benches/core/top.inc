* ==============================================================
* top.inc   Read path around the drawn core, driven by sources
* ==============================================================

.include $ROOT/spice/bitcell.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/column_select.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/clamp.spice
.include $ROOT/spice/write_driver.spice
.include $ROOT/spice/readpath.spice

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* controls: 100 ohm sources with 50 ps edges, times set by each bench
vwl1  wl1s  0 pwl(0 0 {t_cl} 0 {t_cl + 50p} {vdd})
rwl1  wl1s  wl1 100
vcl   cls   0 pwl(0 0 {t_cl} 0 {t_cl + 50p} {vdd})
rcl   cls   cl 100
vsen  sens  0 pwl(0 0 {t_sen} 0 {t_sen + 50p} {vdd})
rsen  sens  sen 100
vsl   sleeps 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake + 50p} 0)
rsl   sleeps sleep 100
vwe   we  0 0
vdin  din 0 0

xdut 0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cl we din sen sleep dout vdda vdd vss vssa readpath

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

* odd words hold 1
.include $ROOT/benches/preset_cells.inc
