* Temvor loop: return ratio of the DC-restoration loop

.include ../design/temvor.spice

.param iavg=0
.param range=0

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode
iph 0 in dc {iavg}
cpd in 0 0.5p

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

* the top level opened between the sink's drain and the core's input, a port
* boundary that stays the same when the core is drawn
xcore    in pa_p pa_n ib_ota ib_tail lo vdd 0 core
xrestore outp sense_n break ib_ota vdd 0 restore
xbufp    pa_p outp ib_buf vdd 0 out_buffer
xbufn    pa_n outn ib_buf vdd 0 out_buffer

* equilibrium finder
* A loop of the wrong sign sits at a rail in .op, where its return ratio is
* near zero. When the loop is found unbalanced, this DC-only path inverts the
* OTA's input at DC, so .op lands on the balanced point. Its low-pass is far
* below the sweep, so the return ratio is that of the loop alone.
.param servo_gain=0
eservo servo_drive 0 outp outn {servo_gain}
rservo servo_drive servo 1e12
cservo servo 0 1e6
etrim  sense_n outn servo 0 1

* Tian probe
vprobe break in dc 0 ac 1
iprobe 0 break dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* from 1 mHz, below the integrator's own pole, so the sweep starts at the DC sign
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_gate = v(xrestore.gate)
echo "outp outn gate" > loop_op.dat
echo "$&op_outp $&op_outn $&op_gate" >> loop_op.dat
let unbalance = abs(op_outp - op_outn)
if unbalance > 15e-3
  echo "note: the loop rails at its operating point, balanced by the DC-only path"
  alterparam servo_gain = 2
  reset
end

ac dec 20 1m 1g
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1m 1g
let v1 = {$voltage_run}.v(break)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(break)
let i2 = i(vprobe)
wrdata loop.dat v1 i1 v2 i2
.endc

.end
