* Temvor model block: the followers, driven at the core's output level

.include netlist.spice

* vcm_pa and vin0, from the core block
.include levels.spice

* supply and bench references
vdd     vdd 0 {vdd}
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* differential drive
vinp    inp 0 dc {vcm_pa} ac 0.5
vinn    inn 0 dc {vcm_pa} ac 0.5 180

xbufp    inp outp ib_buf vdd 0 out_buffer
xbufn    inn outn ib_buf vdd 0 out_buffer
cloadp   outp 0 1p
cloadn   outn 0 1p
xrestore outp outn parked ib_ota vdd 0 restore
vparked  parked 0 {vin0}

* output probe, idle in the gain sweep
iout    0 outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let vcm_out  = (v(outp) + v(outn)) / 2
let v_ib_buf = v(ib_buf)
echo "vcm_out v_ib_buf" > follower_op.dat
echo "$&vcm_out $&v_ib_buf" >> follower_op.dat

ac dec 20 100k 10g
let gain = v(outp) - v(outn)
wrdata follower_gain.dat gain

alter vinp acmag=0
alter vinn acmag=0
alter iout acmag=1
ac dec 20 100k 10g
let zout = v(outp)
wrdata follower_zout.dat zout
.endc

.end
