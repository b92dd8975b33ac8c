* ----------------------------------------------------------------------------
* core.spice    TIA core, replica and post-amplifier, one drawn cell
* ----------------------------------------------------------------------------

.include tia_core.spice
.include tia_replica.spice
.include postamp.spice

.subckt core in pa_p pa_n nbias ib_tail lo vdd vss
xtia     in tia_out lo lo_n vdd vss tia_core
xreplica ref nbias lo lo_n vdd vss tia_replica
xpostamp tia_out ref pa_p pa_n ib_tail vdd vss postamp

* range inverter
* It drives the gates of both PMOS switches, about 0.4 pF.
xlo_n lo_n lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlo_p lo_n lo vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends core
