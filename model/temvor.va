// ----------------------------------------------------------------------------
// temvor.va    behavioural model of the Temvor front end
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module temvor(in, outp, outn, vdd, vss, ib_tail, ib_ota, ib_buf, lo);

inout in, outp, outn, vdd, vss, ib_tail, ib_ota, ib_buf, lo;
electrical in, outp, outn, vdd, vss, ib_tail, ib_ota, ib_buf, lo;
electrical amp, tia, post, post_rate, ota, gate, enoise, ota_noise;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

// shunt-feedback inverter
parameter real vin0              = 0.9    from (0:inf); // trip point, the input's DC level
parameter real rf                = 5k     from (0:inf); // feedback resistance
parameter real a0                = 10     from (0:inf); // inverter gain, inverting
parameter real fa                = 1G     from (0:inf); // inverter pole
parameter real cin               = 100f   from [0:inf); // input capacitance
parameter real cf                = 0      from [0:inf); // feedback capacitance

// the same, second range
parameter real vin0_lo           = 0.9    from (0:inf);
parameter real rf_lo             = 500    from (0:inf); // Rf with the switched branch across it
parameter real a0_lo             = 10     from (0:inf);
parameter real fa_lo             = 1G     from (0:inf);
parameter real cin_lo            = 100f   from [0:inf);
parameter real cf_lo             = 0      from [0:inf);

// range select
parameter real lo_width          = 50m    from (0:inf); // V, spread of the weight about vdd / 2

// post-amplifier, differential, second order
parameter real gpa               = 1                  ; // gain, signed
parameter real fpa               = 3G     from (0:inf); // natural frequency
parameter real qpa               = 0.5    from (0:inf);
parameter real vmax_pa           = 1      from (0:inf); // output limit, tanh
parameter real vmax_pa_lo        = 1      from (0:inf); // the same, second range

// followers
parameter real gf                = 0.8    from (0:inf);
parameter real rout              = 100    from (0:inf);
parameter real cout              = 0      from [0:inf);
parameter real vcm               = 0.7                ; // output common mode

// restoration integrator
parameter real a_ota             = 1e4    from (0:inf);
parameter real f_ota1            = 1      from (0:inf);
parameter real f_ota2            = 1M     from (0:inf);
parameter real vg_ref            = 0.5                ; // gate voltage at balance, first range
parameter real slew_up           = 1e9    from (0:inf); // V/s, tail current into Cc
parameter real slew_down         = 1e9    from (0:inf); // V/s

// sink law, a power of the softplus of the gate voltage
parameter real sink_is           = 10u    from (0:inf);
parameter real sink_vt           = 0.5                ;
parameter real sink_vs           = 0.05   from (0:inf);
parameter real sink_p            = 1      from (0:inf);
parameter real i_balance         = 10u    from [0:inf); // sink current with no photocurrent
parameter real i_balance_lo      = 40u    from [0:inf); // the same, second range

// noise densities
parameter real noise_in          = 0      from [0:inf); // input current, A^2/Hz
parameter real noise_flicker     = 0      from [0:inf); // input current, A^2 at 1 Hz
parameter real noise_amp         = 0      from [0:inf); // inverter input voltage, V^2/Hz
parameter real noise_sink0       = 0      from [0:inf); // sink current, A^2/Hz
parameter real noise_sink1       = 0      from [0:inf); // its rise, A^2/Hz per A of sink current
parameter real noise_ota         = 0      from [0:inf); // integrator input voltage, V^2/Hz
parameter real noise_ota_flicker = 0      from [0:inf); // the same, V^2 at 1 Hz
parameter real noise_in_lo       = 0      from [0:inf); // second range
parameter real noise_flicker_lo  = 0      from [0:inf);
parameter real noise_amp_lo      = 0      from [0:inf);

// output offset
parameter real offset            = 0                  ; // differential, V, the integrator's systematic one
parameter real offset_sigma      = 0      from [0:inf); // mismatch sigma, V
parameter real offset_draw       = 0                  ; // draw, in sigmas

// pins
// Each bias pin is a resistor to vss that gives the chain's pin voltage at the
// bench's bias current. The supply pin draws the chain's idle current. The
// pin lo is only sensed and loads nothing, so it must be driven.
parameter real r_ib_tail         = 30k    from (0:inf);
parameter real r_ib_ota          = 120k   from (0:inf);
parameter real r_ib_buf          = 30k    from (0:inf);
parameter real idd               = 0      from [0:inf);
parameter real idd_lo            = 0      from [0:inf);

real w, trip, gain, pole, vlimit, balance;
real vdiff, linear, rate_limit, vg, x, sink_total;

