* Temvor pulse: 10 uA pulses against the deck's own transimpedance

.include ../design/temvor.spice

.param iavg=0
.param range=0
.param ipulse=10u

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode, 20 ns pulses with 200 ps edges
iph 0 in dc {iavg} ac 1 pulse({iavg} {iavg+ipulse} 50n 200p 200p 20n 100n 2)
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
wrdata pulse_ac.dat zdiff

tran 20p 250n 0 50p
let vdiff = v(outp) - v(outn)
wrdata pulse_tran.dat vdiff
.endc

.end
