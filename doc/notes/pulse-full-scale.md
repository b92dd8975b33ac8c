# First range's full scale compressed at slow

A 40 uA pulse of 20 ns, the first range's full scale, read 10.1% below the deck's own AC
transimpedance at slow, against the project's 10% (`signoff sim signoff/temvor.toml pulse --corner
slow --schematic --at ipulse=40u`). It read 6.6% at tt and 3.9% at fast. The second range's
150 uA read 9.2% at slow.

Cause: the post-amplifier pair compresses. At slow the difference tia_out - ref grows 4.00 times
from 10 uA to 40 uA (62 mV), and pa_p - pa_n only 3.68 times, so the pair alone takes 8.1%. It
runs near weak inversion at slow and -20 C (gm/Id about 22) for the tail's headroom, and Rf is
highest there, so the pair sees its largest input at its smallest linear range.

Attempts, each the pulse bench at slow with 40 uA and the ac bench at fast on the schematic:

| change | 40 uA at slow | zt at fast |
|---|---|---|
| none (pair 72 um a side, tail 0.6 mA) | 10.11% | 69.02 dBOhm |
| 23 uA into ib_tail | 9.63% | |
| 26 uA into ib_tail | 9.26% | |
| pair 60 um | 9.65% | 68.80 dBOhm |
| pair 54 um | 9.38% | 68.66 dBOhm |
| pair 48 um | 9.06% | 68.49 dBOhm |
| pair 45 um | 8.89% | 68.39 dBOhm |
| pair 36 um | 8.30% | 68.01 dBOhm |

A larger tail current changes the bias pin's 20 uA and raises the tail mirror's Vdsat at slow,
where the tail node has about 0.16 V.

Fix: the pair is 45 um a side (ten fingers a row in the quad in place of sixteen). It costs
0.6 dB of transimpedance at fast, and the tail at slow falls from 0.164 V to 0.145 V, still 23 mV
above the tail mirror's Vdsat plus 50 mV. The noise at fast and 50 uA rises from 129.4 nA to
131.1 nA, and the bandwidth at slow rises from 967 MHz to 1050 MHz, because tia_out carries less
of the pair's gate.
