* ==============================================================
* output_latch.sp   Output latch write time into the DOUT load
* ==============================================================

vdd vdd 0 {vdd}
vss vss 0 0

* SEN high, then OUT (write 1); SEN again, then OUTB (write 0)
vsen sens 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 5n 0 5.05n {vdd} 7.5n {vdd} 7.55n 0)
rsen sens sen 100
vout outs 0 pwl(0 0 1.5n 0 1.55n {vdd} 3n {vdd} 3.05n 0)
rout outs out 100
voutb outbs 0 pwl(0 0 5.5n 0 5.55n {vdd} 7n {vdd} 7.05n 0)
routb outbs outb 100

xdut out outb sen dout vdd vss output_latch

* DOUT into one kit inverter and its wire
xload dout vss vss vdd vdd doutb sky130_fd_sc_hd__inv_1
cdout dout 0 5f

.ic v(xdut.d)=0 v(xdut.db)={vdd} v(dout)=0

.control
set num_threads=1
tran 5p 9n
let half = v(vdd)[0] / 2
let high = v(vdd)[0] * 0.95
meas tran t_out   when v(out)=$&half rise=1
meas tran t_one   when v(dout)=$&half rise=1
meas tran t_outb  when v(outb)=$&half rise=1
meas tran t_zero  when v(dout)=$&half fall=1
let one  = (t_one - t_out) * 1e9
let zero = (t_zero - t_outb) * 1e9
let worst = one
if zero > one
  let worst = zero
end
echo "write_ns = $&worst"
.endc
.end
