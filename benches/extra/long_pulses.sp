* Temvor long run: equal photocurrent pulses in a seeded input noise current

* Template of measure.long_run, which fills in the pulses, the train's mean,
* the file of noise samples, the step and the stop time, and writes dut.spice
* beside the deck: the corner's supply and range with the model card and
* nmodel.
.include dut.spice
.include ../long_bench.spice

* photodiode, equal pulses from one period on
iph     0 in dc 0 pulse(0 $amplitude $period $edge $edge $width $period $count)

* The train's mean flows until the first edge, so the restoration loop starts
* balanced on it instead of settling for tens of microseconds.
imean   0 in pwl(0 $mean $edge 0)

* seeded input noise current, through an ammeter
* The samples are read by a file source, because a PWL source is searched
* from its first point at every step, which is slow for this many points.
anoise  %id([0 noise_in]) noise_file
vadded  noise_in in 0
.model noise_file filesource (file="$noise" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)

.control
pre_osdi ../temvor.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn vadded#branch

* Gear integration, as in the seeded train.
option method=gear
tran $step $stop 0 $step
let vdiff = v(outp) - v(outn)
let added = vadded#branch
wrdata long_pulses.dat vdiff added
rusage trantime tranpoints
.endc

.end
