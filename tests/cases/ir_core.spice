* ----------------------------------------------------------------------------
* ir_core.spice    small R-extracted core for the IR drop tests
* ----------------------------------------------------------------------------

.subckt core_flat in vdd vss pa_p nbias

* core fingers, the NMOS drawn source first
X0 vss.t0 in.t0 tia_out.t0 vss.t1 sky130_fd_pr__nfet_01v8_lvt ad=0.441 pd=2.29 as=0.441 ps=2.29 w=1.8 l=0.15
X1 tia_out.t1 in.t1 vdd.t0 vdd.t1 sky130_fd_pr__pfet_01v8_lvt ad=1.044 pd=7.49 as=1.044 ps=7.49 w=7.2 l=0.35

* replica fingers, on a flattened copy of rin, the PMOS drawn source first
X2 ref core_rin_0.rin.t0 vss.t2 vss.t1 sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15
X3 vdd.t2 core_rin_0.rin.t1 ref vdd.t1 sky130_fd_pr__pfet_01v8_lvt
+ w=7.2 l=0.35

* gated by in or on the rails, but no finger
X4 in.t2 in.t3 tia_out.t2 vss.t1 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15   $ clamp
X5 tail tia_out.t3 pa_p vss.t1 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.18
X6 vss.t3 vss.t4 vss.t3 vss.t1 sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15
X7 core_rin_0.rin nbias vss.t5 vss.t1 sky130_fd_pr__nfet_01v8 w=4 l=4
X8 tia_out.t4 core_rf_0.m1 vss.t6 sky130_fd_pr__res_high_po_1p41 l=5.74

* rails
R0 vdd vdd.n0 0.6
R1 vdd.n0 vdd.t0 29.96
R2 vdd.n0 vdd.n1 1.2
R3 vdd.n1 vdd.t2 29.96
R4 vdd.n1 vdd.t1 4.5
R5 vss vss.n0 0.6
R6 vss.n0 vss.t0 39.68
R7 vss.n0 vss.n1 1.2
R8 vss.n1 vss.t2 39.68
R9 vss.n1 vss.t1 4.5
R10 vss.n1 vss.t3 2.0
R11 vss.t3 vss.t4 0.1
R12 vss.n0 vss.t5 3.0
R13 vss.n0 vss.t6 3.0

* signal nets
R14 in in.t0 1.5
R15 in.t0 in.t1 0.8
R16 in.t1 in.t2 0.8
R17 in.t2 in.t3 0.1
R18 core_rin_0.rin core_rin_0.rin.t0 2.1
R19 core_rin_0.rin.t0 core_rin_0.rin.t1 0.8
R20 tia_out.t0 tia_out.t1 0.4
R21 tia_out.t1 tia_out.t2 0.4
R22 tia_out.t2 tia_out.t3 0.4
R23 tia_out.t3 tia_out.t4 0.4
C0 in vss 1.2f
.ends
