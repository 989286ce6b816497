// =============================================================================
// tb_maglock_logic.sv          Reset, register and tracking filter checks
// =============================================================================
`timescale 1ns / 1ps

module tb_maglock_logic;
  import maglock_pkg::*;

  logic        clk_logic = 1'b0;
  logic        rst_n     = 1'b1;
  logic        tdc_q     = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_address = '0;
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

  int checks = 0;
  int errors = 0;

  maglock_logic dut (.*);

  always #4 clk_logic = ~clk_logic;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      $display("error: %s (t = %0t)", what, $time);
    end
  endtask

  // Each output is tested on its own. Icarus 13 reports some wide
  // concatenations of known signals as unknown.
  task automatic check_known(input string when);
    bit unknown;
    unknown = $isunknown(band) || $isunknown(fine) || $isunknown(dcdl_coarse)
           || $isunknown(dcdl_fine) || $isunknown(inj_en) || $isunknown(mod_sel)
           || $isunknown(state) || $isunknown(locked) || $isunknown(reg_read_data);
    check(!unknown, {"outputs known ", when});
  endtask

  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk_logic);
    reg_write      = 1'b1;
    reg_address    = address;
    reg_write_data = data;
    @(negedge clk_logic);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk_logic);
    reg_address = address;
    @(negedge clk_logic);
    data = reg_read_data;
  endtask

  task automatic decisions(input int count, input logic early);
    tdc_q = early;
    repeat (count) @(negedge clk_logic);
  endtask

  task automatic force_track(input logic [10:0] preset);
    write_register(REG_FINE, {5'd0, preset});
    write_register(REG_CONTROL, {8'd0, 1'b1, STATE_TRACK, 1'b1, 1'b1, MOD_N24});
    @(negedge clk_logic);
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  logic [15:0] data;
  logic [10:0] previous;

  initial begin
    // Reset
    #1 rst_n = 1'b0;
    #1 check_known("in reset");
    repeat (3) @(negedge clk_logic);
    check_known("after three cycles of reset");
    rst_n = 1'b1;
    repeat (4) @(negedge clk_logic);
    check_known("after reset");
    check(state == STATE_RESET, "state is RESET after reset");
    check(band == BAND_MID && fine == FINE_MID, "band and fine codes at mid-range");
    check(dcdl_coarse == COARSE_MID && dcdl_fine == DELAY_FINE_MID, "delay codes at mid-range");
    check(inj_en == 1'b0 && locked == 1'b0, "injection off and unlocked");
    check(mod_sel == MOD_N24, "N = 24 after reset");

    // Registers
    write_register(REG_BAND,  16'd7);
    write_register(REG_DELAY, {5'd0, 6'd40, 5'd3});
    write_register(REG_GAIN,  {4'd0, 2'd2, 4'd2, 2'd0, 4'd5});
    read_register(REG_BAND, data);
    check(data == 16'd7, "band preset reads back");
    read_register(REG_DELAY, data);
    check(data == {5'd0, 6'd40, 5'd3}, "delay preset reads back");
    read_register(REG_GAIN, data);
    check(data == {4'd0, 2'd2, 4'd2, 2'd0, 4'd5}, "gain reads back");
    check(state == STATE_RESET && band == BAND_MID, "presets alone leave RESET and the codes");

    // Forced TRACK from the presets
    tdc_q = 1'b1;
    force_track(11'd1500);
    check(state == STATE_TRACK, "forced TRACK entered");
    check(band == 5'd7 && dcdl_coarse == 5'd3 && dcdl_fine == 6'd40, "preset band and delay codes");
    check(inj_en == 1'b1, "injection on in TRACK");
    read_register(REG_STATUS, data);
    check(data[2:0] == STATE_TRACK && data[4] == 1'b1, "status shows TRACK with injection");

    // Tracking gains, Kp = 1 code and Ki = 1/32 code: 64 early decisions take
    // the integral from 1500.5 to 1498.5 and the code to 1497.
    write_register(REG_CONTROL, 16'd0);
    force_track(11'd1500);
    decisions(1, 1'b1);
    previous = fine;
    decisions(62, 1'b1);
    check(fine == 11'd1497, $sformatf("64 early decisions give 1497, got %0d", fine));
    check(fine < previous, "early decisions step the code down");
    decisions(64, 1'b0);
    check(fine == 11'd1501, $sformatf("64 late decisions return to 1501, got %0d", fine));

    // Saturation at both ends
    write_register(REG_GAIN, {4'd0, 2'd3, 4'd0, 2'd3, 4'd0});
    decisions(1600, 1'b1);
    check(fine == 11'd0, "code saturates at 0");
    read_register(REG_STATUS, data);
    check(data[5] == 1'b1, "fine code at its limit in status");
    decisions(5, 1'b1);
    check(fine == 11'd0, "code stays at 0");
    decisions(2100, 1'b0);
    check(fine == 11'd2047, "code saturates at 2047");
    decisions(5, 1'b0);
    check(fine == 11'd2047, "code stays at 2047");

    // Lock detector
    write_register(REG_GAIN, {4'd0, 2'd0, 4'd2, 2'd0, 4'd5});
    write_register(REG_CONTROL, 16'd0);
    force_track(11'd1000);
    decisions(200, 1'b1);
    check(locked == 1'b0, "slewing code is not locked");
    repeat (130) begin
      tdc_q = ~tdc_q;
      @(negedge clk_logic);
    end
    check(locked == 1'b1, "alternating decisions give lock");
    check(fine >= 11'd991 && fine <= 11'd995, $sformatf("code holds near 993 when alternating, got %0d", fine));

    // Return to RESET
    write_register(REG_CONTROL, 16'd0);
    @(negedge clk_logic);
    check(state == STATE_RESET, "clearing start returns to RESET");
    check(inj_en == 1'b0 && locked == 1'b0, "injection off and unlocked in RESET");
    check(band == BAND_MID && fine == FINE_MID, "codes back at mid-range");
    check_known("at the end");

    $display("rtl_checks = %0d", checks);
    $display("rtl_errors = %0d", errors);
    $finish;
  end

endmodule