analog begin

  // range weight
  // A smooth weight in place of transition(), which OpenVAF compiles wrongly.
  w = 0.5 * (1 + tanh((V(lo, vss) - V(vdd, vss) / 2) / lo_width));

  trip    = vin0 + w * (vin0_lo - vin0);
  gain    = a0 + w * (a0_lo - a0);
  pole    = fa + w * (fa_lo - fa);
  vlimit  = vmax_pa + w * (vmax_pa_lo - vmax_pa);
  balance = i_balance + w * (i_balance_lo - i_balance);

  // shunt-feedback inverter
  // The branch sits across Rf, so the feedback blends as a conductance.
  I(in, vss)   <+ (cin + w * (cin_lo - cin)) * ddt(V(in, vss));
  I(in, tia)   <+ V(in, tia) * ((1 - w) / rf + w / rf_lo) + (cf + w * (cf_lo - cf)) * ddt(V(in, tia));

  I(amp, vss)  <+ V(amp, vss) + gain * (V(in, vss) + V(enoise, vss) - trip);
  I(amp, vss)  <+ ddt(V(amp, vss)) / (`M_TWO_PI * pole);
  V(tia, vss)  <+ trip + V(amp, vss);

  // post-amplifier
  I(post, vss)      <+ ddt(V(post, vss)) / (`M_TWO_PI * fpa) - V(post_rate, vss);
  I(post_rate, vss) <+ ddt(V(post_rate, vss)) / (`M_TWO_PI * fpa)
                       - vlimit * tanh(gpa * (V(tia, vss) - trip) / vlimit)
                       + V(post, vss) + V(post_rate, vss) / qpa;

  // followers
  I(outp, vss) <+ (V(outp, vss) - vcm - gf * V(post, vss) / 2) / rout + cout * ddt(V(outp, vss));
  I(outn, vss) <+ (V(outn, vss) - vcm + gf * V(post, vss) / 2) / rout + cout * ddt(V(outn, vss));

  // restoration integrator
  // The first stage's rate is limited as slew * tanh(linear / slew), which
  // leaves the small-signal response exactly that of the linear integrator.
  vdiff  = V(outp, outn) + V(ota_noise, vss) - offset - offset_draw * offset_sigma;
  linear = `M_TWO_PI * f_ota1 * (a_ota * vdiff - V(ota, vss));
  if (linear > 0)
    rate_limit = slew_up;
  else
    rate_limit = slew_down;
  I(ota, vss)  <+ (ddt(V(ota, vss)) - rate_limit * tanh(linear / rate_limit)) / (`M_TWO_PI * f_ota1);
  I(gate, vss) <+ V(gate, vss) - V(ota, vss);
  I(gate, vss) <+ ddt(V(gate, vss)) / (`M_TWO_PI * f_ota2);

  // photocurrent sink
  // The replica's own sink sets the balance, so the sink carries i_balance
  // with no photocurrent and can give back up to i_balance. The gate's anchor
  // does not follow the range, so a range change is a 30 uA step to the loop,
  // as in the chain.
  vg = vg_ref + V(gate, vss);
  x  = (vg - sink_vt) / sink_vs;
  if (x > 40)
    sink_total = sink_is * pow(x, sink_p);
  else
    sink_total = sink_is * pow(ln(1 + exp(x)), sink_p);
  I(in, vss)   <+ sink_total - balance;

  // noise
  I(enoise, vss) <+ V(enoise, vss);
  I(enoise, vss) <+ white_noise(noise_amp + w * (noise_amp_lo - noise_amp), "amplifier");
  I(in, vss)     <+ white_noise(noise_in + w * (noise_in_lo - noise_in), "input");
  I(in, vss)     <+ flicker_noise(noise_flicker + w * (noise_flicker_lo - noise_flicker), 1, "flicker");
  I(in, vss)     <+ white_noise(noise_sink0 + noise_sink1 * max(sink_total, 0), "sink");
  I(ota_noise, vss) <+ V(ota_noise, vss);
  I(ota_noise, vss) <+ white_noise(noise_ota, "integrator");
  I(ota_noise, vss) <+ flicker_noise(noise_ota_flicker, 1, "integrator_flicker");

  // pins
  I(ib_tail, vss) <+ V(ib_tail, vss) / r_ib_tail;
  I(ib_ota, vss)  <+ V(ib_ota, vss) / r_ib_ota;
  I(ib_buf, vss)  <+ V(ib_buf, vss) / r_ib_buf;
  I(vdd, vss)     <+ idd + w * (idd_lo - idd);

end

endmodule
