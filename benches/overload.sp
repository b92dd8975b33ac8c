* Temvor overload: mA returns into the input, clamp and output recovery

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

* 20 ns returns with 200 ps edges, rising to the 5 mA absolute maximum
ireturn1 0 in pulse(0 0.5m 100n 200p 200p 20n 1 1)
ireturn2 0 in pulse(0 1m   250n 200p 200p 20n 1 1)
ireturn3 0 in pulse(0 2m   400n 200p 200p 20n 1 1)
ireturn4 0 in pulse(0 5m   550n 200p 200p 20n 1 1)

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Gear integration, as for the peaks of the stress bench. The 20 ps step
* limit reads the recovery within 0.01 ns of a 2 ps limit, where 50 ps moves
* it by up to 0.15 ns.
option method=gear

* nets across the oxides on in, and the output
* tia_out and lo_n are nets of the core cell itself, so they keep these
* names when the core is extracted.
save v(in) v(vdd) v(lo) v(outp) v(outn) v(xdut.xcore.tia_out) v(xdut.xcore.lo_n) v(xdut.xrestore.gate)
tran 20p 700n 0 20p

let in_v        = v(in)
let vdd_v       = v(vdd)
let tia_out_v   = v(xdut.xcore.tia_out)
let lo_v        = v(lo)
let lo_n_v      = v(xdut.xcore.lo_n)
let sink_gate_v = v(xdut.xrestore.gate)
let vdiff       = v(outp) - v(outn)
wrdata overload.dat in_v vdd_v tia_out_v lo_v lo_n_v sink_gate_v vdiff
.endc

.end
