* ==============================================================
* energy.sp   Energy per read at 100 MHz, alternating data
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

* alternating mode: one read from sleep, then eight back to back
vclk clks 0 pulse(0 {vdd} 1.25n 50p 50p 1.2n 2.5n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 4n 0 4.05n {vdd})
rrst rsts rst_n 100
vm1 mode1 0 {vdd}
vm0 mode0 0 0
vw2 wait2 0 0
vw1 wait1 0 0
vw0 wait0 0 {vdd}

xseq clk rst_n mode1 mode0 wait2 wait1 wait0
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep exp busy vdrv vss seq_drive

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ cl we din sen sleep dout vdda vdd vss vssa readpath

xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

* awake rail, DOUT low
.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save i(vdd) i(vdda) v(cl) v(vdd)
tran 20p 120n

* from the edge that starts the second read, eight reads of 10 ns
let clnorm = v(cl) / v(vdd)
meas tran tcl when clnorm=0.5 rise=2
let tstart = tcl - 2.5n
let tstop  = tstart + 80n
let ptotal = -(i(vdd) + i(vdda)) * v(vdd)
let pcore  = -i(vdd) * v(vdd)
let parray = -i(vdda) * v(vdd)
meas tran etotal integ ptotal from=tstart to=tstop
meas tran ecore  integ pcore  from=tstart to=tstop
meas tran earray integ parray from=tstart to=tstop
let read_pj  = etotal / 8 * 1e12
let vdd_pj   = ecore / 8 * 1e12
let vdda_pj  = earray / 8 * 1e12
echo "read_pj = $&read_pj"
echo "vdd_share_pj = $&vdd_pj"
echo "vdda_share_pj = $&vdda_pj"
.endc
.end
