# Second-range switch: bandwidth of the first range against the step's spread

The first cut of the second range's switch was a transmission gate of an 8 um lvt NMOS and a
32 um lvt PMOS, with the PMOS's n-well tied to `in` to remove its body effect, in series with four
Rf units in parallel. Its step from the first range spread over 4 dB between the corners, from
9.3 dB at slow to 13.4 dB at fast, against the project's 10.5 dB to 13.5 dB. A wider PMOS
(96 um) with its well on `in` brought the spread to 0.65 dB, but cost the first range 30% of its
bandwidth (1090 MHz to 762 MHz at tt).

Cause: both ends of the switch rest at the trip point, 0.85 V at slow, where an lvt NMOS with
1.62 V on its gate has almost no drive and the PMOS has about 0.2 V of overdrive. The switch's
resistance then moves from about 140 Ohm at fast to 750 Ohm at slow (an ngspice operating point
of each device at the trip point). A well tied to `in` puts the junction of the switch's other
side between `in` and the branch node, which reaches tia_out through the units, so the off
switch adds a feedback capacitance across Rf.

Fix: the PMOS's well is on vdd, where its junctions go to an AC ground, and the branch has three
units (533 Ohm) in place of four. The PMOS was then sized between the first range's bandwidth,
which the off branch may reduce by 5%, and the step's spread. Each line below is the ac and step
benches at slow (`signoff sim signoff/temvor.toml ac|step --corner C --schematic`), against the
same chain without the branch (1026 MHz at slow). These runs had an 8 um clamp, where the final
clamp is 12 um.

| NMOS / PMOS (um) | first-range bandwidth at slow | step at slow, tt, fast (dB) |
|---|---|---|
| 16 / 128 | 933 MHz (-9.1%) | 11.67, 12.75, 12.98 |
| 16 / 96 | 950 MHz (-7.4%) | 11.22, 12.57, 12.83 |
| 24 / 80 | 966 MHz (-5.8%) | 11.32, 12.67, 12.92 |
| 24 / 64 | 975 MHz (-5.0%) | 11.04, 12.57, 12.84 |
| 4 / 96 | 976 MHz | 10.55, 12.11, 12.47 |

The switch is 24 um and 64 um. Its step spreads 1.8 dB over the corners, more than the 1.5 dB
that was planned, and stays within the project's 10.5 dB to 13.5 dB at every corner with at
least 0.5 dB to spare. The first range's peaking at slow rises by 0.21 dB, within the 0.3 dB
allowed.

On the drawn core the branch costs more. The first range's bandwidth at slow was 794 MHz
(`signoff run signoff/temvor.toml` on commit 8bbcdb7, extracted) against 945 MHz on the core
drawn without the second range, with the 16 um clamp and the narrower pair of
`doc/notes/pulse-full-scale.md` also in. The extraction gives 18.5 fF between `in` and the
branch node and 10.2 fF between `in` and tia_out (5.1 fF before), and 53 fF of wiring on tia_out
(33 fF before). The branch node reaches tia_out through the three units, so its coupling to `in`
acts as feedback capacitance across Rf. The two nets run side by side in the switch's
interleaved source and drain columns, and `in` crosses the resistor array on metal4; how the
18.5 fF divides between them was not extracted. The step read
10.68 dB at slow, 12.52 dB at tt and 12.90 dB at fast.

The crossings then found the step at 10.34 dB with slow devices and low passives at 1.62 V and
-20 C (`make crossings`), below the project's 10.5 dB. The switch's NMOS was widened from 24 um
to 32 um (eight fingers under the PMOS's ten), which helps most at slow. The step now reads
10.98 dB at slow, 12.71 dB at tt and 13.04 dB at fast, and 10.71 dB at that crossing, and the first
range's bandwidth at slow 771 MHz (`signoff run signoff/temvor.toml` on commit 29a4ab0,
extracted).
