* Temvor model block: the core, with the followers and the integrator as loads

* netlist.spice is written by measure.model_bench: the corner's header and the
* signed-off cells
.include netlist.spice

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode
iph 0 in dc {iavg} ac 1
cpd in 0 0.5p

xcore    in pa_p pa_n ib_ota ib_tail lo vdd 0 core
xbufp    pa_p outp ib_buf vdd 0 out_buffer
xbufn    pa_n outn ib_buf vdd 0 out_buffer
cloadp   outp 0 1p
cloadn   outn 0 1p

* The integrator loads the outputs and biases ib_ota. Its sink is parked on
* a source of its own, so the loop is open.
xrestore outp outn parked ib_ota vdd 0 restore
vparked  parked 0 0.9

* DC sink in place of the loop's
* A DC-only path sinks the photocurrent and whatever balances pa_p and
* pa_n, as the loop does. Its low-pass is far below every sweep.
eservo   servo_drive 0 pa_p pa_n 1
rservo   servo_drive servo 1e12
cservo   servo 0 1e6
gservo   in 0 servo 0 1
isink    in 0 dc {iavg}

* photocurrent ramp for the pair's compression, idle until the transient
istep    0 in dc 0 pwl(0 0 0.5u 0 2.5u 80u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* each range solves its own operating point, on the same sample
foreach selected 0 1
  alterparam range = $selected
  reset

  op
  let vin0      = v(in)
  let vpa_p     = v(pa_p)
  let vpa_n     = v(pa_n)
  let vcm_pa    = (v(pa_p) + v(pa_n)) / 2
  let vcm_out   = (v(outp) + v(outn)) / 2
  let i_balance = v(servo)
  let v_ib_tail = v(ib_tail)
  let v_ib_ota  = v(ib_ota)
  let v_ib_buf  = v(ib_buf)
  let idd       = -i(vdd)
  echo "vin0 vcm_pa vcm_out i_balance v_ib_tail v_ib_ota v_ib_buf idd vpa_p vpa_n" > core_op_{$selected}.dat
  echo "$&vin0 $&vcm_pa $&vcm_out $&i_balance $&v_ib_tail $&v_ib_ota $&v_ib_buf $&idd $&vpa_p $&vpa_n" >> core_op_{$selected}.dat

  ac dec 20 100k 10g
  let vin  = v(in)
  let tia  = v(xcore.tia_out) - v(xcore.ref)
  let post = v(pa_p) - v(pa_n)
  wrdata core_ac_{$selected}.dat vin tia post

  noise v(pa_p,pa_n) iph dec 20 1k 200meg
  setplot previous
  wrdata core_noise_{$selected}.dat inoise_spectrum

* The ramp is slow against the chain's bandwidth, so the pair's output follows
* its static transfer.
  tran 2n 2.5u
  let tia  = v(xcore.tia_out) - v(xcore.ref)
  let post = v(pa_p) - v(pa_n)
  wrdata core_step_{$selected}.dat tia post
end
.endc

.end
