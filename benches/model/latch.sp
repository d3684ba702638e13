* ==============================================================
* latch.sp   SEN to DOUT against currents sunk at the bit lines
* ==============================================================
.include $ROOT/benches/model/core.inc

* sequencer timing at 2.5 ns a cycle, reads 10 ns apart
* A read of the opposite value (word 1 before a test read of 0, word 0
* before a test read of 1) leaves the latch and the conveyor as a real
* read would. The test read at 15 ns selects no word.
vshape wlshape 0 pwl(0 0 2.5n 0 2.55n {vbridge} 7.5n {vbridge} 7.55n 0)
vpick0 pick0 0 dc 0
vpick1 pick1 0 dc 1
bwl0 wl0s 0 v = v(pick0) * v(wlshape)
bwl1 wl1s 0 v = v(pick1) * v(wlshape)
vcl  cls  0 pwl(0 0 2.5n 0 2.55n {vbridge} 7.5n {vbridge} 7.55n 0
+ 12.5n 0 12.55n {vbridge} 17.5n {vbridge} 17.55n 0)
vsen sens 0 pwl(0 0 5n 0 5.05n {vbridge} 7.5n {vbridge} 7.55n 0
+ 15n 0 15.05n {vbridge} 17.5n {vbridge} 17.55n 0)
vsl  sleeps 0 0
vwe  wes    0 0
vdin dins   0 0

* expected values: the first read's word, then the other value
vfirst first 0 pwl(0 1 10n 1 10.05n 0)
bexp exp 0 v = {vdd} * (v(pick1) * v(first) + v(pick0) * (1 - v(first)))

* sinks at BL and BLB during the test read
* An offset or a cell draws no current from an idle column, so each
* sink follows CL inside the test read and leaves the clamped bit lines
* alone before it. Each current is the voltage of its source, in amperes
* per volt.
vsinka sinka 0 dc 0
vsinkb sinkb 0 dc 0
vwin   win   0 pwl(0 0 10n 0 10.05n 1)
bsinka xdut.bl  0 i = v(sinka) * v(win) * max(0, min(1, v(cl) / {vdd}))
bsinkb xdut.blb 0 i = v(sinkb) * v(win) * max(0, min(1, v(cl) / {vdd}))

.ic v(xdut.vvdd)={vdd} v(xdut.xlat.a)={vdd} v(xdut.xlat.ab)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

* wake boost cleared, as after the first read of a wake
* Armed, it would hold VB off its read value through the first read and
* with it the cell and load currents that this run reports.
.ic v(xdut.xbias.arm)=0 v(xdut.xbias.armb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sen) v(cl) v(exp) v(dout) v(vdd)
+ @m.xdut.xcol.xc0.xna1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcol.xc0.xna2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xsel.xla2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xsel.xla3.msky130_fd_pr__pfet_01v8[id]

* cases: sinks at BL and BLB; a larger BL sink reads 0
* Differential currents of 4 and 12 uA, alone and against 12 uA, cover
* the net and opposed currents of the delay bench's read at every corner.
setplot const
compose sinks_bl  values 4u 12u 16u 24u 0   0
compose sinks_blb values 0  0   12u 12u 4u  12u
let count = length(sinks_bl)
let index = 0
while index < count
  let bl_amps  = sinks_bl[index]
  let blb_amps = sinks_blb[index]
  let reads_zero = bl_amps gt blb_amps
  let reads_one  = 1 - reads_zero
  alter vsinka dc = bl_amps
  alter vsinkb dc = blb_amps
  alter vpick1 dc = reads_zero
  alter vpick0 dc = reads_one
  tran 20p 18n
  let bl_ua  = bl_amps * 1e6
  let blb_ua = blb_amps * 1e6
  echo "sink_bl_ua_{$&index} = $&bl_ua"
  echo "sink_blb_ua_{$&index} = $&blb_ua"
  wrdata latch{$&index}.dat v(sen) v(cl) v(exp) v(dout)

  * cell and load currents at the first read's SEN edge, a read of word
  * 0 (holding 0) as in the delay bench
  * The cell sinks its read current from BL. Where the bit lines sit well
  * below VDDA (ff_hot), its high side also feeds BLB through the pull-up
  * and the other access device, which adds to the differential current.
  if reads_one
    let half = v(vdd)[0] / 2
    meas tran sink_amps find @m.xdut.xcol.xc0.xna1.msky130_fd_pr__nfet_01v8[id] when v(sen)=$&half rise=1
    meas tran push_amps find @m.xdut.xcol.xc0.xna2.msky130_fd_pr__nfet_01v8[id] when v(sen)=$&half rise=1
    meas tran load1 find @m.xdut.xsel.xla1.msky130_fd_pr__pfet_01v8[id] when v(sen)=$&half rise=1
    meas tran load2 find @m.xdut.xsel.xla2.msky130_fd_pr__pfet_01v8[id] when v(sen)=$&half rise=1
    meas tran load3 find @m.xdut.xsel.xla3.msky130_fd_pr__pfet_01v8[id] when v(sen)=$&half rise=1
    let cell_ua = abs(sink_amps) * 1e6
    let push_ua = abs(push_amps) * 1e6
    let load_ua = (abs(load1) + abs(load2) + abs(load3)) * 1e6
    echo "cell_ua_{$&index} = $&cell_ua"
    echo "push_ua_{$&index} = $&push_ua"
    echo "load_ua_{$&index} = $&load_ua"
  end
  setplot const
  let index = index + 1
end
.endc
.end
