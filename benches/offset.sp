* Temvor offset: output offset after the loop, 0 to 50 uA on one sample

.include ../design/temvor.spice

.param iavg=0
.param range=0

* supply and bench references
vdd     vdd 0 {vdd}
iibtail vdd ib_tail 20u
iibota  vdd ib_ota  5u
iibbuf  vdd ib_buf  20u

* range select, from a logic output
vrange  range_drive 0 {range*vdd}
rrange  range_drive lo 1k

* photodiode
iph 0 in dc {iavg}
cpd in 0 0.5p

* converter inputs
cloadp outp 0 1p
cloadn outn 0 1p

xdut in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

.control
set num_threads=1

* every average current is solved on the same mismatch sample, so a part counts
* as within 15 mV only when it holds over the whole range
echo "iavg offset_mv drift_mv" > offset.dat
foreach level 0 25e-6 50e-6
  alterparam iavg = $level
  reset
  op
  tran 50n 20u
  let vdiff = v(outp) - v(outn)
  meas tran v_end   find vdiff at=20u
  meas tran v_early find vdiff at=15u
  let offset_mv = v_end * 1e3
  let drift_mv = (v_end - v_early) * 1e3
  echo "$level $&offset_mv $&drift_mv" >> offset.dat
  destroy all
end
.endc

.end
