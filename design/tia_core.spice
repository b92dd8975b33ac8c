* ----------------------------------------------------------------------------
* tia_core.spice    current-reuse inverter TIA with res_high_po Rf
* ----------------------------------------------------------------------------

* inverter finger, shared by the core and the replica
* Each finger is drawn as two gates around one drain, which the junction
* areas follow. The NMOS is kept narrow so that it takes at least 0.25 V of drive at slow
* (trip point 0.86 V), which leaves the post-amplifier tail its headroom.
.subckt tia_finger in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6  l=0.15 ad=0.882 as=0.882 pd=4.58  ps=4.58    $ 0.37 mA a finger at tt
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35 ad=2.088 as=2.088 pd=14.98 ps=14.98   $ 4x the NMOS width puts the trip point at 0.95 V at tt
.ends tia_finger

* Rf unit, one size for the core and the replica
* 1.41 um wide for matching, 1.6 kOhm at 325 ohm/sq plus its heads
.subckt tia_rf_unit a b vss
xr a b vss sky130_fd_pr__res_high_po_1p41 l=5.74
.ends tia_rf_unit

* ============================================================================
* amplifier: four fingers, 1.5 mA at tt
* ============================================================================
.subckt tia_amp in out vdd vss
x1 in out vdd vss tia_finger
x2 in out vdd vss tia_finger
x3 in out vdd vss tia_finger
x4 in out vdd vss tia_finger
.ends tia_amp

* ============================================================================
* feedback resistor: two series pairs in parallel, 1.6 kOhm
* ============================================================================
.subckt tia_rf in out vss
x1 in  m1  vss tia_rf_unit
x2 m1  out vss tia_rf_unit
x3 in  m2  vss tia_rf_unit
x4 m2  out vss tia_rf_unit
.ends tia_rf

* ============================================================================
* core
* ============================================================================
.subckt tia_core in tia_out vdd vss
xamp in tia_out vdd vss tia_amp
xrf  in tia_out vss tia_rf
.ends tia_core
