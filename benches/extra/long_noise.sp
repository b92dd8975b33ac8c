* Temvor long run: the model's noise and transimpedance at a train's mean

* Template of measure.long_run, which fills in the train's mean photocurrent
* and writes dut.spice beside the deck: the corner's supply and range with the
* model card and nmodel.
.include dut.spice
.include ../long_bench.spice

* photodiode at the train's mean
iph     0 in dc $mean ac 1

.control
pre_osdi ../temvor.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 20 100k 10meg
let zdiff = v(outp) - v(outn)
wrdata long_noise_ac.dat zdiff

noise v(outp,outn) iph dec 40 1k 200meg
setplot noise1
wrdata long_noise.dat inoise_spectrum onoise_spectrum
.endc

.end
