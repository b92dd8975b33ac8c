* ----------------------------------------------------------------------------
* tia_replica.spice    full-size TIA copy that sets ref
* ----------------------------------------------------------------------------

* The replica is a whole copy of the core, with the photodiode's 0.5 pF and a
* fixed sink at its input, and ref is its output with no low-pass. Its
* supply response then matches tia_out's up to 200 MHz, and its noise is the
* core's own. A quarter-size copy needs a low-pass to hide its noise, and
* that low-pass stops it following the supply above 3 MHz.
.subckt tia_replica ref nbias lo lo_n vdd vss
xcore rin ref lo lo_n vdd vss tia_core
xcin  rin vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7       $ 0.5 pF, the photodiode's

* ============================================================================
* fixed sink, 10 uA, and 40 uA in the second range
* ============================================================================

* The second range's lower Rf refers four times more mismatch current to the
* input, so the standing current grows with it and ref keeps its 16 mV above
* the trip point (40 uA x 0.4 kOhm against 10 uA x 1.6 kOhm).
xsink    rin    nbias vss vss sky130_fd_pr__nfet_01v8 w=4  l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58    $ 10 uA, twice the 5 uA bias diode
xsink_lo sink_lo nbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4    ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 30 uA more, six times the diode
xswitch  rin    lo    sink_lo vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ needs only to leave the sink in saturation
.ends tia_replica
