# Input clamp: 12 um left 4 mV at a crossing

The input clamp was first a 12 um diode-connected lvt NMOS from `in` to `tia_out`. With 20 ns
returns of up to 5 mA it held the highest oxide voltage at `in` to 1.76 V at slow, 1.73 V at tt
and 1.70 V at fast in the first range, and under 1.61 V in the second (`signoff sim` of the
overload bench on the schematic, three corners, both ranges). At ss, 1.98 V and 85 C with high
passives, a crossing of the specification's ranges, it read 1.954 V, over the kit's 1.95 V.

Cause: a 5 mA return drives `tia_out` to vss through the inverter's NMOS, and `in` then sits one
clamp Vgs above it. At that crossing the NMOS pulls `tia_out` least and the clamp's threshold is
highest, because the resistors are high and the devices slow and hot.

Fix: the clamp is 16 um (four fingers of 4 um), which reads 1.825 V at that crossing on the same
bench. On the extracted core it reads 1.853 V there (crossing slow_hot_high of `make crossings`
on commit 64c915e, `doc/notes/corner-crossings.md`), 0.097 V under the rating, and 1.69 V at
worst over the sign-off corners. It cost under 1% of the first range's bandwidth
on the schematic (1083 MHz to 1075 MHz at tt).
