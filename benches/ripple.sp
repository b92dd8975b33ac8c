* Temvor ripple: input-referred supply sensitivity

.include ../design/temvor.spice

.param iavg=0
.param range=0

* supply through its bond wire and source resistance
vsupply supply 0 dc {vdd} ac 0
rsupply supply supply_l 0.5
lsupply supply_l vdd 1n

* bench references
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

* transimpedance first, then the supply's path to the output, both on the same operating point
ac dec 20 1k 200meg
set signal_run = $curplot
alter iph acmag=0
alter vsupply acmag=1
ac dec 20 1k 200meg
let zt = {$signal_run}.v(outp) - {$signal_run}.v(outn)
let hsupply = (v(outp) - v(outn)) / v(vdd)



wrdata ripple.dat zt hsupply

.endc

.end
