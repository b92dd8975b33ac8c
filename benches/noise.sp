* Temvor noise: input-referred noise current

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

op
noise v(outp,outn) iph dec 40 1k 200meg
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
print in_rms_na out_rms_uv
.endc

.end
