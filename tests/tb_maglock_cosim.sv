// =============================================================================
// tb_maglock_cosim.sv          Register writes through the co-simulation wrapper
// =============================================================================
`timescale 1ps / 1fs

module tb_maglock_cosim;

  logic        clk_logic = 1'b0;
  logic        tdc_q     = 1'b0;
  logic        ref_edge  = 1'b0;
  logic        div_edge  = 1'b0;
  logic        out_edge  = 1'b0;
  logic [31:0] cosim_out;

  maglock_cosim wrapper (
    .cosim_in  ({clk_logic, tdc_q, ref_edge, div_edge, out_edge}),
    .cosim_out (cosim_out)
  );

  // ---------------------------------------------------------------------------
  // Reference, logic, divided and ring clocks
  // ---------------------------------------------------------------------------
  // The reference starts at 20 ns with a period of 8 ns, and the logic edge
  // comes half a period after each reference edge. A lone logic edge at
  // 0.5 ns stands for the one a supply ramp gives, and must not count as a
  // cycle. The decisions alternate so that a forced TRACK stays put, and the
  // ring runs at 3.003 GHz.
  initial begin
    #500  clk_logic = 1'b1;
    #100  clk_logic = 1'b0;
    #19400;
    forever begin
      ref_edge  = 1'b1;
      tdc_q     = ~tdc_q;
      #200  div_edge  = 1'b1;
      #3800 clk_logic = 1'b1;
      ref_edge  = 1'b0;
      div_edge  = 1'b0;
      #4000 clk_logic = 1'b0;
    end
  end

  initial
    forever #166.5 out_edge = ~out_edge;

  // ---------------------------------------------------------------------------
  // Edge on which each register first holds its written value
  // ---------------------------------------------------------------------------
  localparam logic [10:0] FINE_WRITTEN = 11'd1200;
  localparam logic [4:0]  BAND_WRITTEN = 5'd9;

  int edge_count = -1;
  int fine_edge  = -1;
  int band_edge  = -1;
  bit reference_seen = 1'b0;

  always @(posedge ref_edge)
    reference_seen = 1'b1;

  always @(posedge clk_logic) begin
    if (!wrapper.burst && reference_seen) begin
      edge_count++;
      #2;
      if (fine_edge < 0 && wrapper.logic_core.registers.fine_preset == FINE_WRITTEN)
        fine_edge = edge_count;
      if (band_edge < 0 && wrapper.logic_core.registers.band_preset == BAND_WRITTEN)
        band_edge = edge_count;
    end
  end

  // With +loop_gain, a loop gain measurement that completes on the logic edge
  // at 120 ns with a change of -40, forced so that loop_gain.txt gets exactly
  // one known line
  initial if ($test$plusargs("loop_gain")) begin
    #117000;
    force wrapper.logic_core.gain_done   = 1'b1;
    force wrapper.logic_core.sign_change = -8'sd40;
    #5000;
    release wrapper.logic_core.gain_done;
    release wrapper.logic_core.sign_change;
  end

  initial begin
    #(20000 + 30 * 8000);
    $display("fine_write_edge = %0d", fine_edge);
    $display("band_write_edge = %0d", band_edge);
    $display("fine_final = %0d", wrapper.logic_core.registers.fine_preset);
    $finish;
  end

endmodule
