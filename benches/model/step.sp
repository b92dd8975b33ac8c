* Temvor model against the whole chain: an ambient photocurrent step and back

* netlist.spice holds the corner's header, the signed-off cells and the top
* level; model.spice the fitted model card; step_timing.spice the step's
* timing. All three are written by measure.model_bench.
.include netlist.spice
.include model.spice
.include step_timing.spice

* supply
vdd      vdd 0 {vdd}

* ambient photocurrent, 0 to 50 uA and back, with 200 ns edges
.param step_edge = 200n
.param step_high = 50u
.csparam step_stop = {step_down_at + step_window + step_edge}

* ============================================================================
* Transistor chain
* ============================================================================

iibtail  vdd ib_tail 20u
iibota   vdd ib_ota  5u
iibbuf   vdd ib_buf  20u

* range select, from a logic output
vrange   range_drive 0 {range*vdd}
rrange   range_drive lo 1k

iph      0 in pwl(0 0 {step_up_at} 0 {step_up_at+step_edge} {step_high}
+                 {step_down_at} {step_high} {step_down_at+step_edge} 0)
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

iph_m    0 m_in pwl(0 0 {step_up_at} 0 {step_up_at+step_edge} {step_high}
+                   {step_down_at} {step_high} {step_down_at+step_edge} 0)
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

* Gear integration, for the chain's stiff fast poles against a loop that
* settles over tens of microseconds. The step limit serves the settling's
* read-out, and the sources' breakpoints hold the edges. At tt, 200 ns moves
* every settle time by at most 6 ns and each error by 0.1 mV against 10 ns.
option method=gear
save v(outp) v(outn) v(m_outp) v(m_outn)
tran 20n $&step_stop 0 200n
let chain = v(outp) - v(outn)
let model = v(m_outp) - v(m_outn)
wrdata step.dat chain model
.endc

.end
