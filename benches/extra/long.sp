* Temvor long run: seeded photocurrent pulse train on the model or the chain

* Template of measure.long_run, which fills in the train's PWL source (iph),
* the step and the stop time, and writes dut.spice beside the deck: the
* corner's supply and range with the model card and nmodel, or the signed-off
* netlist and xdut.
.include dut.spice
.include ../long_bench.spice
.include $source

.control
pre_osdi ../temvor.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save outp outn

ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata long_ac.dat zdiff

* Gear integration, because the trapezoidal rule rings from step to step
* after every pulse edge.
option method=gear
tran $step $stop 0 $step
let vdiff = v(outp) - v(outn)
wrdata long_tran.dat vdiff
rusage trantime tranpoints
.endc

.end
