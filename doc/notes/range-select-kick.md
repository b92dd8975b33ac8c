# Range select kicked by the overload returns

`make stress` on commit 82a7c68 runs the overload bench's returns (20 ns, 0.5 mA to 5 mA) on every
device. In the second range the range switches' PMOS reach 2.108 V from gate to body at fast and
1.956 V at tt, and the range inverter's PMOS 2.108 V from drain to source at fast, over the kit's
1.95 V. In normal use the same devices sit at the supply, 1.98 V at fast and 1.8 V at tt.

Cause: a return lifts `in` by about 1.7 V in a few hundred picoseconds. The switches' gates are
coupled to `in` and to the branch node through their gate capacitance, so `lo` (driven through
the bench's 1 kOhm) rises to about 2.04 V and `lo_n` falls to about -0.13 V at fast before the
range inverter (1 um and 3 um at 0.15 um) and the source pull them back.

Fix: none yet, because it needs a redraw of the core. A stiffer `lo_n` (a wider range inverter or
a capacitor from `lo_n` to its rail) and a lower source impedance on `lo` would hold both within
the supply. The datasheet's stress section states the figures.
