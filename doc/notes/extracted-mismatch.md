# Mismatch on the extracted core

The offset_mismatch row runs its 200 seeded samples at slow on the extracted core. The
extraction keeps every drawn finger as its own device (32 pair fingers of w=4.5 um, and 16 NMOS
fingers of w=1.8 um and 16 PMOS fingers of w=7.2 um in the inverter row, dummies aside), and the
kit draws one threshold mismatch for each, so every finger gets its own draw, as on silicon. The end dummies stay in the
extracted netlist with all terminals on a rail and carry no current.

Over the 200 samples the output offset after the loop has a sigma of 1.73 mV and a largest value
of 6.35 mV, the same at 0, 25 and 50 uA, and every sample is within 15 mV (`signoff run
signoff/temvor.toml` on commit 9b6f2ae). The schematic first cut, with one draw per schematic
device and a quarter-size replica, gave 1.68 mV and 4.6 mV. The residual offset is the OTA's
own, which the loop does not remove, so the drawn core barely moves it.
