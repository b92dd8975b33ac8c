* Temvor shunt_loop: return ratio of the core's or the replica's shunt loop

* netlist.spice is written by measure.shunt_loop: the corner's header, iavg,
* and the signed-off cells with the core given two more ports, the opened
* inverter drains and the net they drove (tia_out, or the replica's ref)
.include netlist.spice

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

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xcore    in pa_p pa_n ib_ota ib_tail lo vdd 0 opened closed core
xrestore outp outn in ib_ota vdd 0 restore
xbufp    pa_p outp ib_buf vdd 0 out_buffer
xbufn    pa_n outn ib_buf vdd 0 out_buffer

* Tian probe
vprobe opened closed dc 0 ac 1
iprobe 0 opened dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* from 1 MHz, where the restoration loop's gain is under 0.05, so its
* integrator does not turn the core loop's low-end phase
ac dec 40 1meg 30g
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1meg 30g
let v1 = {$voltage_run}.v(opened)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(opened)
let i2 = i(vprobe)
wrdata shunt_loop.dat v1 i1 v2 i2
.endc

.end
