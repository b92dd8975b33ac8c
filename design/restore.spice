* ----------------------------------------------------------------------------
* restore.spice    DC-restoration integrator and photocurrent sink
* ----------------------------------------------------------------------------

.subckt restore outp outn sink ib_ota vdd vss

* ============================================================================
* Bias
* ============================================================================

* bias diode, mirrored at twice its size by the replica sink in the core
xbias    ib_ota ib_ota vss    vss  sky130_fd_pr__nfet_01v8     w=2   l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58

* PMOS reference
xpcopy   pbias  ib_ota vss    vss  sky130_fd_pr__nfet_01v8     w=2   l=4  ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 5 uA, same as the diode
xpbias   pbias  pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=8   l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low overdrive leaves tail headroom at slow

* ============================================================================
* First stage
* ============================================================================

xtail    tail   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.8 l=5  ad=0.23 as=0.23 pd=2.18  ps=2.18   $ 375 nA, sets gm1 and with it the crossover

* outp drives the output side of the mirror, so the sink gate rises when
* outp is above outn. Swapping the inputs makes the loop positive.
xinn     mirror outn   tail   tail sky130_fd_pr__pfet_01v8_lvt w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ weak inversion, area for offset, lvt for headroom
xinp     stage1 outp   tail   tail sky130_fd_pr__pfet_01v8_lvt w=20  l=4  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ same as xinn

xloadd   mirror mirror vss    vss  sky130_fd_pr__nfet_01v8     w=4   l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ long for matching, gm no higher than the pair
xloado   stage1 mirror vss    vss  sky130_fd_pr__nfet_01v8     w=4   l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ same as xloadd

* ============================================================================
* Second stage
* ============================================================================

xdrive   gate   stage1 vss    vss  sky130_fd_pr__nfet_01v8     w=10  l=1  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 165 uS puts the RHP zero near 2.6 MHz
xpull    gate   pbias  vdd    vdd  sky130_fd_pr__pfet_01v8     w=16  l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA, gate_v of the loop bench 1.38 V at slow, 50 uA, second range

* Miller capacitor, 10 pF with the bottom plates on gate
* A discharged capacitor holds gate at the Vgs of xdrive, close to the sink's
* own operating point, so no start-up clamp is fitted.
xcc1     stage1 gate   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcc2     stage1 gate   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ============================================================================
* Sink
* ============================================================================

xsink    sink   gate   source vss  sky130_fd_pr__nfet_01v8     w=10  l=1  ad=2.9  as=2.9  pd=20.58 ps=20.58  $ Vdsat 0.18 V at 60 uA at slow
xrs      source vss    vss         sky130_fd_pr__res_high_po_1p41 l=16.2                                      $ 4 kOhm, holds gm within 1.7x from 10 to 60 uA

* ============================================================================
* Wire loads
* ============================================================================

c_wire_gate   gate   vss 10f
c_wire_stage1 stage1 vss 5f
c_wire_mirror mirror vss 3f
c_wire_tail   tail   vss 3f
c_wire_pbias  pbias  vss 3f
c_wire_ib_ota ib_ota vss 5f
c_wire_sink   sink   vss 8f
.ends restore
