// =============================================================================
// tb_maglock_reset.sv          Unknown outputs after reset
// =============================================================================
`timescale 1ns / 1ps

module tb_maglock_reset;
  import maglock_pkg::*;

  logic        clk_logic      = 1'b0;
  logic        rst_n          = 1'b1;
  logic        tdc_q          = 1'b0;
  logic        div            = 1'b0;
  logic        reg_write      = 1'b0;
  logic [3:0]  reg_address    = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic [4:0]  band;
  logic [10:0] fine;
  logic [4:0]  dcdl_coarse;
  logic [5:0]  dcdl_fine;
  logic        inj_en;
  logic [1:0]  mod_sel;
  logic [2:0]  state;
  logic        locked;
  logic        cal_fail;

  maglock_logic dut (.*);

  always #4 clk_logic = ~clk_logic;
  always #3.3 div = ~div;

  // ---------------------------------------------------------------------------
  // Unknown bit count
  // ---------------------------------------------------------------------------
  // Each output is tested on its own and bit by bit, so that one unknown bit
  // counts once whatever the width of its port.
  int unknowns = 0;
  int samples  = 0;

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic sample(input string when);
    int found;
    found = unknown_bits({11'd0, band}, 5) + unknown_bits({5'd0, fine}, 11)
          + unknown_bits({11'd0, dcdl_coarse}, 5) + unknown_bits({10'd0, dcdl_fine}, 6)
          + unknown_bits({15'd0, inj_en}, 1) + unknown_bits({14'd0, mod_sel}, 2)
          + unknown_bits({13'd0, state}, 3) + unknown_bits({15'd0, locked}, 1)
          + unknown_bits({15'd0, cal_fail}, 1) + unknown_bits(reg_read_data, 16);
    samples++;
    if (found > 0)
      $display("unknown: %0d bits %s (address %0d, t = %0t)", found, when, reg_address, $time);
    unknowns += found;
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Every input is driven before and through the reset pulse. The TDC input
  // follows a fixed pseudo-random sequence, and the register port writes a
  // start of the sequence so that the sequencer runs while every address is
  // read in turn.
  logic [15:0] lfsr = 16'h1d2b;

  always @(negedge clk_logic) begin
    lfsr  <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    tdc_q <= lfsr[0];
  end

  initial begin
    reg_write      = 1'b1;
    reg_address    = REG_CONTROL;
    reg_write_data = 16'h000e;
    #10 rst_n = 1'b0;
    #3  sample("in reset");
    #20 sample("in reset");
    @(negedge clk_logic);
    rst_n = 1'b1;

    // reads of every address while the sequencer runs
    repeat (4) begin
      for (int address = 0; address < 16; address++) begin
        @(negedge clk_logic);
        reg_write   = (address == 0);
        reg_address = address[3:0];
        @(negedge clk_logic);
        reg_write = 1'b0;
        @(negedge clk_logic);
        sample($sformatf("reading address %0d", address));
      end
    end

    repeat (400) begin
      @(negedge clk_logic);
      sample("running");
    end

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
