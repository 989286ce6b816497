// =============================================================================
// tb_maglock_bench.sv          Logic bench cases around the phase model
// =============================================================================
`timescale 1ps / 1fs

module tb_maglock_bench;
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

  localparam real CYCLE_US = 0.008;

  // ---------------------------------------------------------------------------
  // Observers
  // ---------------------------------------------------------------------------
  int  cycle = 0;
  int  carries = 0;
  int  jumps = 0;
  int  track_exits = 0;
  int  previous_coarse = 16;
  int  previous_fine = 32;
  logic [2:0] previous_state = 3'd0;
  bit  watch_offset = 0;
  real offset_worst = 0.0;

  real ref_time = 0.0;
  real div_offset_ps = 0.0;
  real calibrate_offset_ps = 0.0;
  real slip_worst = 0.0;
  int  calibrations = 0;
  int  first_search_coarse = -1;
  int  searches = 0;
  int  calibrated_coarse = -1;
  int  calibrated_fine = -1;

  always @(posedge clk_logic) begin
    cycle++;
    #20;
    if (state == STATE_TRACK && dcdl_coarse == previous_coarse + 1 && previous_fine == 63)
      carries++;
    if (state == STATE_TRACK && previous_state == STATE_TRACK
        && (dcdl_coarse + 4 < previous_coarse || dcdl_coarse > previous_coarse + 4))
      jumps++;
    if (previous_state == STATE_TRACK && state != STATE_TRACK)
      track_exits++;
    // searches, the first searched tap and the code that calibration left
    if (state == STATE_CALIBRATE && first_search_coarse < 0 && dcdl_fine != 0)
      first_search_coarse = dcdl_coarse;
    if (state == STATE_CALIBRATE && dcdl_fine == 32
        && (previous_fine != 32 || dcdl_coarse != previous_coarse))
      searches++;
    if (previous_state == STATE_CALIBRATE && state == STATE_TRACK
        && calibrated_coarse < 0 && !cal_fail) begin
      calibrated_coarse = dcdl_coarse;
      calibrated_fine   = dcdl_fine;
    end
    // divided-edge step over each calibration
    if (previous_state != STATE_CALIBRATE && state == STATE_CALIBRATE)
      calibrate_offset_ps = div_offset_ps;
    if (previous_state == STATE_CALIBRATE && state == STATE_TRACK) begin
      calibrations++;
      if (div_offset_ps - calibrate_offset_ps > slip_worst
          || calibrate_offset_ps - div_offset_ps > slip_worst)
        slip_worst = (div_offset_ps > calibrate_offset_ps) ? div_offset_ps - calibrate_offset_ps
                                                           : calibrate_offset_ps - div_offset_ps;
    end
    previous_coarse = dcdl_coarse;
    previous_fine   = dcdl_fine;
    previous_state  = state;
    if (watch_offset && (plant.offset_mean_ps > offset_worst || -plant.offset_mean_ps > offset_worst))
      offset_worst = (plant.offset_mean_ps > 0.0) ? plant.offset_mean_ps : -plant.offset_mean_ps;
  end

  // Divided edge against the reference edge, within half a reference period
  always @(posedge ref_edge)
    ref_time = $realtime;

  always @(posedge div) begin
    div_offset_ps = $realtime - ref_time;
    if (div_offset_ps > 0.5 * plant.tref_ps)
      div_offset_ps = div_offset_ps - plant.tref_ps;
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_logic);
    reg_write      = 1'b1;
    reg_address    = address;
    reg_write_data = data;
    @(negedge clk_logic);
    reg_write      = 1'b0;
  endtask

  function automatic logic [15:0] control(input logic [1:0] n, input logic injection);
    return {8'd0, 1'b0, 3'd0, 1'b1, injection, n};
  endfunction

  function automatic logic [15:0] forced(input logic [1:0] n, input state_t target);
    return {8'd0, 1'b1, target, 1'b1, 1'b1, n};
  endfunction

  // Cycles until TRACK with lock and the given injection, or -1
  task automatic wait_lock(input int limit, input logic injection, output int cycles);
    cycles = -1;
    for (int i = 0; i < limit; i++) begin
      @(posedge clk_logic);
      #20;
      if (state == STATE_TRACK && locked && inj_en == injection) begin
        cycles = i + 1;
        break;
      end
    end
  endtask

  task automatic figure(input string name, input real value);
    $display("%s = %.3f", name, value);
  endtask

  task automatic lock_figure(input string name, input int cycles);
    figure(name, (cycles < 0) ? -1.0 : cycles * CYCLE_US);
  endtask

  task automatic reset_logic();
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;
  endtask

  task automatic settled_offset(input int cycles);
    repeat (cycles) @(posedge clk_logic);
    #20 figure("offset_ps", plant.offset_mean_ps);
  endtask

  task automatic final_figures();
    #20;
    figure("ratio", dut.ratio);
    figure("ratio_measured", dut.ratio_measured);
    figure("period_measured", dut.period_measured);
    figure("state_end", state);
    figure("locked_end", locked);
    figure("inj_end", inj_en);
    figure("cal_fail", cal_fail);
  endtask

  // Calibrated at a preset delay code: forced ACQUIRE from band and fine
  // presets, then the fine delay search at the preset coarse code.
  task automatic preset_start(input logic [1:0] n, input int band_code, input int fine_code,
                              input int coarse_code, input int agree);
    write_register(REG_BAND, band_code[15:0]);
    write_register(REG_FINE, fine_code[15:0]);
    write_register(REG_DELAY, {5'd0, 6'd32, coarse_code[4:0]});
    write_register(REG_CALIBRATE, {6'd32, 6'd48, 1'b1, 3'd5});
    write_register(REG_TRIM, {4'd13, 1'b1, 3'd1, 1'b1, agree[3:0]});
    write_register(REG_CONTROL, forced(n, STATE_ACQUIRE));
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  string name;
  int    lock_cycles;
  int    start_cycle;
  int    ramp_cycles;
  real   ramp_start;
  real   ramp_ps;
  real   slew_ps;
  real   fine_ppm;

  initial begin
    if (!$value$plusargs("case=%s", name))
      name = "cold_n24";
    if (!$value$plusargs("seed=%d", plant.seed))
      plant.seed = 1;
    $display("case = %s", name);

    // Cold starts at each N
    if (name == "cold_n16" || name == "cold_n20" || name == "cold_n24") begin
      reset_logic();
      write_register(REG_CONTROL, control(name == "cold_n16" ? MOD_N16 :
                                          name == "cold_n20" ? MOD_N20 : MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      settled_offset(1000);
      final_figures();
    end

    // N = 20 with the target frequency halfway between two bands
    else if (name == "band_edge_n20") begin
      plant.fbase = 2.5e9 - 11.5 * plant.kb1;
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N20, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      figure("band_chosen", band);
      settled_offset(1000);
      final_figures();
    end

    // ACQUIRE started 8 % below the target frequency at N = 20
    else if (name == "error8_n20") begin
      reset_logic();
      write_register(REG_BAND, 16'd9);
      write_register(REG_FINE, 16'd1024);
      figure("start_error_pct", (plant.tuning(5'd9, 11'd1024) / 2.5e9 - 1.0) * 100.0);
      write_register(REG_CONTROL, forced(MOD_N20, STATE_ACQUIRE));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      settled_offset(1000);
      final_figures();
    end

    // N written from 24 to 16 while locked near the top of the line
    else if (name == "n_change") begin
      plant.extra_ps = 25.0;
      reset_logic();
      preset_start(MOD_N24, 18, 1058, 28, 8);
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("first_lock_us", lock_cycles);
      repeat (500) @(posedge clk_logic);
      #20 figure("coarse_before", dcdl_coarse);
      write_register(REG_CONTROL, control(MOD_N16, 1'b1));
      #20;
      figure("band_after_write", state == STATE_BAND);
      figure("codes_mid_after_write", fine == FINE_MID && dcdl_coarse == COARSE_MID
                                      && dcdl_fine == DELAY_FINE_MID);
      figure("inj_after_write", inj_en);
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("relock_us", lock_cycles);
      settled_offset(1000);
      final_figures();
    end

    // Path delay ramp of 10 ps in TRACK at half the trim's mean slew. The
    // slew at the reset setting is one fine code in 8 skips of 184 cycles.
    else if (name == "drift_ramp") begin
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      repeat (2000) @(posedge clk_logic);
      slew_ps = 0.5 * plant.fine_ps / (8.0 * 184.0);
      ramp_ps = 10.0;
      ramp_cycles = $rtoi(ramp_ps / slew_ps);
      figure("ramp_ps", ramp_ps);
      figure("ramp_us", ramp_cycles * CYCLE_US);
      watch_offset = 1;
      for (int i = 0; i < ramp_cycles; i++) begin
        @(posedge clk_logic);
        plant.extra_ps = ramp_ps * i / ramp_cycles;
      end
      repeat (4000) @(posedge clk_logic);
      watch_offset = 0;
      figure("offset_worst_ps", offset_worst);
      figure("track_exits", track_exits);
      final_figures();
    end

    // 145 ps of drift with fast-corner delay-line steps at N = 16, calibrated
    // near the top of the line, at half the trim's mean slew.
    else if (name == "temperature") begin
      plant.coarse_ps    = 19.4;
      plant.fine_ps      = 0.355;
      plant.line_base_ps = 100.0;
      plant.extra_ps     = 843.0 - (100.0 + 27.0 * 19.4 + 32.0 * 0.355);
      ramp_start         = plant.extra_ps;
      reset_logic();
      preset_start(MOD_N16, 5, 1122, 27, 8);
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      figure("coarse_start", dcdl_coarse);
      repeat (2000) @(posedge clk_logic);
      slew_ps = 0.5 * plant.fine_ps / (8.0 * 184.0);
      ramp_ps = 145.0;
      ramp_cycles = $rtoi(ramp_ps / slew_ps);
      figure("ramp_ps", ramp_ps);
      figure("ramp_us", ramp_cycles * CYCLE_US);
      carries = 0;
      jumps = 0;
      watch_offset = 1;
      for (int i = 0; i < ramp_cycles; i++) begin
        @(posedge clk_logic);
        plant.extra_ps = ramp_start - ramp_ps * i / ramp_cycles;
      end
      repeat (4000) @(posedge clk_logic);
      watch_offset = 0;
      figure("offset_worst_ps", offset_worst);
      figure("carries", carries);
      figure("jumps", jumps);
      figure("coarse_end", dcdl_coarse);
      figure("track_exits", track_exits);
      final_figures();
    end

    // Long TRACK at slow-corner steps and beta with ring dither, TDC noise and
    // coupling of every fine code change into the ring phase
    else if (name == "long_track") begin
      plant.fine_ps      = 2.0;
      plant.beta         = 0.48;
      plant.ring_sigma   = 1.4e-4;
      plant.tdc_sigma_ps = 1.0;
      plant.coupling_ps  = 1.0;
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      repeat (2000) @(posedge clk_logic);
      watch_offset = 1;
      repeat (100000) @(posedge clk_logic);
      watch_offset = 0;
      figure("track_us", 100000 * CYCLE_US);
      figure("offset_worst_ps", offset_worst);
      figure("track_exits", track_exits);
      final_figures();
    end

    // inj_en cleared and set again while locked
    else if (name == "inj_toggle") begin
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      repeat (500) @(posedge clk_logic);
      write_register(REG_CONTROL, control(MOD_N24, 1'b0));
      #20 figure("acquire_after_clear", state == STATE_ACQUIRE && !inj_en);
      wait_lock(3125, 1'b0, lock_cycles);
      lock_figure("lock_without_injection_us", lock_cycles);
      repeat (500) @(posedge clk_logic);
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      #20 figure("calibrate_after_set", state == STATE_CALIBRATE && inj_en);
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("relock_us", lock_cycles);
      settled_offset(1000);
      final_figures();
    end

    // Frequency step of 3 % in TRACK, lost and locked again
    else if (name == "loss_relock") begin
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      repeat (500) @(posedge clk_logic);
      track_exits = 0;
      plant.freq_offset = 0.03;
      start_cycle = cycle;
      for (int i = 0; i < 1000 && state == STATE_TRACK; i++) @(posedge clk_logic);
      figure("loss_detect_cycles", cycle - start_cycle);
      figure("lost", track_exits > 0);
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("relock_us", lock_cycles);
      settled_offset(1000);
      final_figures();
    end

    // Target half a fine step above coarse tap 19 at N = 24. The walk turns
    // at tap 20 and the search from tap 19 ends on its lower rail, so the
    // target is found only by the search from tap 18. The extra delay sits
    // in the middle of the 26.44 to 26.71 ps span over which the walk turns
    // at tap 20 and the search from tap 19 ends at code 0 (scan of extra_ps
    // in 0.01 ps steps on this case at seed 1, RTL of fb06861).
    else if (name == "cal_near_tap") begin
      if (!$value$plusargs("extra_ps=%f", plant.extra_ps))
        plant.extra_ps = 26.58;
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      figure("first_search_coarse", first_search_coarse);
      figure("calibrated_coarse", calibrated_coarse);
      figure("calibrated_fine", calibrated_fine);
      figure("target_error_fine", (plant.coarse_ps * (calibrated_coarse - 19)
                                   + plant.fine_ps * (calibrated_fine - 0.5)) / plant.fine_ps);
      settled_offset(1000);
      final_figures();
    end

    // A fine range of 19 ps under the 35 ps coarse step, with the target in
    // the gap above the reach of tap 19
    else if (name == "cal_gap") begin
      plant.fine_ps = 0.3;
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b0, lock_cycles);
      lock_figure("lock_without_injection_us", lock_cycles);
      figure("first_search_coarse", first_search_coarse);
      figure("searches", searches);
      repeat (2000) @(posedge clk_logic);
      figure("track_exits", track_exits);
      final_figures();
    end

    // A delay line too short to reach any ring edge
    else if (name == "cal_impossible") begin
      plant.line_base_ps = 200.0;
      plant.coarse_ps    = 3.0;
      plant.fine_ps      = 0.06;
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b0, lock_cycles);
      lock_figure("lock_without_injection_us", lock_cycles);
      repeat (2000) @(posedge clk_logic);
      figure("track_exits", track_exits);
      final_figures();
    end

    // A line of 33.33 ps coarse steps at N = 24, so that the period scan's
    // jump of five codes lands on half a ring period, calibrated four times
    else if (name == "half_period") begin
      plant.coarse_ps = 1.0e12 / 3.0e9 / 10.0;
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      wait_lock(3125, 1'b1, lock_cycles);
      lock_figure("lock_us", lock_cycles);
      for (int i = 0; i < 3; i++) begin
        repeat (500) @(posedge clk_logic);
        write_register(REG_CONTROL, control(MOD_N24, 1'b0));
        wait_lock(3125, 1'b0, lock_cycles);
        repeat (500) @(posedge clk_logic);
        write_register(REG_CONTROL, control(MOD_N24, 1'b1));
        wait_lock(3125, 1'b1, lock_cycles);
        lock_figure($sformatf("relock_%0d_us", i + 1), lock_cycles);
      end
      figure("calibrations", calibrations);
      figure("slip_worst_ps", slip_worst);
      settled_offset(1000);
      final_figures();
    end

    // Loop gain measurement of TRACK at a corner's beta and fine gain, with
    // the plant's ring and TDC noise
    else if (name == "track_gain") begin
      if (!$value$plusargs("beta=%f", plant.beta))
        $display("error: track_gain needs +beta");
      if ($value$plusargs("fine_ppm=%f", fine_ppm))
        plant.kf1 = fine_ppm * 1.0e-6 * 2048.0;
      else
        $display("error: track_gain needs +fine_ppm");
      reset_logic();
      write_register(REG_CONTROL, control(MOD_N24, 1'b1));
      start_cycle = cycle;
      for (int i = 0; i < 4000 && !dut.gain_done; i++) begin
        @(posedge clk_logic);
        #20;
      end
      figure("gain_us", dut.gain_done ? (cycle - start_cycle) * CYCLE_US : -1.0);
      figure("gain_change", $signed(dut.sign_change));
      figure("gain_window", GAIN_WINDOW);
      figure("gain_step", dut.gain_step);
      figure("ki_shift", dut.ki_in_use[4:1]);
      figure("ki_half", dut.ki_in_use[0]);
      figure("ki_measured", dut.ki_measured);
      repeat (500) @(posedge clk_logic);
      final_figures();
    end

    else begin
      $display("error: unknown case %s", name);
    end

    $display("case_end = 1");
    $finish;
  end

endmodule
