* ==============================================================
* core.inc   Read path of the model's block runs, kit drivers
* ==============================================================

.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice

* supplies; the drivers have their own
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* the sequencer's output stage: a 0 to 1.8 V bridge edge of 50 ps into
* buf_1 and buf_4 on VDRV, as in the co-simulated benches
.param vbridge = 1.8
.subckt kit_drive IN OUT VDRV VSS
xpre IN  VSS VSS VDRV VDRV MID sky130_fd_sc_hd__buf_1
xdrv MID VSS VSS VDRV VDRV OUT sky130_fd_sc_hd__buf_4
.ends kit_drive

xdrv_wl0   wl0s   wl0   vdrv vss kit_drive
xdrv_wl1   wl1s   wl1   vdrv vss kit_drive
xdrv_cl    cls    cl    vdrv vss kit_drive
xdrv_sen   sens   sen   vdrv vss kit_drive
xdrv_sleep sleeps sleep vdrv vss kit_drive
xdrv_we    wes    we    vdrv vss kit_drive
xdrv_din   dins   din   vdrv vss kit_drive

xdut wl0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ cl we din sen sleep dout vdda vdd vss vssa readpath

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

* odd words hold 1
.include $ROOT/benches/preset_cells.inc
