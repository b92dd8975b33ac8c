* Temvor model against the whole chain, in one ac deck

* netlist.spice holds the corner's header, the signed-off cells and the top
* level; model.spice the fitted model card, both written by
* measure.model_bench
.include netlist.spice
.include model.spice

* supply
vdd      vdd 0 {vdd}

* ============================================================================
* Transistor chain
* ============================================================================

iibtail  vdd ib_tail 20u
iibota   vdd ib_ota  5u
iibbuf   vdd ib_buf  20u

* range select, from a logic output
vrange   range_drive 0 {range*vdd}
rrange   range_drive lo 1k

iph      0 in dc {iavg} ac 1
cpd      in 0 0.5p
cloadp   outp 0 1p
cloadn   outn 0 1p

xdut     in outp outn vdd 0 ib_tail ib_ota ib_buf lo temvor

* ============================================================================
* Model, on the same bench
* ============================================================================

iibtail_m vdd m_ib_tail 20u
iibota_m  vdd m_ib_ota  5u
iibbuf_m  vdd m_ib_buf  20u

* range select, driven as the chain's
vrange_m m_range_drive 0 {range*vdd}
rrange_m m_range_drive m_lo 1k

iph_m    0 m_in dc {iavg} ac 1
cpd_m    m_in 0 0.5p
cloadp_m m_outp 0 1p
cloadn_m m_outn 0 1p

nmodel   m_in m_outp m_outn vdd 0 m_ib_tail m_ib_ota m_ib_buf m_lo temvor_model

.control
pre_osdi temvor.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach current 0 50u
  alterparam iavg = $current
  reset

  op
  let chain_outp = v(outp)
  let chain_outn = v(outn)
  let model_outp = v(m_outp)
  let model_outn = v(m_outn)
  echo "chain_outp chain_outn model_outp model_outn" > compare_op_{$current}.dat
  echo "$&chain_outp $&chain_outn $&model_outp $&model_outn" >> compare_op_{$current}.dat

  ac dec 20 10 10g
  let chain = v(outp) - v(outn)
  let model = v(m_outp) - v(m_outn)
  wrdata compare_ac_{$current}.dat chain model

  noise v(outp,outn) iph dec 20 1k 200meg
  setplot previous
  wrdata compare_chain_noise_{$current}.dat inoise_spectrum
  noise v(m_outp,m_outn) iph_m dec 20 1k 200meg
  setplot previous
  wrdata compare_model_noise_{$current}.dat inoise_spectrum
end
.endc

.end
