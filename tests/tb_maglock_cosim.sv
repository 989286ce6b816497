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
  // Reference and divided clocks
  // ---------------------------------------------------------------------------
  // The first logic edge comes at 1 ns, well after the preset burst, then one
  // every 8 ns. The divided edge follows each reference edge, and the decisions
  // alternate so that a forced TRACK stays put.
  initial begin
    #1000;
    forever begin
      clk_logic = 1'b1;
      ref_edge  = 1'b0;
      #4000;
      clk_logic = 1'b0;
      ref_edge  = 1'b1;
      tdc_q     = ~tdc_q;
      #200 div_edge = 1'b1;
      #3800 div_edge = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Edge on which each register first holds its written value
  // ---------------------------------------------------------------------------
  localparam logic [10:0] FINE_WRITTEN = 11'd1200;
  localparam logic [4:0]  BAND_WRITTEN = 5'd9;

  int edge_count = -1;
  int fine_edge  = -1;
  int band_edge  = -1;

  always @(posedge clk_logic) begin
    if (!wrapper.burst) begin
      edge_count++;
      #2;
      if (fine_edge < 0 && wrapper.logic_core.registers.fine_preset == FINE_WRITTEN)
        fine_edge = edge_count;
      if (band_edge < 0 && wrapper.logic_core.registers.band_preset == BAND_WRITTEN)
        band_edge = edge_count;
    end
  end

  initial begin
    #(1000 + 30 * 8000);
    $display("fine_write_edge = %0d", fine_edge);
    $display("band_write_edge = %0d", band_edge);
    $finish;
  end

endmodule
