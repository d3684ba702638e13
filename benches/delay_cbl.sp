* ==============================================================
* delay_cbl.sp   Delay bench with the bit-line capacitance doubled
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

* a second read path on the same sequencer, with heavier bit lines
xcbl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep doutc vdda vdd vss vssa readpath
xloadc doutc vss vss vdd vdd doutcb sky130_fd_sc_hd__inv_1
cdoutc doutc 0 5f

* about 40 fF more on each bit line, its estimated capacitance: 20 fF of
* wire, 9 fF of pass-gate and recovery-gate junctions and 11 fF of cells
* and switches
xbl  xcbl.bl  vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xblb xcbl.blb vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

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
bopp  xdut.blb 0 i = {ileak} + {ioffset} * max(0, min(1, v(wl0) / {vdd}))
bopp2 xcbl.blb 0 i = {ileak} + {ioffset} * max(0, min(1, v(wl0) / {vdd}))
.param ioffset = 10u
.param ileak   = 0.1n

* awake rail, DOUT low
.include $ROOT/benches/preset_cells.inc
.include $ROOT/benches/preset_cells_cbl.inc
.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}
.ic v(xcbl.vvdd)={vdd} v(xcbl.xlat.a)={vdd} v(xcbl.xlat.ab)={vdd}
.ic v(xcbl.xout.d)=0 v(xcbl.xout.db)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sen) v(cl) v(exp) v(dout) v(doutc)
tran 20p 60n
wrdata base.dat v(sen) v(cl) v(exp) v(dout)
wrdata loaded.dat v(sen) v(cl) v(exp) v(doutc)
.endc
.end
