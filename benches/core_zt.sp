* Temvor core_zt: transimpedance of the core cell alone

.include ../design/temvor.spice

.param iavg=0

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* photodiode
iph 0 in dc {iavg} ac 1
cpd in 0 0.5p

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

* the whole chain, so the core sees the restoration sink, its bias and the
* followers as its loads; the figure is read at the core's own outputs
xdut in outp outn vdd 0 ib_tail ib_ota ib_buf temvor

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 40 100 10g
let zdiff = v(xdut.pa_p) - v(xdut.pa_n)
wrdata core_zt.dat zdiff
.endc

.end
