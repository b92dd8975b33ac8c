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

* Rf unit, one size for Rf and Rf_lo, in the core and the replica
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
* second range: switch and three Rf units in parallel with Rf
* ============================================================================

* Both ends of the switch rest at the trip point, where an lvt NMOS has
* little drive at slow, so the PMOS carries the branch there. The switch sits
* on the input side, where its junctions add to the 0.5 pF photodiode; those
* on the branch side reach tia_out through the units, and they bound its
* size, because the branch, off, may cost the first range 5% of bandwidth.
.subckt tia_rf_lo in out lo lo_n vdd vss
xsn branch lo   in vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=4.64 as=4.64 pd=36.64 ps=36.64   $ 8 fingers, most of the switch at fast
xsp branch lo_n in vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=9.28 as=9.28 pd=68.64 ps=68.64   $ 10 fingers, about 500 Ohm at slow
x1  branch out vss tia_rf_unit
x2  branch out vss tia_rf_unit
x3  branch out vss tia_rf_unit
.ends tia_rf_lo

* ============================================================================
* input clamp
* ============================================================================

* A diode-connected lvt NMOS from in to tia_out. In use in - tia_out stays
* under 0.1 V in either range, where the clamp carries nA. A return of mA
* drives tia_out to vss and the clamp holds in within one Vgs of it.
.subckt tia_clamp in out vss
xc in in out vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.32 as=4.64 pd=18.32 ps=36.64   $ 4 fingers, in at 1.853 V for 5 mA at ss, 1.98 V, 85 C (make crossings, extracted)
.ends tia_clamp

* ============================================================================
* core
* ============================================================================
.subckt tia_core in tia_out lo lo_n vdd vss
xamp   in tia_out vdd vss tia_amp
xrf    in tia_out vss tia_rf
xrf_lo in tia_out lo lo_n vdd vss tia_rf_lo
xclamp in tia_out vss tia_clamp
.ends tia_core
