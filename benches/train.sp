* Temvor train: start-up from a supply ramp, then a pulse train

.include ../design/temvor.spice

.param iavg=0
.param range=0
.param ipulse=10u

* supply and bench references, ramped together in 10 us
vdd     vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iibtail vdd ib_tail dc 20u pwl(0 0 10u 20u)
iibota  vdd ib_ota  dc 5u  pwl(0 0 10u 5u)
iibbuf  vdd ib_buf  dc 20u pwl(0 0 10u 20u)

* range select, from a logic output
vrange  range_drive 0 dc {range*vdd} pwl(0 0 10u {range*vdd})
rrange  range_drive lo 1k

* photodiode: average from the start, 20 ns pulses every 1 us from 300 us
iph 0 in dc {iavg} ac 1 pulse({iavg} {iavg+ipulse} 300u 200p 200p 20n 1u 5)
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

ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata train_ac.dat zdiff

* A 5 ns step limit reads the pulse amplitudes within 0.2% of a 1 ns limit.
* At 100 ns, with only the sources' breakpoints, they read 2% low. Gear
* integration, because the trapezoidal rule rings from step to step for
* 50 ns after every pulse edge.
option method=gear
tran 5n 305u
let vdiff = v(outp) - v(outn)
wrdata train_tran.dat vdiff
.endc

.end
