// =============================================================================
// phase.va                     Phase-domain injection-locked ring and TDC
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module maglock_phase(freq, delay, inj_en, m0, m1, tdc_noise, shift, ref, div, tdc, error, vss);

  inout freq, delay, inj_en, m0, m1, tdc_noise, shift, ref, div, tdc, error, vss;
  electrical freq, delay, inj_en, m0, m1, tdc_noise, shift, ref, div, tdc, error, vss;

  // Phases in cycles, each held as its deviation from a nominal ramp
  electrical phi, psi, hold, held;

  // ---------------------------------------------------------------------------
  // Reference and start
  // ---------------------------------------------------------------------------
  parameter real fref        = 125e6  from (0:inf);
  parameter real tref0       = 2e-9;
  parameter real nstart      = 24     from [16:24];
  parameter real phase0_ps   = 0.0;

  // ---------------------------------------------------------------------------
  // Fitted blocks
  // ---------------------------------------------------------------------------
  parameter real beta          = 0.7   from (0:2);
  parameter real div_delay_ps  = 200.0 from [0:inf);
  parameter real duty_n16      = 0.5   from (0:1);
  parameter real duty_n20      = 0.4   from (0:1);
  parameter real duty_n24      = 0.5   from (0:1);
  parameter real tdc_delay_ps  = 50.0  from [0:inf);
  parameter real tdc_offset_ps = 0.0;

  // ---------------------------------------------------------------------------
  // Windows and levels
  // ---------------------------------------------------------------------------
  parameter real inj_width_ps    = 40.0  from (0:inf);
  parameter real track_width_ps  = 20.0  from (0:inf);
  parameter real sample_width_ps = 50.0  from (0:inf);
  parameter real inj_steps       = 6.0   from [4:inf);
  parameter real track_steps     = 8.0   from [4:inf);
  parameter real sample_steps    = 6.0   from [4:inf);
  parameter real land_ps         = 0.05  from (0:inf);
  parameter real vdd             = 1.2   from (0:inf);
  parameter real vth             = 0.6;
  parameter real edge_gain       = 700.0 from (0:inf);
  parameter real tdc_gain        = 1e5   from (0:inf);
  parameter real hold_rate       = 8.0   from (0:inf);
  parameter real track_rate      = 20.0  from (0:inf);

  real tref, now, moved, k, ref_time, p, n, duty, f, fnom, select20, select24;
  real phase, divided, divided_tdc, sampled, wrapped, lead;
  real inj_start, inj_stop, sample_start, sample_stop;
  real gate_inj, gate_sample, gate_track, pull, target, enable;
  real next, distance, bound, running;

  analog begin
    // Reference period k and the time p since its edge. A reference shift
    // moves the edge, the windows and the TDC sample, never the ring. It is
    // stepped a quarter period after an edge, so k never jumps with it.
    tref     = 1.0 / fref;
    fnom     = nstart * fref;
    now      = $abstime;
    moved    = V(shift, vss) * 1e-12;
    k        = floor((now - tref0 - moved) / tref);
    ref_time = tref0 + moved + k * tref;
    p        = now - ref_time;

    // Divider ratio and counter duty from mod_sel
    select20 = 0.5 * (1 + tanh((V(m0, vss) - vth) / 0.02));
    select24 = 0.5 * (1 + tanh((V(m1, vss) - vth) / 0.02));
    n        = 16.0 + 4.0 * select20 + 8.0 * select24;
    duty     = duty_n16 + (duty_n20 - duty_n16) * select20 + (duty_n24 - duty_n16) * select24;

    // Free-running ring frequency from the tuning law of the deck, in GHz
    f = 1e9 * max(V(freq, vss), 0.1);

    // Phases: ring edges at whole phi, divided edges at whole psi
    phase   = fnom * (now - tref0) + V(phi) - fnom * (phase0_ps + tdc_offset_ps - div_delay_ps) * 1e-12;
    divided = fref * (now - tref0) + V(psi) - fref * (phase0_ps + tdc_offset_ps - div_delay_ps) * 1e-12;

    // Reference edge, a smooth step so that it sets no breakpoint
    V(ref, vss) <+ 0.5 * vdd * (1 + tanh(edge_gain * cos(2 * `M_PI * (fref * (now - tref0 - moved) - 0.25))));

    // -------------------------------------------------------------------------
    // Injection pull
    // -------------------------------------------------------------------------
    // e = phi(t) - f (t - t_inj) is the ring phase at the injection edge. It
    // is held on node held during a window just before the injection, and
    // de/dt = -beta g(t) held with the integral of g equal to one leaves
    // (1 - beta) e after the pulse. The pull is linear in the held error, so
    // a beta above one overshoots the edge as the ring does.
    inj_start = 1e-9 * V(delay, vss);
    inj_stop  = inj_start + inj_width_ps * 1e-12;
    enable    = min(max(V(inj_en, vss) / vdd, 0.0), 1.0);
    if (p >= inj_start && p < inj_stop && k >= 0)
      gate_inj = (1 - cos(2 * `M_PI * (p - inj_start) / (inj_stop - inj_start))) / (inj_stop - inj_start);
    else
      gate_inj = 0.0;
    wrapped = atan2(sin(2 * `M_PI * (phase - f * (p - inj_start))),
                    cos(2 * `M_PI * (phase - f * (p - inj_start)))) / (2 * `M_PI);

    // Time to the injection, wrapped into half a reference period either
    // side, so that the track window may start in the period before.
    lead = inj_start - p;
    if (lead > 0.5 * tref)
      lead = lead - tref;
    if (lead < -0.5 * tref)
      lead = lead + tref;
    if (lead > 0 && lead <= track_width_ps * 1e-12)
      gate_track = (1 - cos(2 * `M_PI * lead / (track_width_ps * 1e-12))) / (track_width_ps * 1e-12);
    else
      gate_track = 0.0;
    I(held) <+ ddt(V(held)) + track_rate * gate_track * (V(held) - wrapped);
    I(held) <+ 1e-15 * V(held);
    pull = -beta * gate_inj * enable * V(held);

    // -------------------------------------------------------------------------
    // Ring and divider
    // -------------------------------------------------------------------------
    // dphi/dt = f + pull and dpsi/dt = (f + pull) / N. Both phases hold their
    // nominal ramp until the first reference edge, so that the codes written
    // at the start do not move the initial phase error.
    running = (k >= 0) ? 1.0 : 0.0;
    I(phi) <+ ddt(V(phi)) - running * (f + pull - fnom);
    I(psi) <+ ddt(V(psi)) - running * ((f + pull) / n - fref);
    I(phi) <+ 1e-15 * V(phi);
    I(psi) <+ 1e-15 * V(psi);

    // Divided edge at the TDC input, div_delay after the ring edge, high
    // for the fraction duty of the divided period
    divided_tdc = divided - f / n * div_delay_ps * 1e-12;
    V(div, vss) <+ 0.5 * vdd * (1 + tanh(edge_gain * (cos(2 * `M_PI * (divided_tdc - duty / 2))
                                                    - cos(`M_PI * duty))));

    // -------------------------------------------------------------------------
    // TDC
    // -------------------------------------------------------------------------
    // The decision is the level of div at the reference edge plus the offset
    // and the input noise, so an early divided edge reads high. The divided
    // phase is taken back to that instant, and the result is held on a node
    // that settles during a short window after the edge.
    sample_start = tdc_delay_ps * 1e-12;
    sample_stop  = sample_start + sample_width_ps * 1e-12;
    sampled = divided_tdc - f / n * (p - (tdc_offset_ps + V(tdc_noise, vss)) * 1e-12);
    target  = vdd * 0.5 * (1 + tanh(tdc_gain * (cos(2 * `M_PI * (sampled - duty / 2))
                                                - cos(`M_PI * duty))));
    if (p >= sample_start && p < sample_stop && k >= 0)
      gate_sample = (1 - cos(2 * `M_PI * (p - sample_start) / (sample_stop - sample_start)))
                    / (sample_stop - sample_start);
    else
      gate_sample = 0.0;
    I(hold) <+ ddt(V(hold)) + hold_rate * gate_sample * (V(hold) - target);
    I(hold) <+ 1e-15 * V(hold);
    V(tdc, vss) <+ V(hold);

    // Ring timing error at the injection, in ps
    V(error, vss) <+ 1e12 * wrapped / f;

    // -------------------------------------------------------------------------
    // Time steps
    // -------------------------------------------------------------------------
    // Each window gets its own number of points. Outside them the step runs
    // to just past the next reference edge or window start, and everywhere to
    // just past the next divided edge, so that the bridges time every edge to
    // within land_ps.
    if (k >= 0 && p >= inj_start && p < inj_stop)
      bound = (inj_stop - inj_start) / inj_steps;
    else if (lead > 0 && lead <= track_width_ps * 1e-12)
      bound = min(track_width_ps * 1e-12 / track_steps, lead + land_ps * 1e-12);
    else if (k >= 0 && p >= sample_start && p < sample_stop)
      bound = (sample_stop - sample_start) / sample_steps;
    else begin
      next = tref - p;
      if (k < 0)
        next = tref0 + moved - now;
      if (lead > track_width_ps * 1e-12 && lead - track_width_ps * 1e-12 < next)
        next = lead - track_width_ps * 1e-12;
      if (inj_start > p && inj_start - p < next)
        next = inj_start - p;
      if (sample_start > p && sample_start - p < next)
        next = sample_start - p;
      bound = max(next, 0.0) + land_ps * 1e-12;
    end
    distance = (1.0 - (divided_tdc - floor(divided_tdc))) * n / f + land_ps * 1e-12;
    if (distance < bound)
      bound = distance;
    $bound_step(bound);
  end

endmodule
