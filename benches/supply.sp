* Temvor supply: idle supply current from a transient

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

* photodiode, dark
iph 0 in dc {iavg}
cpd in 0 0.5p

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

.control
set num_threads=1

* the operating point is taken from a transient because a failed .op would pass silently
tran 10n 2u
meas tran idd avg i(vdd) from=1u to=2u
let idd_ma = -idd * 1e3
print idd_ma
.endc

.end
