* Temvor rails: loop recovery from a sink gate held at either rail

.include ../../design/temvor.spice

.param iavg=0
.param range=0
.param ipulse=10u
.param rail=0

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode: average from the start, 20 ns pulses every 1 us from 300 us
iph 0 in dc {iavg} ac 1 pulse({iavg} {iavg+ipulse} 300u 200p 200p 20n 1u 5)
cpd in 0 0.5p

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

* sink gate held at a rail in the initial operating point, then released
.ic v(xdut.xrestore.gate)={rail*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata train_ac.dat zdiff

tran 5n 305u
let vdiff = v(outp) - v(outn)
meas tran gate_start find v(xdut.xrestore.gate) at=0
wrdata train_tran.dat vdiff
.endc

.end
