* Temvor step: midband transimpedance of the first range against the second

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

* each range solves its own operating point, on the same sample
alterparam range=0
reset
ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata step_first.dat zdiff

alterparam range=1
reset
ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata step_second.dat zdiff
.endc

.end
