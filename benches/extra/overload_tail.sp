* Temvor overload tail: mA returns, then a pulse train on the restoring baseline

.include ../../design/temvor.spice

.param iavg=0
.param range=0
.param returns=1

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode: 10 uA pulses every 1 us from 1.5 us
iph 0 in dc {iavg} ac 1 pulse({iavg} {iavg+10u} 1.5u 200p 200p 20n 1u 30)
cpd in 0 0.5p

* the overload bench's returns
ireturn1 0 in pulse(0 {0.5m*returns} 100n 200p 200p 20n 1 1)
ireturn2 0 in pulse(0 {1m*returns}   250n 200p 200p 20n 1 1)
ireturn3 0 in pulse(0 {2m*returns}   400n 200p 200p 20n 1 1)
ireturn4 0 in pulse(0 {5m*returns}   550n 200p 200p 20n 1 1)

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata tail_ac.dat zdiff

* The tail is the restoration loop's, microseconds long, so a 2 ns step
* limit is enough; gear, as in the train bench.
option method=gear
save v(outp) v(outn)
tran 2n 31u 0 2n
let vdiff = v(outp) - v(outn)
wrdata tail_tran.dat vdiff

* The same train without the returns, so that the baseline's own shift
* under the train's average cancels.
alterparam returns = 0
reset
tran 2n 31u 0 2n
let vdiff = v(outp) - v(outn)
wrdata tail_quiet.dat vdiff
.endc

.end
