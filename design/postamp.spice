* ----------------------------------------------------------------------------
* postamp.spice    resistor-loaded lvt pair after the TIA
* ----------------------------------------------------------------------------

.subckt postamp tia_out ref pa_p pa_n ib_tail vdd vss

* ============================================================================
* input pair
* ============================================================================

* The pair shares the core's NMOS device, so the tail node only sits 0.15 V
* above vss at slow. The pair runs near weak inversion there, and its width
* is a trade of that headroom against its linear range at the full scale.
xm_p pa_p tia_out tail vss sky130_fd_pr__nfet_01v8_lvt w=45  l=0.18 ad=13.05 as=13.05 pd=90.58  ps=90.58    $ 40 uA at slow compresses 8.9%, 66 fF on tia_out
xm_n pa_n ref     tail vss sky130_fd_pr__nfet_01v8_lvt w=45  l=0.18 ad=13.05 as=13.05 pd=90.58  ps=90.58    $ l=0.18 halves gds, gain holds at fast

* ============================================================================
* loads
* ============================================================================

xr_p1 vdd pa_p vss sky130_fd_pr__res_high_po_1p41 l=5.04   $ 1.44 kOhm, two in parallel give 720 Ohm
xr_p2 vdd pa_p vss sky130_fd_pr__res_high_po_1p41 l=5.04
xr_n1 vdd pa_n vss sky130_fd_pr__res_high_po_1p41 l=5.04
xr_n2 vdd pa_n vss sky130_fd_pr__res_high_po_1p41 l=5.04

* ============================================================================
* tail mirror
* ============================================================================

* The tail runs at only 1.6 uA/um to keep its Vdsat at 0.072 V at slow,
* because the tail node has about 0.16 V there.
xm_bias ib_tail ib_tail vss vss sky130_fd_pr__nfet_01v8 w=12  l=0.5  ad=3.48  as=3.48  pd=24.58  ps=24.58    $ 20 uA diode, same density as the tail
xm_tail tail    ib_tail vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5  ad=104.4 as=104.4 pd=720.58 ps=720.58   $ ratio 30, 0.54 to 0.58 mA
.ends postamp
