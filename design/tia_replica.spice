* ----------------------------------------------------------------------------
* tia_replica.spice    full-size TIA copy that sets ref
* ----------------------------------------------------------------------------

* The replica is a whole copy of the core, with the photodiode's 0.5 pF and a
* 10 uA fixed sink at its input, and ref is its output with no low-pass. Its
* supply response then matches tia_out's up to 200 MHz, and its noise is the
* core's own. A quarter-size copy needs a low-pass to hide its noise, and
* that low-pass stops it following the supply above 3 MHz.
.subckt tia_replica ref nbias vdd vss
xamp  rin ref vdd vss tia_amp
xrf   rin ref vss tia_rf
xcin  rin vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7       $ 0.5 pF, the photodiode's
xsink rin nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA, twice the 5 uA bias diode
.ends tia_replica
