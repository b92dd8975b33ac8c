* Temvor model block: the integrator and its sink

.include netlist.spice

* vin0, vcm_out and i_balance from the core and follower blocks, and the
* slew steps' drive and timing
.include levels.spice

* supply and bench references
vdd     vdd 0 {vdd}
iibota  vdd ib_ota  5u

* sink held at the core's input level
vsink   sink 0 dc {vin0} ac 0

* inputs about the outputs' common mode
vcm     cm 0 {vcm_out}
vdiffac drive stepped dc 0 ac 1
einp    outp cm drive 0 0.5
einn    outn cm drive 0 -0.5

* slew steps, up then down by the same drive, idle but in the transient
vstep   stepped servo dc 0 pwl(0 0 {slew_up_at} 0 {slew_up_at+slew_edge} {slew_drive}
+                             {slew_up_at+slew_hold} {slew_drive} {slew_up_at+slew_hold+slew_edge} 0
+                             {slew_down_at} 0 {slew_down_at+slew_edge} {-slew_drive}
+                             {slew_down_at+slew_hold} {-slew_drive} {slew_down_at+slew_hold+slew_edge} 0)
.csparam slew_stop = {slew_down_at+slew_hold+2*slew_edge}

xrestore outp outn sink ib_ota vdd 0 restore

* sink current as a voltage, for .noise
hsense  sense 0 vsink -1

* target servo
* A DC-only path sets the input difference at which the sink carries the
* target current. Its low-pass is far below every sweep.
itarget 0 target dc {i_balance}
rtarget target 0 1
bservo  servo_drive 0 v = 1e3 * (v(target) + i(vsink))
rservo  servo_drive servo 1e12
cservo  servo 0 1e6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* sink law
dc itarget 0.5u 80u 0.5u
let sink = -i(vsink)
let gate = v(xrestore.gate)
wrdata restore_law.dat sink gate

* integrator, at balance
* The servo's level is the input difference at balance, which the loop leaves
* at the outputs as its systematic offset.
op
let vg_ref = v(xrestore.gate)
let offset = v(servo)
echo "vg_ref offset" > restore_op.dat
echo "$&vg_ref $&offset" >> restore_op.dat
ac dec 20 1m 100meg
let gate = v(xrestore.gate)
wrdata restore_ac.dat gate

* slew steps from balance
* The drive steers the whole tail current into Cc, and the servo's low-pass
* holds its level through the run.
tran 10n $&slew_stop 0 10n
let gate = v(xrestore.gate)
wrdata restore_slew.dat gate

* sink port
alter vdiffac acmag=0
alter vsink acmag=1
ac dec 20 100k 1g
let port = -i(vsink)
wrdata restore_port.dat port

* integrator's input noise, at balance
alter vsink acmag=0
alter vdiffac acmag=1
noise v(xrestore.gate) vdiffac dec 10 1k 100meg
setplot previous
wrdata restore_noise_input.dat inoise_spectrum

* sink noise, at balance and 50 uA above it
noise v(sense) vdiffac dec 10 10meg 100meg
setplot previous
wrdata restore_noise0.dat onoise_spectrum

let target = @itarget[dc] + 50e-6
alter itarget dc = $&target
noise v(sense) vdiffac dec 10 10meg 100meg
setplot previous
wrdata restore_noise50.dat onoise_spectrum
.endc

.end
