* ==============================================================
* offset.sp   Input-referred offset current, searched at BL
* ==============================================================
.include $ROOT/spice/column.spice
.include $ROOT/spice/readpath.spice

* supplies
vdd  vdd  0 {vdd}
vdda vdda 0 {vdd}
vss  vss  0 0
vssa vssa 0 0

* sequencer timing at 2.5 ns a cycle
* Word 1 (holding 1) is read first, so the test read starts from the
* state that a read of the opposite value leaves; the test read selects
* no word and sees only the injected current.
vwl1 wl1s 0 pwl(0 0 2.5n 0 2.55n {vdd} 7.5n {vdd} 7.55n 0)
rwl1 wl1s wl1 100
vcl  cls  0 pwl(0 0 2.5n 0 2.55n {vdd} 7.5n {vdd} 7.55n 0 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0)
rcl  cls  cl 100
vsen sens 0 pwl(0 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0 15n 0 15.05n {vdd} 17.5n {vdd} 17.55n 0)
rsen sens sen 100
vsl  sleep 0 0
vwe  we    0 0
vdin din   0 0
xdut 0 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cl we din sen sleep dout vdda vdd vss vssa readpath
cdout dout 0 5f

* injected sink at BL while CL is high; a positive value pulls BL like a
* cell holding 0
* An offset draws no current from an idle column, so the injection
* follows CL and does not pull the clamped bit lines between reads.
* Its value is the voltage of vinj, in amperes per volt.
vinj inj 0 dc 0
binj xdut.bl 0 i = v(inj) * max(0, min(1, v(cl) / {vdd}))

.include $ROOT/benches/preset_cells.inc
.ic v(xdut.vvdd)={vdd}
.ic v(xdut.xout.d)=0 v(xdut.xout.db)={vdd}

.control
set num_threads=1
save v(dout) v(vdd)

* search: the first flip nearest zero
* Steps of at most 50 ps, against 20 ps in the other benches: on five
* samples at tt, ss_cold and ff_hot the flip moved by 94 nA at most,
* and each search took about a third less time.
* The bracket widens from 0 by doubling, then bisects, with fixed counts
* of steps. At 15 uA and more the read side of some samples is starved
* and reads the wrong way again, so a bisection over the whole range can
* land on that second flip instead of the offset.
setplot const
let lo = 0
let hi = 0
let found = 0
let sign = 1
let trial = 0
let step = 0
while step < 7
  alter vinj dc = trial
  tran 50p 18n
  meas tran vsupply find v(vdd) at=1n
  meas tran dtest find v(dout) at=17.4n
  let below = dtest lt vsupply / 2
  set reads_zero = $&below
  setplot const
  if step eq 0
    if $reads_zero
      let sign = -1
    end
  else
    if sign gt 0
      if $reads_zero
        let hi = trial
        let found = 1
      else
        let lo = trial
      end
    else
      if $reads_zero
        let hi = trial
      else
        let lo = trial
        let found = 1
      end
    end
  end
  if found gt 0
    let step = 7
  else
    if step eq 0
      let trial = sign * 1u
    else
      let trial = trial * 2
    end
    let step = step + 1
  end
end

* bisection inside the bracket
* Five halvings leave the midpoint within 31 nA of the flip for any
* offset under 4 uA, against a sigma near 1.5 uA; each step is one
* 18 ns transient of the whole path, the bulk of CI's run time.
if found gt 0
  let step = 0
  while step < 5
    let mid = (lo + hi) / 2
    alter vinj dc = mid
    tran 50p 18n
    meas tran vsupply find v(vdd) at=1n
    meas tran dtest find v(dout) at=17.4n
    let below = dtest lt vsupply / 2
    set reads_zero = $&below
    setplot const
    if $reads_zero
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let input = (lo + hi) / 2 * 1e6
  echo "input_ua = $&input"
else
  echo "offset: no flip within 32 uA either way"
end
.endc
.end
