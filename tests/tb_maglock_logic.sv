// =============================================================================
// tb_maglock_logic.sv          Register, forced state and filter checks
// =============================================================================
`timescale 1ns / 1ps

module tb_maglock_logic;
  import maglock_pkg::*;

  logic        clk_logic      = 1'b0;
  logic        rst_n          = 1'b1;
  logic        tdc_q          = 1'b0;
  logic        div;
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

  // One divided edge a reference cycle, as in lock
  assign #2 div = ~clk_logic;

  // ---------------------------------------------------------------------------
  // Filter alone
  // ---------------------------------------------------------------------------
  logic        filter_load    = 1'b0;
  logic [10:0] filter_preset  = '0;
  logic [5:0]  filter_fraction = 6'd32;
  logic        filter_enable  = 1'b0;
  logic        filter_early   = 1'b0;
  logic [2:0]  filter_kp      = 3'd1;
  logic [3:0]  filter_ki      = 4'd5;
  logic        filter_half    = 1'b0;
  logic [10:0] filter_code;
  logic [10:0] filter_average;
  logic        filter_at_limit;

  maglock_pi filter (
    .clk             (clk_logic),
    .rst_n           (rst_n),
    .load            (filter_load),
    .preset          (filter_preset),
    .preset_fraction (filter_fraction),
    .enable          (filter_enable),
    .early           (filter_early),
    .kp_shift        (filter_kp),
    .ki_shift        (filter_ki),
    .ki_half         (filter_half),
    .code            (filter_code),
    .average         (filter_average),
    .at_limit        (filter_at_limit)
  );

  int checks = 0;
  int errors = 0;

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

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_logic);
    reg_write      = 1'b1;
    reg_address    = address;
    reg_write_data = data;
    @(negedge clk_logic);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_logic);
    reg_address = address;
    @(negedge clk_logic);
    data = reg_read_data;
  endtask

  task automatic filter_decisions(input int count, input logic early);
    filter_early  = early;
    filter_enable = 1'b1;
    repeat (count) @(negedge clk_logic);
    filter_enable = 1'b0;
  endtask

  task automatic filter_preset_to(input logic [10:0] code);
    @(negedge clk_logic);
    filter_load   = 1'b1;
    filter_preset = code;
    @(negedge clk_logic);
    filter_load   = 1'b0;
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  logic [15:0] data;
  logic [10:0] fine_before;

  // change and Ki half-step code (2 x shift + half step)
  logic [6:0]  bin_change [10] = '{7'd1, 7'd12, 7'd21, 7'd22, 7'd26, 7'd30, 7'd31, 7'd44, 7'd59, 7'd60};
  logic [4:0]  bin_code   [10] = '{5'd2, 5'd4,  5'd5,  5'd6,  5'd6,  5'd6,  5'd7,  5'd8,  5'd8,  5'd10};

  initial begin
    // reset values
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) @(negedge clk_logic);
    check(state == STATE_RESET && !inj_en && !locked && !cal_fail, "RESET, injection off, unlocked");
    check(band == BAND_MID && fine == FINE_MID, "band and fine codes at mid-range");
    check(dcdl_coarse == COARSE_MID && dcdl_fine == DELAY_FINE_MID, "delay codes at mid-range");
    check(mod_sel == MOD_N24, "N = 24 after reset");
    read_register(REG_GAIN, data);
    check(data == 16'h01f2, $sformatf("GAIN reset value 01f2, got %h", data));
    read_register(REG_CALIBRATE, data);
    check(data == 16'h6b0f, $sformatf("CALIBRATE reset value 6b0f, got %h", data));
    read_register(REG_TRIM, data);
    check(data == 16'h1b38, $sformatf("TRIM reset value 1b38, got %h", data));

    // Ki bins at the reset reference 26 and Ki shift 3: edges at 0.84 and
    // 1.19 of 26 (21.9 and 30.9), one shift more from a change of 60 up
    foreach (bin_change[i])
      check(dut.ki_from_gain(bin_change[i], 1'b1) == bin_code[i],
            $sformatf("change %0d gives Ki code %0d, got %0d", bin_change[i], bin_code[i],
                      dut.ki_from_gain(bin_change[i], 1'b1)));
    check(dut.ki_from_gain(7'd40, 1'b0) == 5'd6, "a change without sign keeps the GAIN fields");

    // read-back of every writable register
    write_register(REG_BAND,      16'h0007);
    write_register(REG_FINE,      16'h05dc);
    write_register(REG_DELAY,     {5'd0, 6'd40, 5'd3});
    write_register(REG_GAIN,      16'h1234);
    write_register(REG_CALIBRATE, 16'h4321);
    write_register(REG_PERIOD,    16'h0abc);
    write_register(REG_TRIM,      16'h0123);
    read_register(REG_BAND, data);
    check(data == 16'h0007, "BAND reads back");
    read_register(REG_FINE, data);
    check(data == 16'h05dc, "FINE reads back");
    read_register(REG_DELAY, data);
    check(data == {5'd0, 6'd40, 5'd3}, "DELAY reads back");
    read_register(REG_GAIN, data);
    check(data == 16'h1234, "GAIN reads back");
    read_register(REG_CALIBRATE, data);
    check(data == 16'h4321, "CALIBRATE reads back");
    read_register(REG_PERIOD, data);
    check(data == 16'h0abc, "PERIOD reads back");
    read_register(REG_TRIM, data);
    check(data == 16'h0123, "TRIM reads back");
    check(state == STATE_RESET && band == BAND_MID, "presets alone leave RESET and the codes");

    // forced TRACK from the presets, as the transistor loop bench starts
    write_register(REG_GAIN, 16'h02d2);
    write_register(REG_TRIM, 16'h1b38);
    write_register(REG_CONTROL, 16'h00ce);
    repeat (2) @(negedge clk_logic);
    check(state == STATE_TRACK, "forced TRACK entered");
    check(band == 5'd7 && dcdl_coarse == 5'd3 && dcdl_fine == 6'd40, "preset band and delay codes");
    check(fine == 11'd1500, $sformatf("preset fine code 1500, got %0d", fine));
    check(inj_en, "injection on in forced TRACK");
    read_register(REG_STATUS, data);
    check(data[2:0] == STATE_TRACK && data[4] && !data[5], "status shows TRACK with injection");
    read_register(REG_CODES, data);
    check(data == {5'd7, 11'd1500}, "CODES reads band and fine");

    // FINE and GAIN writes while tracking, every decision late
    read_register(REG_LOOP_GAIN, data);
    check(data[11:8] == 4'd5, $sformatf("Ki shift 5 in use from GAIN, got %0d", data[11:8]));
    write_register(REG_FINE, 16'd1200);
    @(negedge clk_logic);
    check(fine == 11'd1200 && state == STATE_TRACK,
          $sformatf("FINE write in TRACK moves the fine code to 1200, got %0d", fine));
    fine_before = fine;
    repeat (64) @(negedge clk_logic);
    check(fine == fine_before + 11'd2,
          $sformatf("tracking goes on from 1200, 64 late decisions at Ki 1/32 give 1202, got %0d",
                    fine));
    write_register(REG_GAIN, 16'h01d2);
    read_register(REG_LOOP_GAIN, data);
    check(data[11:8] == 4'd3,
          $sformatf("GAIN write in TRACK sets Ki shift 3, got %0d", data[11:8]));
    fine_before = fine;
    repeat (16) @(negedge clk_logic);
    check(fine == fine_before + 11'd2,
          $sformatf("16 late decisions at Ki 1/8 add 2 codes, got %0d", fine - fine_before));
    write_register(REG_GAIN, 16'h21d2);
    read_register(REG_LOOP_GAIN, data);
    check(data[12:8] == 5'h13,
          $sformatf("GAIN write in TRACK sets Ki shift 3 with its half step, got %h", data[12:8]));

    // clearing start returns to RESET at once
    write_register(REG_CONTROL, 16'h0002);
    #1;
    check(state == STATE_RESET && !inj_en, "clearing start returns to RESET");
    check(band == BAND_MID && fine == FINE_MID, "codes back at mid-range");

    // a FINE write in CALIBRATE stays a preset
    write_register(REG_CONTROL, 16'h00be);
    repeat (2) @(negedge clk_logic);
    check(state == STATE_CALIBRATE && fine == 11'd1200, "forced CALIBRATE holds the fine preset");
    write_register(REG_FINE, 16'd1300);
    repeat (4) @(negedge clk_logic);
    check(state == STATE_CALIBRATE && fine == 11'd1200,
          $sformatf("FINE write in CALIBRATE leaves the fine code at 1200, got %0d", fine));
    read_register(REG_FINE, data);
    check(data == 16'd1300, "FINE write in CALIBRATE reads back as the preset");
    write_register(REG_CONTROL, 16'h0002);

    // filter: Kp of one code and Ki of 1/32 code. 64 early decisions take the
    // integral from 1500.5 to 1498.5 and the code to 1497.
    filter_kp = 3'd1;
    filter_ki = 4'd5;
    filter_preset_to(11'd1500);
    filter_decisions(64, 1'b1);
    check(filter_code == 11'd1497, $sformatf("64 early decisions give 1497, got %0d", filter_code));
    check(filter_average == 11'd1498, $sformatf("integral at 1498, got %0d", filter_average));
    filter_decisions(64, 1'b0);
    check(filter_code == 11'd1501, $sformatf("64 late decisions return to 1501, got %0d", filter_code));

    // Kp off leaves the integral alone
    filter_kp = 3'd0;
    filter_preset_to(11'd1000);
    filter_decisions(32, 1'b0);
    check(filter_code == 11'd1001, $sformatf("Kp off, 32 late decisions give 1001, got %0d", filter_code));

    // Ki half step: 64 late decisions at 23/256 code take 1000.5 to 1006.25
    filter_ki   = 4'd3;
    filter_half = 1'b1;
    filter_preset_to(11'd1000);
    filter_decisions(64, 1'b0);
    check(filter_code == 11'd1006, $sformatf("Ki 23/256, 64 late decisions give 1006, got %0d", filter_code));
    filter_half = 1'b0;
    filter_preset_to(11'd1000);
    filter_decisions(64, 1'b0);
    check(filter_code == 11'd1008, $sformatf("Ki 1/8, 64 late decisions give 1008, got %0d", filter_code));

    // Preset fraction: at Ki 1/64, 63/64 carries to 1001 on one late
    // decision, and 0 drops to 999 on one early decision.
    filter_kp       = 3'd0;
    filter_ki       = 4'd6;
    filter_fraction = 6'd63;
    filter_preset_to(11'd1000);
    filter_decisions(1, 1'b0);
    check(filter_code == 11'd1001, $sformatf("fraction 63/64 and one late decision give 1001, got %0d",
                                             filter_code));
    filter_fraction = 6'd0;
    filter_preset_to(11'd1000);
    filter_decisions(1, 1'b1);
    check(filter_code == 11'd999, $sformatf("fraction 0 and one early decision give 999, got %0d",
                                            filter_code));
    filter_fraction = 6'd32;
    filter_preset_to(11'd1000);
    filter_decisions(1, 1'b0);
    check(filter_code == 11'd1000, $sformatf("fraction 1/2 and one late decision stay at 1000, got %0d",
                                             filter_code));

    // Kp of 16 codes
    filter_kp = 3'd5;
    filter_ki = 4'd15;
    filter_preset_to(11'd1000);
    filter_decisions(1, 1'b1);
    check(filter_code == 11'd984, $sformatf("Kp field 5 steps 16 codes, got %0d", filter_code));

    // saturation at both ends
    filter_kp = 3'd3;
    filter_ki = 4'd0;
    filter_decisions(1600, 1'b1);
    check(filter_code == 11'd0 && filter_at_limit, "code saturates at 0");
    filter_decisions(2100, 1'b0);
    check(filter_code == 11'd2047 && filter_at_limit, "code saturates at 2047");

    $display("rtl_checks = %0d", checks);
    $display("rtl_errors = %0d", errors);
    $finish;
  end

endmodule
