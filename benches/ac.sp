* Temvor ac: transimpedance, bandwidth and peaking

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
iph 0 in dc {iavg} ac 1
cpd in 0 0.5p

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

op
* the extracted core is flat, so its inner nets are named xpostamp_tail
let tail_v = v(xdut.xcore.xpostamp_tail)
let tia_out_v = v(xdut.xcore.tia_out)
let sink_gate_v = v(xdut.xrestore.gate)
print tail_v tia_out_v sink_gate_v

ac dec 40 100 10g
let zdiff = v(outp) - v(outn)
wrdata ac.dat zdiff

* the core alone, at its own outputs with the followers as loads
let zdiff = v(xdut.pa_p) - v(xdut.pa_n)
wrdata core_zt.dat zdiff
.endc

.end
