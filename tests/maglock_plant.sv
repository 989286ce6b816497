// =============================================================================
// maglock_plant.sv             Reference-rate phase model of the analog loop
// =============================================================================
`timescale 1ps / 1fs

module maglock_plant (
  input  logic [4:0]  band,
  input  logic [10:0] fine,
  input  logic [4:0]  dcdl_coarse,
  input  logic [5:0]  dcdl_fine,
  input  logic        inj_en,
  input  logic [1:0]  mod_sel,
  output logic        clk_logic,
  output logic        ref_edge,
  output logic        div,
  output logic        tdc_q
);

  // ---------------------------------------------------------------------------
  // Parameters, typical unless a test sets them
  // ---------------------------------------------------------------------------
  real tref_ps        = 8000.0;
  real fbase          = 1.6e9;     // Hz, band 0 at mid fine code
  real kb1            = 77.4e6;    // Hz a band
  real kf1            = 0.14;      // fraction of f over the fine code
  real beta           = 0.7;
  real line_base_ps   = 150.0;     // delay line and pulse generator at code 0
  real coarse_ps      = 35.0;
  real fine_ps        = 0.7;
  real div_delay_ps   = 180.0;
  real tdc_offset_ps  = 2.0;
  real tdc_sigma_ps   = 0.5;
  real ring_sigma     = 7e-5;      // relative frequency noise a reference cycle
  real extra_ps       = 0.0;       // added path delay of the injection
  real freq_offset    = 0.0;       // relative, added to the tuning law
  real coupling_ps    = 0.0;       // peak coupling of a code change into the phase
  integer seed        = 1;
  integer prescaler   = 5;         // ring edges into the divider cycle at start

  // ---------------------------------------------------------------------------
  // Observed figures
  // ---------------------------------------------------------------------------
  real    theta        = 0.0;      // ring phase, cycles; an edge at every integer
  real    offset_ps    = 0.0;      // injection against the ring edge, last injection
  real    offset_mean_ps = 0.0;    // mean over the last 64 injections
  real    frequency    = 0.0;
  integer injections   = 0;
  integer ring_edges   = 0;

  real    offset_history [0:63];
  real    offset_sum   = 0.0;
  integer edge_in_cycle;
  integer ratio_now;

  function automatic integer ratio_of(input logic [1:0] select);
    case (select)
      2'b00:   return 16;
      2'b01:   return 20;
      default: return 24;
    endcase
  endfunction

  // Counter duty: high for 8 of 16, 8 of 20 and 12 of 24 ring cycles
  function automatic integer high_edges(input integer ratio);
    return (ratio == 20) ? 8 : ratio / 2;
  endfunction

  function automatic real tuning(input logic [4:0] band_code, input logic [10:0] fine_code);
    real x;
    x = ($itor(fine_code) - 1024.0) / 2048.0;
    return (fbase + kb1 * $itor(band_code)) * (1.0 + kf1 * x) * (1.0 + freq_offset);
  endfunction

  function automatic real gaussian();
    return $itor($dist_normal(seed, 0, 1000000)) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------------------
  // Ring edges and the divider
  // ---------------------------------------------------------------------------
  // Runs the phase from theta to theta + cycles over a span of span_ps that
  // starts now, and schedules the divided edges at each counted ring edge.
  // Only the ring edges that move div are visited, the others are counted.
  task automatic advance(input real cycles, input real span_ps);
    real    start;
    real    at_ps;
    integer last_edge;
    integer distance;
    start = theta;
    last_edge = $rtoi($floor(start + cycles));
    forever begin
      distance = (edge_in_cycle < high_edges(ratio_now)) ? high_edges(ratio_now) - edge_in_cycle
                                                         : ratio_now - edge_in_cycle;
      if (ring_edges + distance > last_edge)
        break;
      // An edge that an injection pulled past is counted at once.
      at_ps = (cycles > 0.0) ? ($itor(ring_edges + distance) - start) / cycles * span_ps : 0.0;
      if (at_ps < 0.0)
        at_ps = 0.0;
      ring_edges    = ring_edges + distance;
      edge_in_cycle = edge_in_cycle + distance;
      if (edge_in_cycle >= ratio_now) begin
        edge_in_cycle = 0;
        ratio_now = ratio_of(mod_sel);
        div <= #(at_ps + div_delay_ps) 1'b1;
      end else begin
        div <= #(at_ps + div_delay_ps) 1'b0;
      end
    end
    if (last_edge > ring_edges) begin
      edge_in_cycle = edge_in_cycle + (last_edge - ring_edges);
      ring_edges    = last_edge;
    end
    theta = start + cycles;
  endtask

  // ---------------------------------------------------------------------------
  // Reference period
  // ---------------------------------------------------------------------------
  real    delay_ps;
  real    noise_ps;
  real    error_cycles;
  real    pull;
  real    frequency_late;
  real    noise_factor;
  logic   inject;
  logic [10:0] fine_before;
  integer k;

  initial begin
    clk_logic     = 1'b1;
    ref_edge      = 1'b0;
    div           = 1'b0;
    tdc_q         = 1'b0;
    edge_in_cycle = 0;
    ratio_now     = 24;
    for (k = 0; k < 64; k++)
      offset_history[k] = 0.0;
    #1;
    edge_in_cycle = prescaler;
    ratio_now     = ratio_of(mod_sel);
    #(tref_ps - 1.0);

    forever begin
      // reference edge: TDC, injection, first half period
      ref_edge  = 1'b1;
      clk_logic = 1'b0;
      noise_factor = 1.0 + ring_sigma * gaussian();
      frequency = tuning(band, fine) * noise_factor;
      delay_ps  = line_base_ps + coarse_ps * $itor(dcdl_coarse) + fine_ps * $itor(dcdl_fine)
                + extra_ps;
      inject    = inj_en;
      fine_before = fine;

      noise_ps = tdc_sigma_ps * gaussian();
      if (noise_ps > 20.0) noise_ps = 20.0;
      if (noise_ps < -20.0) noise_ps = -20.0;
      fork
        begin
          #(25.0 + noise_ps - tdc_offset_ps);
          tdc_q <= #(30.0 - noise_ps + tdc_offset_ps) div;
        end
      join_none

      advance(frequency * delay_ps * 1e-12, delay_ps);
      #(delay_ps);
      if (inject) begin
        error_cycles = theta - $floor(theta + 0.5);
        offset_ps    = error_cycles / frequency * 1e12;
        pull         = beta * $sin(2.0 * 3.14159265358979 * error_cycles) / (2.0 * 3.14159265358979);
        theta        = theta - pull;
        // Running sum of the last 64 offsets, summed afresh once every 64 so
        // that no rounding builds up over a long run
        offset_sum   = offset_sum - offset_history[injections % 64] + offset_ps;
        offset_history[injections % 64] = offset_ps;
        injections   = injections + 1;
        if (injections % 64 == 0) begin
          offset_sum = 0.0;
          for (k = 0; k < 64; k++)
            offset_sum = offset_sum + offset_history[k];
        end
        offset_mean_ps = offset_sum / 64.0;
      end
      advance(frequency * (tref_ps / 2.0 - delay_ps) * 1e-12, tref_ps / 2.0 - delay_ps);
      #(tref_ps / 2.0 - delay_ps);

      // logic edge, then the second half period at the new codes
      ref_edge  = 1'b0;
      clk_logic = 1'b1;
      #1;
      frequency_late = tuning(band, fine) * noise_factor;
      if (fine != fine_before && coupling_ps != 0.0)
        theta = theta + coupling_ps * gaussian() * frequency_late * 1e-12;
      advance(frequency_late * (tref_ps / 2.0 - 1.0) * 1e-12, tref_ps / 2.0 - 1.0);
      #(tref_ps / 2.0 - 1.0);
    end
  end

endmodule
