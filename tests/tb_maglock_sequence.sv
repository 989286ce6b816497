// =============================================================================
// tb_maglock_sequence.sv       Sequencer checks around the phase model
// =============================================================================
`timescale 1ps / 1fs

module tb_maglock_sequence;
  import maglock_pkg::*;

  logic        rst_n          = 1'b1;
  logic        reg_write      = 1'b0;
  logic [3:0]  reg_address    = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic        clk_logic;
  logic        ref_edge;
  logic        div;
  logic        tdc_q;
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

  maglock_plant plant (
    .band        (band),
    .fine        (fine),
    .dcdl_coarse (dcdl_coarse),
    .dcdl_fine   (dcdl_fine),
    .inj_en      (inj_en),
    .mod_sel     (mod_sel),
    .clk_logic   (clk_logic),
    .ref_edge    (ref_edge),
    .div         (div),
    .tdc_q       (tdc_q)
  );

  int checks = 0;
  int errors = 0;

  // ---------------------------------------------------------------------------
  // State history
  // ---------------------------------------------------------------------------
  int cycle = 0;
  int entered [0:7];
  int history [$];
  int skips = 0;
  int skip_last = 0;
  int skip_spacing_min = 1 << 30;
  int skip_spacing_sum = 0;
  int skip_wide = 0;
  int low_cycles = 0;
  logic [2:0] state_seen = 3'd0;

  always @(posedge clk_logic) begin
    cycle++;
    #10;
    if (state !== state_seen) begin
      state_seen = state;
      entered[state] = cycle;
      history.push_back(state);
      $display("cycle %0d: state %0d band %0d fine %0d delay %0d/%0d inj %0b cal_fail %0b",
               cycle, state, band, fine, dcdl_coarse, dcdl_fine, inj_en, cal_fail);
    end
  end

  // Skips are one cycle of inj_en low inside TRACK with injection on.
  always @(posedge clk_logic) begin
    #10;
    if (state == STATE_TRACK && !cal_fail && dut.track_trim) begin
      if (!inj_en) begin
        low_cycles++;
        if (low_cycles == 1) begin
          if (skips > 0) begin
            skip_spacing_sum += cycle - skip_last;
            if (cycle - skip_last < skip_spacing_min)
              skip_spacing_min = cycle - skip_last;
          end
          skips++;
          skip_last = cycle;
        end else begin
          skip_wide++;
        end
      end else begin
        low_cycles = 0;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      errors++;
      $display("error: %s (cycle %0d)", what, cycle);
    end else begin
      $display("pass: %s", what);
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
    @(negedge clk_logic);
    data = reg_read_data;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_logic);
  endtask

  // Waits for TRACK with the lock flag, at most limit cycles
  task automatic wait_lock(input int limit, input logic injection, output bit reached);
    reached = 0;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk_logic);
      #20;
      if (state == STATE_TRACK && locked && inj_en == injection) begin
        reached = 1;
        break;
      end
    end
  endtask

  function automatic logic [15:0] control(input logic [1:0] n, input logic injection);
    return {8'd0, 1'b0, 3'd0, 1'b1, injection, n};
  endfunction

  task automatic reset_logic();
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    history.delete();
    state_seen = 3'd0;
    history.push_back(0);
  endtask

  task automatic report_sequence(input string name);
    string order;
    order = "";
    foreach (history[i])
      order = {order, $sformatf("%0d", history[i])};
    $display("%s: order %s, cycles RESET %0d BAND %0d ACQUIRE %0d CALIBRATE %0d, lock at %0d",
             name, order, entered[1] - entered[0], entered[2] - entered[1],
             entered[3] - entered[2], entered[4] - entered[3], cycle - entered[0]);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  string    name;
  bit       reached;
  logic [15:0] data;
  int       start_cycle;
  int       coarse_start;
  int       coarse_low;
  int       carries;
  int       jumps;
  int       previous_coarse;
  int       previous_fine;
  real      offset_worst;
  int       period_codes;

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "sequence";
    for (int i = 0; i < 8; i++) entered[i] = 0;

    begin
      // Cold start at N = 24, then N changed to 16
      if (name == "sequence") begin
        reset_logic();
        entered[0] = cycle;
        write_register(REG_CONTROL, control(MOD_N24, 1'b1));
        entered[0] = cycle;
        wait_lock(6000, 1'b1, reached);
        report_sequence("cold start N = 24");
        check(reached, "cold start at N = 24 reaches TRACK with lock and injection");
        check(history.size() == 5 && history[1] == 1 && history[2] == 2 && history[3] == 3
              && history[4] == 4, "sequence RESET, BAND, ACQUIRE, CALIBRATE, TRACK");
        check(entered[1] - entered[0] >= 128 && entered[1] - entered[0] <= 131,
              $sformatf("RESET lasts 128 cycles, got %0d", entered[1] - entered[0]));
        check(!cal_fail, "no cal_fail");
        wait_cycles(400);
        check(plant.offset_mean_ps > -5.0 && plant.offset_mean_ps < 5.0,
              $sformatf("injection offset within 5 ps, got %.2f ps", plant.offset_mean_ps));
        read_register(REG_RATIO, data);
        $display("ratio = %0d (measured %0b)", data[5:0], dut.ratio_measured);
        check(!dut.ratio_measured || (data[5:0] >= 47 && data[5:0] <= 53),
              $sformatf("coarse-to-fine ratio near 50 when measured, got %0d", data[5:0]));
        read_register(REG_PERIOD_OUT, data);
        period_codes = 50 * int'(data[4:0]) + int'($signed(data[11:5]));
        $display("period = %0d coarse %0d fine, %0d fine codes", data[4:0],
                 int'($signed(data[11:5])), period_codes);
        check(dut.period_measured && period_codes >= 466 && period_codes <= 486,
              "ring period measured as 476 fine codes within 10");
        read_register(REG_LOOP_GAIN, data);
        $display("loop gain: sign change %0d, Ki shift %0d", $signed(data[7:0]), data[11:8]);
        check(dut.ki_measured, "Ki set from the measured loop gain");

        write_register(REG_CONTROL, control(MOD_N16, 1'b1));
        #20;
        check(state == STATE_BAND, "writing N restarts at BAND");
        check(fine == FINE_MID && dcdl_coarse == COARSE_MID && dcdl_fine == DELAY_FINE_MID,
              "writing N loads mid-range fine and delay codes");
        check(!inj_en, "writing N turns injection off");
        history.delete();
        history.push_back(1);
        entered[1] = cycle;
        wait_lock(6000, 1'b1, reached);
        report_sequence("relock N = 16");
        check(reached && !cal_fail, "relock at N = 16 with injection and no cal_fail");
      end

      // inj_en cleared and set while locked
      else if (name == "injection") begin
        reset_logic();
        write_register(REG_CONTROL, control(MOD_N20, 1'b1));
        wait_lock(6000, 1'b1, reached);
        check(reached, "cold start at N = 20 locks");
        write_register(REG_CONTROL, control(MOD_N20, 1'b0));
        #20;
        check(state == STATE_ACQUIRE && !inj_en, "clearing inj_en drops to ACQUIRE without injection");
        wait_lock(3000, 1'b0, reached);
        check(reached, "locked in TRACK without injection");
        write_register(REG_CONTROL, control(MOD_N20, 1'b1));
        #20;
        check(state == STATE_CALIBRATE && inj_en, "setting inj_en restarts at CALIBRATE");
        wait_lock(4000, 1'b1, reached);
        check(reached && !cal_fail, "locked in TRACK with injection again");
      end

      // A delay line too short to reach any ring edge
      else if (name == "cal_fail") begin
        plant.line_base_ps = 200.0;
        plant.coarse_ps    = 3.0;
        plant.fine_ps      = 0.06;
        reset_logic();
        write_register(REG_CONTROL, control(MOD_N24, 1'b1));
        for (int i = 0; i < 6000 && !cal_fail; i++) @(posedge clk_logic);
        check(cal_fail, "cal_fail set when the delay code reaches a limit");
        #20;
        check(!inj_en, "injection off after cal_fail");
        wait_lock(1000, 1'b0, reached);
        check(reached && cal_fail, "loop locked as a plain bang-bang PLL with cal_fail");
        wait_cycles(1000);
        check(locked && !inj_en && state == STATE_TRACK, "still locked without injection");
      end

      // Skip spacing over a long TRACK
      else if (name == "skips") begin
        reset_logic();
        write_register(REG_CONTROL, control(MOD_N24, 1'b1));
        wait_lock(6000, 1'b1, reached);
        check(reached, "cold start locks");
        skips = 0;
        skip_spacing_sum = 0;
        wait_cycles(40000);
        $display("skips %0d, shortest spacing %0d, mean spacing %.1f", skips, skip_spacing_min,
                 (skips > 1) ? $itor(skip_spacing_sum) / (skips - 1) : 0.0);
        check(skips > 100, "skips happen in TRACK");
        check(skip_spacing_min >= 120, $sformatf("skip spacing never under 120 cycles, got %0d",
              skip_spacing_min));
        check(skips > 1 && skip_spacing_sum >= 128 * (skips - 1) && skip_spacing_sum <= 256 * (skips - 1),
              "mean skip spacing between 128 and 256 cycles");
        check(skip_wide == 0, "every skip is one cycle long");
        check(locked && state == STATE_TRACK, "still locked after the skips");
      end

      // Trim with carry and period jump: calibrated near the top of the line,
      // then the path delay ramps down so that the code must climb.
      else if (name == "trim") begin
        plant.extra_ps = 25.0;
        reset_logic();
        write_register(REG_BAND, 16'd18);
        write_register(REG_FINE, 16'd1058);
        write_register(REG_DELAY, {5'd0, 6'd32, 5'd28});
        write_register(REG_CALIBRATE, {6'd32, 6'd48, 1'b1, 3'd5});
        write_register(REG_TRIM, {1'b1, 3'd1, 1'b1, 4'd1});
        write_register(REG_CONTROL, {8'd0} | {1'b1, STATE_ACQUIRE, 1'b1, 1'b1, MOD_N24});
        wait_lock(6000, 1'b1, reached);
        check(reached, "forced ACQUIRE and preset calibration lock");
        $display("calibrated at %0d/%0d, period %0d/%0d, ratio %0d", dcdl_coarse, dcdl_fine,
                 dut.period_coarse, dut.period_fine, dut.ratio);
        check(dcdl_coarse >= 27, "calibrated near the top of the line");
        coarse_start = dcdl_coarse;
        previous_coarse = dcdl_coarse;
        previous_fine = dcdl_fine;
        carries = 0;
        jumps = 0;
        offset_worst = 0.0;
        fork
          begin
            for (int i = 0; i < 16000; i++) begin
              @(posedge clk_logic);
              plant.extra_ps = 25.0 - 40.0 * i / 16000.0;
            end
            wait_cycles(4000);
          end
          begin
            for (int i = 0; i < 20000; i++) begin
              @(posedge clk_logic);
              #20;
              if (dcdl_coarse == previous_coarse + 1 && previous_fine == 63)
                carries++;
              if (dcdl_coarse + 4 < previous_coarse)
                jumps++;
              previous_coarse = dcdl_coarse;
              previous_fine = dcdl_fine;
              if (i > 2000 && (plant.offset_mean_ps > offset_worst || -plant.offset_mean_ps > offset_worst))
                offset_worst = (plant.offset_mean_ps > 0.0) ? plant.offset_mean_ps : -plant.offset_mean_ps;
            end
          end
        join
        $display("carries %0d, jumps %0d, end code %0d/%0d, worst mean offset %.2f ps",
                 carries, jumps, dcdl_coarse, dcdl_fine, offset_worst);
        check(carries >= 1, "fine delay code carries into the coarse taps");
        check(jumps == 1, "one jump of a ring period near the end of the line");
        check(offset_worst < 5.0, "mean injection offset within 5 ps during the ramp");
        check(state == STATE_TRACK && locked && !cal_fail, "still locked in TRACK");
      end

      else check(0, {"known case ", name});
    end

    $display("sequence_checks = %0d", checks);
    $display("sequence_errors = %0d", errors);
    $finish;
  end

endmodule
