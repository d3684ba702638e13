* ==============================================================
* energy.sp   Energy per read at 100 MHz, alternating data
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/benches/readpath_metered.spice
.include $ROOT/benches/drive.inc

* read path with a 0 V meter in each block's supply
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep dout vdda vdd vss vssa readpath_metered

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

* alternating mode: one read from sleep, then eight back to back
vm1 mode1 0 {vdd}
vm0 mode0 0 0
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 {vdd}

* awake rail, DOUT low
.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save i(vdd) i(vdda) v(cl) v(vdd) i(vpin_cl) i(vpin_sen) i(vpin_sleep)
+ i(vpin_wl0) i(vpin_wl1) i(vpin_we) i(vpin_din)
+ i(v.xdut.vmcol_vdda) i(v.xdut.vmsel_vdda) i(v.xdut.vmbias_vdda) i(v.xdut.vmclmp_vdda)
+ i(v.xdut.vmwd_vdd) i(v.xdut.vmcv_vdd) i(v.xdut.vmlat_vdd) i(v.xdut.vmlat_vvdd)
+ i(v.xdut.vmhdr_vdd) i(v.xdut.vmout_vdd)
+ @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsel.xla2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsel.xla3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsel.xlb2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsel.xlb3.msky130_fd_pr__pfet_01v8[id]
tran 20p 120n

* from the edge that starts the second read, eight reads of 10 ns
let clnorm = v(cl) / v(vdd)
meas tran tcl when clnorm=0.5 rise=2
let tstart = tcl - 2.5n
let tstop  = tstart + 80n
let pcore  = -i(vdd) * v(vdd)
let parray = -i(vdda) * v(vdd)
meas tran ecore  integ pcore  from=tstart to=tstop
meas tran earray integ parray from=tstart to=tstop

* input pins: the charge that each driver pushes into its pin, taken
* from VDRV at the supply voltage; the pins' discharge costs nothing more
* Only the two alternating words toggle, and WE and DIN stay low.
let qcl    = (i(vpin_cl)    + abs(i(vpin_cl)))    / 2
let qsen   = (i(vpin_sen)   + abs(i(vpin_sen)))   / 2
let qsleep = (i(vpin_sleep) + abs(i(vpin_sleep))) / 2
let qwl0   = (i(vpin_wl0)   + abs(i(vpin_wl0)))   / 2
let qwl1   = (i(vpin_wl1)   + abs(i(vpin_wl1)))   / 2
let qwe    = (i(vpin_we)    + abs(i(vpin_we)))    / 2
let qdin   = (i(vpin_din)   + abs(i(vpin_din)))   / 2
let ppins  = v(vdd) * (qcl + qsen + qsleep + qwl0 + qwl1 + qwe + qdin)
meas tran epins integ ppins from=tstart to=tstop

let read_pj  = (ecore + earray + epins) / 8 * 1e12
let vdd_pj   = ecore / 8 * 1e12
let vdda_pj  = earray / 8 * 1e12
let pins_pj  = epins / 8 * 1e12
echo "read_pj = $&read_pj"
echo "vdd_share_pj = $&vdd_pj"
echo "vdda_share_pj = $&vdda_pj"
echo "pins_share_pj = $&pins_pj"

* --------------------------------------------------------------
* Shares by block
* --------------------------------------------------------------

* block supplies, each through its own meter
let pcol   = i(v.xdut.vmcol_vdda)  * v(vdd)
let psel   = i(v.xdut.vmsel_vdda)  * v(vdd)
let pbias  = i(v.xdut.vmbias_vdda) * v(vdd)
let pclmp  = i(v.xdut.vmclmp_vdda) * v(vdd)
let pwd    = i(v.xdut.vmwd_vdd)    * v(vdd)
let pcv    = i(v.xdut.vmcv_vdd)    * v(vdd)
let plat   = i(v.xdut.vmlat_vdd)   * v(vdd)
let prail  = i(v.xdut.vmlat_vvdd)  * v(vdd)
let phdr   = i(v.xdut.vmhdr_vdd)   * v(vdd)
let pout   = i(v.xdut.vmout_vdd)   * v(vdd)
meas tran ecol  integ pcol  from=tstart to=tstop
meas tran esel  integ psel  from=tstart to=tstop
meas tran ebias integ pbias from=tstart to=tstop
meas tran eclmp integ pclmp from=tstart to=tstop
meas tran ewd   integ pwd   from=tstart to=tstop
meas tran ecv   integ pcv   from=tstart to=tstop
meas tran elat  integ plat  from=tstart to=tstop
meas tran erail integ prail from=tstart to=tstop
meas tran ehdr  integ phdr  from=tstart to=tstop
meas tran eout  integ pout  from=tstart to=tstop

* loads of the column select, from the schematic's device currents
* Each load's switch is in its drain, so the load's own current is the
* whole of what that path draws from VDDA.
let iloads = abs(@m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[id])
+          + abs(@m.xdut.xsel.xla2.msky130_fd_pr__pfet_01v8[id])
+          + abs(@m.xdut.xsel.xla3.msky130_fd_pr__pfet_01v8[id])
+          + abs(@m.xdut.xsel.xlb1.msky130_fd_pr__pfet_01v8[id])
+          + abs(@m.xdut.xsel.xlb2.msky130_fd_pr__pfet_01v8[id])
+          + abs(@m.xdut.xsel.xlb3.msky130_fd_pr__pfet_01v8[id])
let ploads = iloads * v(vdd)
meas tran eloads integ ploads from=tstart to=tstop

* shares a read; the header's own share leaves out what it passes to the latch
let loads_pj        = eloads / 8 * 1e12
let control_pj      = (esel - eloads) / 8 * 1e12
let replica_pj      = ebias / 8 * 1e12
let clamp_pj        = eclmp / 8 * 1e12
let conveyor_pj     = ecv / 8 * 1e12
let latch_vdd_pj    = elat / 8 * 1e12
let latch_rail_pj   = erail / 8 * 1e12
let header_pj       = (ehdr - erail) / 8 * 1e12
let output_latch_pj = eout / 8 * 1e12
let write_driver_pj = ewd / 8 * 1e12
let column_pj       = ecol / 8 * 1e12
let shares_pj       = loads_pj + control_pj + replica_pj + clamp_pj + conveyor_pj
+                   + latch_vdd_pj + latch_rail_pj + header_pj + output_latch_pj
+                   + write_driver_pj + column_pj + pins_pj
let unmetered_pct   = (read_pj - shares_pj) / read_pj * 100
echo "loads_pj = $&loads_pj"
echo "control_pj = $&control_pj"
echo "replica_pj = $&replica_pj"
echo "clamp_pj = $&clamp_pj"
echo "conveyor_pj = $&conveyor_pj"
echo "latch_vdd_pj = $&latch_vdd_pj"
echo "latch_rail_pj = $&latch_rail_pj"
echo "header_pj = $&header_pj"
echo "output_latch_pj = $&output_latch_pj"
echo "write_driver_pj = $&write_driver_pj"
echo "column_pj = $&column_pj"
echo "pins_pj = $&pins_pj"
echo "shares_pj = $&shares_pj"
echo "unmetered_pct = $&unmetered_pct"
.endc
.end
