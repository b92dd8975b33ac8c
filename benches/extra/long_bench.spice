* Temvor long run: supply, references, range select and loads

* Included by the long-run decks. dut.spice, written beside each deck by
* measure.long_run, sets range and holds the device under test.

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode and converter inputs
cpd     in 0 0.5p
cloadp  outp 0 1p
cloadn  outn 0 1p
