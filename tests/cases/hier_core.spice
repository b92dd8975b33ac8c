* ----------------------------------------------------------------------------
* hier_core.spice    two-level cell for the loop-break tests
* ----------------------------------------------------------------------------

.subckt finger in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.04 as=1.04
+ pd=7.78 ps=7.78
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.4 l=0.35   $ drain first
.ends finger

.subckt amp in out vdd vss
x1 in out vdd vss finger
x2 in out vdd vss finger
c_wire out vss 10f
.ends amp

.subckt copy ref nbias vdd vss
xamp rin ref vdd vss amp
xr   rin ref vss sky130_fd_pr__res_high_po_1p41 l=5.74
xs   rin nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
.ends copy

.subckt top in nbias vdd vss
xamp  in out vdd vss amp
xrf   in out vss sky130_fd_pr__res_high_po_1p41 l=5.74
xcopy ref nbias vdd vss copy
* source on the output net: counted as a drain
xflip vss in out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
* diode-connected across the loop, like the input clamp: stays
xclamp in in out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xclamp_flip out in in vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends top
