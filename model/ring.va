// =============================================================================
// ring.va                      Behavioural injection-locked ring oscillator
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module maglock_ring(inj_p, inj_n, b0, b1, b2, b3, b4,
                    f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10,
                    op, on, dp, dn, fm, vss);

  inout inj_p, inj_n, b0, b1, b2, b3, b4;
  inout f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10;
  inout op, on, dp, dn, fm, vss;
  electrical inj_p, inj_n, b0, b1, b2, b3, b4;
  electrical f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10;
  electrical op, on, dp, dn, fm, vss;
  electrical phase;

  // ---------------------------------------------------------------------------
  // Tuning law
  // ---------------------------------------------------------------------------
  // f = (fbase + kb1 band + kb2 band^2) (1 + kf1 x + kf2 x^2), x = (fine - 1024) / 2048
  parameter real fbase = 1.6e9 from (0:inf);
  parameter real kb1   = 77.4e6;
  parameter real kb2   = 0.0;
  parameter real kf1   = 0.14;
  parameter real kf2   = 0.0;

  // ---------------------------------------------------------------------------
  // Injection, divider and start
  // ---------------------------------------------------------------------------
  parameter real fnom      = 3.0e9 from (0:inf);
  parameter real beta      = 0.7   from [0:1];
  parameter real inj_phase = 0.0;
  parameter real ndiv      = 24    from (0:inf);
  parameter real div_phase = 0.0;
  parameter real phase0    = 0.0;

  // ---------------------------------------------------------------------------
  // Levels
  // ---------------------------------------------------------------------------
  parameter real vth   = 0.6;
  parameter real vsw   = 0.02  from (0:inf);
  parameter real vinj  = 0.1   from (0:inf);
  parameter real vcm   = 2.9;
  parameter real amp   = 0.3;
  parameter real vdiv  = 1.2;
  parameter real gdiv  = 50.0  from (0:inf);
  parameter real gleak = 1e-12 from [0:inf);

  real band, fine, x, freq, pulse, theta, pull;

  analog begin
    // Codes, decoded with a smooth threshold
    band = 0.5 * (1 + tanh((V(b0, vss) - vth) / vsw))
         + 1.0 * (1 + tanh((V(b1, vss) - vth) / vsw))
         + 2.0 * (1 + tanh((V(b2, vss) - vth) / vsw))
         + 4.0 * (1 + tanh((V(b3, vss) - vth) / vsw))
         + 8.0 * (1 + tanh((V(b4, vss) - vth) / vsw));
    fine = 0.5 * (1 + tanh((V(f0, vss) - vth) / vsw))
         + 1.0 * (1 + tanh((V(f1, vss) - vth) / vsw))
         + 2.0 * (1 + tanh((V(f2, vss) - vth) / vsw))
         + 4.0 * (1 + tanh((V(f3, vss) - vth) / vsw))
         + 8.0 * (1 + tanh((V(f4, vss) - vth) / vsw))
         + 16.0 * (1 + tanh((V(f5, vss) - vth) / vsw))
         + 32.0 * (1 + tanh((V(f6, vss) - vth) / vsw))
         + 64.0 * (1 + tanh((V(f7, vss) - vth) / vsw))
         + 128.0 * (1 + tanh((V(f8, vss) - vth) / vsw))
         + 256.0 * (1 + tanh((V(f9, vss) - vth) / vsw))
         + 512.0 * (1 + tanh((V(f10, vss) - vth) / vsw));
    x = (fine - 1024.0) / 2048.0;
    // fm carries the relative frequency noise of the ring
    freq = (fbase + kb1 * band + kb2 * band * band) * (1 + kf1 * x + kf2 * x * x)
           * (1 + V(fm, vss));

    // Phase in cycles. The node holds only the deviation from fnom t, so its
    // value stays small and the solver tolerances act on the phase error.
    theta = fnom * $abstime + V(phase) + phase0;

    // A pulse of a quarter period pulls the phase at its rising edge towards
    // inj_phase by the fraction beta of the error, through an impulse
    // sensitivity of -sin().
    pulse = 0.5 * (1 + tanh(V(inj_p, inj_n) / vinj));
    pull = -beta * fnom / sqrt(2.0) * pulse
           * sin(2 * `M_PI * (theta - inj_phase - 0.125));

    I(phase) <+ ddt(V(phase));
    I(phase) <+ -(freq - fnom + pull);
    I(phase) <+ gleak * V(phase);

    // Outputs
    V(op, vss) <+ vcm + amp * sin(2 * `M_PI * theta);
    V(on, vss) <+ vcm - amp * sin(2 * `M_PI * theta);
    V(dp, vss) <+ 0.5 * vdiv * (1 + tanh(gdiv * sin(2 * `M_PI * (theta - div_phase) / ndiv)));
    V(dn, vss) <+ 0.5 * vdiv * (1 - tanh(gdiv * sin(2 * `M_PI * (theta - div_phase) / ndiv)));
  end

endmodule
