// =============================================================================
// maglock_logic.sv             Sequencer, calibration, tracking filter and trim
// =============================================================================
`timescale 1ns / 1ps

module maglock_logic
  import maglock_pkg::*;
(
  input  logic                       clk_logic,
  input  logic                       rst_n,
  input  logic                       tdc_q,
  input  logic                       div,

  input  logic                       reg_write,
  input  logic [ADDRESS_BITS-1:0]    reg_address,
  input  logic [15:0]                reg_write_data,
  output logic [15:0]                reg_read_data,

  output logic [BAND_BITS-1:0]       band,
  output logic [FINE_BITS-1:0]       fine,
  output logic [COARSE_BITS-1:0]     dcdl_coarse,
  output logic [DELAY_FINE_BITS-1:0] dcdl_fine,
  output logic                       inj_en,
  output logic [1:0]                 mod_sel,
  output logic [2:0]                 state,
  output logic                       locked,
  output logic                       cal_fail
);

  typedef enum logic [3:0] {
    PHASE_IDLE,
    PHASE_BAND_SEARCH,
    PHASE_BAND_LAST,
    PHASE_COUNT_LOOP,
    PHASE_PHASE_LOOP,
    PHASE_WALK,
    PHASE_SEARCH,
    PHASE_FINAL,
    PHASE_RETURN,
    PHASE_PERIOD_SCAN,
    PHASE_SCAN_MIDWAY,
    PHASE_GAIN_UP,
    PHASE_GAIN_DOWN,
    PHASE_TRACKING
  } phase_t;

  // The fine delay search serves the calibration, the ratio and the period.
  typedef enum logic [1:0] {
    SEARCH_TARGET,
    SEARCH_RATIO,
    SEARCH_PERIOD,
    SEARCH_PERIOD_NEXT
  } search_t;

  state_t  current;
  phase_t  phase;
  search_t search_use;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  logic                       inj_enable;
  logic                       start;
  logic                       force_enable;
  logic [2:0]                 force_state;
  logic                       n_written;
  logic                       inj_set;
  logic                       inj_cleared;
  logic                       stop_written;
  logic                       fine_written;
  logic                       gain_written;
  logic [BAND_BITS-1:0]       band_preset;
  logic [FINE_BITS-1:0]       fine_preset;
  logic [COARSE_BITS-1:0]     coarse_preset;
  logic [DELAY_FINE_BITS-1:0] delay_fine_preset;
  logic [3:0]                 ki_acquire;
  logic [2:0]                 kp_acquire;
  logic [4:0]                 ki_track;
  logic [1:0]                 kp_track;
  logic [3:0]                 count_shift;
  logic [2:0]                 search_bit;
  logic                       measure_delay;
  logic [5:0]                 ratio_nominal;
  logic [5:0]                 gain_reference;
  logic [COARSE_BITS-1:0]     period_coarse_preset;
  logic [6:0]                 period_fine_preset;
  logic [3:0]                 trim_agree;
  logic                       trim_enable;
  logic [2:0]                 gain_step;
  logic                       measure_gain;

  logic                       fine_at_limit;
  logic                       ratio_measured;
  logic                       period_measured;
  logic                       ki_measured;
  logic [7:0]                 sign_change;
  logic [4:0]                 ki_in_use;
  logic                       gain_done;
  logic [5:0]                 ratio;
  logic [COARSE_BITS-1:0]     period_coarse;
  logic signed [6:0]          period_fine;
  logic [15:0]                skip_count;
  logic [7:0]                 skip_spacing_min;
  logic signed [4:0]          trim_count;

  maglock_regs registers (
    .clk                  (clk_logic),
    .rst_n                (rst_n),
    .write                (reg_write),
    .address              (reg_address),
    .write_data           (reg_write_data),
    .read_data            (reg_read_data),
    .mod_sel              (mod_sel),
    .inj_enable           (inj_enable),
    .start                (start),
    .force_enable         (force_enable),
    .force_state          (force_state),
    .n_written            (n_written),
    .inj_set              (inj_set),
    .inj_cleared          (inj_cleared),
    .stop_written         (stop_written),
    .fine_written         (fine_written),
    .gain_written         (gain_written),
    .band_preset          (band_preset),
    .fine_preset          (fine_preset),
    .coarse_preset        (coarse_preset),
    .delay_fine_preset    (delay_fine_preset),
    .ki_acquire           (ki_acquire),
    .kp_acquire           (kp_acquire),
    .ki_track             (ki_track),
    .kp_track             (kp_track),
    .count_shift          (count_shift),
    .search_bit           (search_bit),
    .measure_delay        (measure_delay),
    .ratio_nominal        (ratio_nominal),
    .gain_reference       (gain_reference),
    .period_coarse_preset (period_coarse_preset),
    .period_fine_preset   (period_fine_preset),
    .trim_agree           (trim_agree),
    .trim_enable          (trim_enable),
    .gain_step            (gain_step),
    .measure_gain         (measure_gain),
    .state                (state),
    .locked               (locked),
    .inj_en               (inj_en),
    .cal_fail             (cal_fail),
    .fine_at_limit        (fine_at_limit),
    .ratio_measured       (ratio_measured),
    .period_measured      (period_measured),
    .ki_measured          (ki_measured),
    .band                 (band),
    .fine                 (fine),
    .dcdl_coarse          (dcdl_coarse),
    .dcdl_fine            (dcdl_fine),
    .sign_change          (sign_change),
    .ki_in_use            (ki_in_use),
    .ratio                (ratio),
    .period_coarse        (period_coarse),
    .period_fine          (period_fine),
    .skip_count           (skip_count),
    .skip_spacing_min     (skip_spacing_min),
    .trim_count           (trim_count)
  );

  // ---------------------------------------------------------------------------
  // Divided clock count, Gray crossing
  // ---------------------------------------------------------------------------
  localparam int COUNT_BITS = 10;

  logic [COUNT_BITS-1:0] div_binary;
  logic [COUNT_BITS-1:0] div_gray;
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] div_count;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      div_binary <= '0;
      div_gray   <= '0;
    end else begin
      div_binary <= div_binary + 1'b1;
      div_gray   <= (div_binary + 1'b1) ^ ((div_binary + 1'b1) >> 1);
    end
  end

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= div_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    div_count[COUNT_BITS-1] = gray_sync[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      div_count[i] = div_count[i+1] ^ gray_sync[i];
  end

  // ---------------------------------------------------------------------------
  // Tracking filter
  // ---------------------------------------------------------------------------
  logic                 filter_load;
  logic [FINE_BITS-1:0] filter_preset;
  logic [5:0]           filter_fraction;
  logic                 filter_enable;
  logic [2:0]           kp_shift;
  logic [3:0]           ki_shift;
  logic                 ki_half;
  logic [FINE_BITS-1:0] filter_code;
  logic [FINE_BITS-1:0] filter_average;
  logic                 filter_at_limit;

  maglock_pi tracking (
    .clk             (clk_logic),
    .rst_n           (rst_n),
    .load            (filter_load),
    .preset          (filter_preset),
    .preset_fraction (filter_fraction),
    .enable          (filter_enable),
    .early           (tdc_q),
    .kp_shift        (kp_shift),
    .ki_shift        (ki_shift),
    .ki_half         (ki_half),
    .code            (filter_code),
    .average         (filter_average),
    .at_limit        (filter_at_limit)
  );

  // The fine code comes from the filter except where a measurement holds it.
  logic                 fine_hold;
  logic [FINE_BITS-1:0] fine_held;

  assign fine          = fine_hold ? fine_held : filter_code;
  assign fine_at_limit = (fine == '0) || (fine == '1);

  // ---------------------------------------------------------------------------
  // Probe: settle, then count early decisions over a window
  // ---------------------------------------------------------------------------
  // A decision probe ends as soon as the rest of its window can no longer
  // change its majority, which gives the same result as the whole window.
  logic       probe_start;
  logic       probe_decide;
  logic [5:0] probe_settle;
  logic [6:0] probe_window;
  logic [7:0] probe_timer;
  logic [6:0] probe_limit;
  logic [6:0] probe_early;
  logic [6:0] probe_late;
  logic       probe_early_exit;
  logic       probe_busy;
  logic       probe_done;
  logic       probe_is_early;
  logic       probe_counting;
  logic [6:0] probe_early_next;
  logic [6:0] probe_late_next;
  logic       probe_decided;

  assign probe_counting   = (probe_timer != '0) && (probe_timer <= {1'b0, probe_limit});
  assign probe_early_next = probe_early + {6'd0, tdc_q};
  assign probe_late_next  = probe_late + {6'd0, !tdc_q};
  assign probe_decided    = (probe_early_next > (probe_limit >> 1))
                         || (probe_late_next >= probe_limit - (probe_limit >> 1));

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      probe_timer      <= '0;
      probe_limit      <= '0;
      probe_early      <= '0;
      probe_late       <= '0;
      probe_early_exit <= 1'b0;
      probe_busy       <= 1'b0;
    end else if (probe_start) begin
      probe_timer      <= {2'd0, probe_settle} + {1'b0, probe_window};
      probe_limit      <= probe_window;
      probe_early      <= '0;
      probe_late       <= '0;
      probe_early_exit <= probe_decide;
      probe_busy       <= 1'b1;
    end else if (probe_timer != '0) begin
      probe_timer      <= (probe_early_exit && probe_counting && probe_decided)
                          ? '0 : probe_timer - 1'b1;
      if (probe_counting) begin
        probe_early <= probe_early_next;
        probe_late  <= probe_late_next;
      end
    end else begin
      probe_busy <= 1'b0;
    end
  end

  assign probe_done     = probe_busy && (probe_timer == '0);
  assign probe_is_early = (probe_early > (probe_limit >> 1));

  // ---------------------------------------------------------------------------
  // Count monitor: divided cycles against reference cycles
  // ---------------------------------------------------------------------------
  logic                  mark;
  logic [COUNT_BITS-1:0] mark_count;
  logic [7:0]            mark_cycles;
  logic [COUNT_BITS-1:0] count_difference;
  logic                  count_within_one;
  logic                  count_within_two;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      mark_count  <= '0;
      mark_cycles <= '0;
    end else if (mark || mark_cycles == 8'd255) begin
      mark_count  <= div_count;
      mark_cycles <= '0;
    end else begin
      mark_cycles <= mark_cycles + 1'b1;
    end
  end

  assign count_difference = div_count - mark_count - {2'd0, mark_cycles};
  assign count_within_one = (count_difference == '0) || (count_difference == 10'd1)
                         || (count_difference == '1);
  assign count_within_two = count_within_one || (count_difference == 10'd2)
                         || (count_difference == 10'h3fe);

  // ---------------------------------------------------------------------------
  // Lock detector
  // ---------------------------------------------------------------------------
  // Lock is declared when a window of 64 decisions holds 16 to 48 early ones
  // and at least 8 sign changes. A loop that slews through its edge can give
  // a balanced count in one window, but changes sign only a few times.
  logic       detect_enable;
  logic [5:0] window_count;
  logic [6:0] early_count;
  logic [6:0] early_total;
  logic [6:0] changes;
  logic [6:0] changes_total;
  logic       tdc_previous;
  logic       window_end;
  logic       window_locked;

  // The fine code is averaged over the same window. A bang-bang loop's
  // integral wanders by several codes, so the window mean is a better
  // estimate of the frequency-locked code.
  logic [FINE_BITS+5:0] fine_sum;
  logic [FINE_BITS+5:0] fine_total;
  logic [FINE_BITS-1:0] fine_window_mean;
  logic [FINE_BITS-1:0] fine_previous_mean;
  logic [FINE_BITS:0]   fine_pair_sum;
  logic [FINE_BITS-1:0] fine_pair_mean;

  assign fine_total       = fine_sum + {6'd0, fine};
  assign fine_window_mean = fine_total[FINE_BITS+5:6];
  assign fine_pair_sum    = {1'b0, fine_window_mean} + {1'b0, fine_previous_mean};
  assign fine_pair_mean   = fine_pair_sum[FINE_BITS:1];

  assign early_total   = early_count + {6'd0, tdc_q};
  assign changes_total = changes + {6'd0, tdc_q ^ tdc_previous};
  assign window_end    = detect_enable && (window_count == 6'd63);
  assign window_locked = (early_total >= 7'd16) && (early_total <= 7'd48)
                      && (changes_total >= 7'd8);

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= '0;
      early_count  <= '0;
      changes      <= '0;
      tdc_previous <= 1'b0;
      fine_sum     <= '0;
      fine_previous_mean <= FINE_MID;
      locked       <= 1'b0;
    end else if (!detect_enable) begin
      window_count <= '0;
      early_count  <= '0;
      changes      <= '0;
      tdc_previous <= tdc_q;
      fine_sum     <= '0;
      locked       <= 1'b0;
    end else if (window_end) begin
      window_count <= '0;
      early_count  <= '0;
      changes      <= '0;
      tdc_previous <= tdc_q;
      fine_sum     <= '0;
      fine_previous_mean <= fine_window_mean;
      locked       <= window_locked;
    end else begin
      window_count <= window_count + 1'b1;
      early_count  <= early_total;
      changes      <= changes_total;
      tdc_previous <= tdc_q;
      fine_sum     <= fine_total;
    end
  end

  // ---------------------------------------------------------------------------
  // Skip spacing
  // ---------------------------------------------------------------------------
  // Skips are 120 to 247 cycles apart, 184 on average, from a 16-bit LFSR.
  // 120 cycles are three FTL time constants at the lowest bandwidth of
  // 0.5 MHz, so the loop has settled from one skip before the next one.
  logic [15:0] lfsr;
  logic [7:0]  skip_spacing;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n)
      lfsr <= 16'hace1;
    else
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
  end

  assign skip_spacing = 8'(SKIP_SPACING_MIN) + {1'b0, lfsr[6:0]};

  // ---------------------------------------------------------------------------
  // Delay code arithmetic
  // ---------------------------------------------------------------------------
  // Delay codes are handled as coarse x ratio + fine, with the ratio measured
  // in CALIBRATE. A fine code past either end carries into the coarse taps.
  logic                       trim_up;
  logic                       trim_down;
  logic [COARSE_BITS-1:0]     step_coarse;
  logic [DELAY_FINE_BITS-1:0] step_fine;

  always_comb begin
    step_coarse = dcdl_coarse;
    step_fine   = dcdl_fine;
    if (trim_up) begin
      if (dcdl_fine != DELAY_FINE_MAX) begin
        step_fine = dcdl_fine + 1'b1;
      end else if (dcdl_coarse != COARSE_MAX) begin
        step_coarse = dcdl_coarse + 1'b1;
        step_fine   = 6'(7'd64 - {1'b0, ratio});
      end
    end else if (trim_down) begin
      if (dcdl_fine != '0) begin
        step_fine = dcdl_fine - 1'b1;
      end else if (dcdl_coarse != '0) begin
        step_coarse = dcdl_coarse - 1'b1;
        step_fine   = ratio - 1'b1;
      end
    end
  end

  // Jump by one ring period when the coarse code nears either end, so that
  // the injection moves to the neighbouring ring edge.
  logic                       jump_down;
  logic                       jump_up;
  logic signed [7:0]          jump_coarse;
  logic signed [8:0]          jump_fine;
  logic                       jump_valid;
  logic [COARSE_BITS-1:0]     jump_coarse_code;
  logic [DELAY_FINE_BITS-1:0] jump_fine_code;

  always_comb begin
    jump_down = (dcdl_coarse >= COARSE_MAX - 5'(COARSE_END_MARGIN));
    jump_up   = (dcdl_coarse <= 5'(COARSE_END_MARGIN));
    if (jump_down) begin
      jump_coarse = $signed({3'd0, dcdl_coarse}) - $signed({3'd0, period_coarse});
      jump_fine   = $signed({3'd0, dcdl_fine}) - 9'(period_fine);
    end else begin
      jump_coarse = $signed({3'd0, dcdl_coarse}) + $signed({3'd0, period_coarse});
      jump_fine   = $signed({3'd0, dcdl_fine}) + 9'(period_fine);
    end
    for (int i = 0; i < 2; i++) begin
      if (jump_fine < 0) begin
        jump_fine   = jump_fine + $signed({3'd0, ratio});
        jump_coarse = jump_coarse - 1;
      end else if (jump_fine > 63) begin
        jump_fine   = jump_fine - $signed({3'd0, ratio});
        jump_coarse = jump_coarse + 1;
      end
    end
    jump_valid = period_measured && (period_coarse != '0) && (jump_down || jump_up)
              && (jump_fine >= 0) && (jump_fine <= 63)
              && (jump_coarse > COARSE_END_MARGIN)
              && (jump_coarse < 31 - COARSE_END_MARGIN);
    jump_coarse_code = jump_coarse[COARSE_BITS-1:0];
    jump_fine_code   = jump_fine[DELAY_FINE_BITS-1:0];
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  logic [11:0]                timer;
  logic [2:0]                 step;
  logic [COUNT_BITS-1:0]      snapshot;
  logic [BAND_BITS-1:0]       band_result;
  logic [BAND_BITS-1:0]       band_tested;
  logic [COUNT_BITS-1:0]      band_tested_count;
  logic                       hold_ok;
  logic [5:0]                 hold_count;
  logic [1:0]                 unlocked_windows;

  logic [COARSE_BITS-1:0]     base_coarse;
  logic [DELAY_FINE_BITS-1:0] base_fine;
  logic                       walk_up;
  logic                       walk_first;
  logic                       search_retried;
  logic [COARSE_BITS-1:0]     search_coarse;
  logic [DELAY_FINE_BITS-1:0] search_result;
  logic [2:0]                 search_index;
  logic                       scan_up;
  logic                       scan_found;
  logic                       scan_back;
  logic [COARSE_BITS-1:0]     scan_step;
  logic                       scan_probing;
  logic                       scan_beyond;
  logic [8:0]                 window_timer;
  logic [6:0]                 gain_early;

  logic [7:0]                 skip_timer;
  logic [1:0]                 skip_pipe;
  logic                       track_trim;
  logic                       jump_pending;
  logic [3:0]                 track_age;
  logic                       search_preset;
  logic [1:0]                 return_waits;

  logic [COUNT_BITS-1:0]      window_counted;
  logic signed [COUNT_BITS:0] window_error;
  logic signed [FINE_BITS+1:0] count_correction;
  logic signed [FINE_BITS+1:0] count_fine;
  logic [3:0]                 gear_log;
  logic [DELAY_FINE_BITS-1:0] search_trial;
  logic [DELAY_FINE_BITS-1:0] final_fine;
  logic [6:0]                 ratio_difference;

  assign state = current;

  // Count loop gears: windows of 32, 32, 64, 128 and 256 cycles
  always_comb begin
    case (step)
      3'd0, 3'd1: gear_log = 4'd5;
      3'd2:       gear_log = 4'd6;
      3'd3:       gear_log = 4'd7;
      default:    gear_log = 4'd8;
    endcase
  end

  assign window_counted   = div_count - snapshot;
  assign window_error     = $signed({1'b0, window_counted}) - $signed(11'(1) <<< gear_log);
  assign count_correction = (count_shift >= gear_log)
                          ? 13'(window_error) <<< (count_shift - gear_log)
                          : 13'(window_error) >>> (gear_log - count_shift);
  assign count_fine       = $signed({2'd0, fine}) - count_correction;
  assign search_trial     = search_result | (6'd1 << search_index);
  assign final_fine       = probe_is_early ? dcdl_fine + 1'b1 : dcdl_fine;
  assign ratio_difference = (base_fine > search_result) ? {1'b0, base_fine - search_result}
                                                        : {1'b0, search_result - base_fine};

  // Filter gains. The bang-bang loop of ACQUIRE starts with a Kp of 64 codes,
  // above the count loop's resolution of one count in 256 cycles (61 codes at
  // 64 ppm a code), so that Kp holds the phase from the first decisions and
  // slews an arbitrary divider phase at about 33 ps a cycle. Two locked
  // windows in a row move it down one gear, Kp by 8 and Ki by 4, to shrink
  // the limit cycle before the fine code is averaged. A loop without
  // injection keeps the last gear (Kp 1 code, Ki 1/64).
  logic [1:0] acquire_gear;
  logic       gear_locked;
  logic [3:0] kp_gear_drop;
  logic [2:0] kp_geared;
  logic [4:0] ki_geared;

  assign kp_gear_drop = 4'(acquire_gear) * 4'd3;

  always_comb begin
    kp_geared = ({1'b0, kp_acquire} > kp_gear_drop) ? 3'({1'b0, kp_acquire} - kp_gear_drop) : 3'd1;
    ki_geared = {1'b0, ki_acquire} + {2'd0, acquire_gear, 1'b0};
    if (current == STATE_TRACK && inj_enable && !cal_fail) begin
      kp_shift = {1'b0, kp_track};
      ki_shift = ki_in_use[4:1];
      ki_half  = ki_in_use[0];
    end else begin
      kp_shift = kp_geared;
      ki_shift = (ki_geared > 5'd15) ? 4'd15 : ki_geared[3:0];
      ki_half  = 1'b0;
    end
  end

  assign detect_enable = (current == STATE_ACQUIRE && phase == PHASE_PHASE_LOOP)
                      || (current == STATE_TRACK && phase == PHASE_TRACKING);

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      current          <= STATE_RESET;
      phase            <= PHASE_IDLE;
      search_use       <= SEARCH_TARGET;
      band             <= BAND_MID;
      dcdl_coarse      <= COARSE_MID;
      dcdl_fine        <= DELAY_FINE_MID;
      inj_en           <= 1'b0;
      cal_fail         <= 1'b0;
      fine_hold        <= 1'b1;
      fine_held        <= FINE_MID;
      filter_load      <= 1'b0;
      filter_preset    <= FINE_MID;
      filter_fraction  <= 6'd32;
      filter_enable    <= 1'b0;
      probe_start      <= 1'b0;
      probe_decide     <= 1'b0;
      probe_settle     <= '0;
      probe_window     <= '0;
      mark             <= 1'b0;
      timer            <= '0;
      step             <= '0;
      snapshot         <= '0;
      band_result      <= '0;
      band_tested      <= '0;
      band_tested_count <= '0;
      hold_ok          <= 1'b0;
      hold_count       <= '0;
      unlocked_windows <= '0;
      base_coarse      <= COARSE_MID;
      base_fine        <= DELAY_FINE_MID;
      walk_up          <= 1'b0;
      walk_first       <= 1'b0;
      search_retried   <= 1'b0;
      search_coarse    <= '0;
      search_result    <= '0;
      search_index     <= '0;
      scan_up          <= 1'b0;
      scan_found       <= 1'b0;
      scan_back        <= 1'b0;
      scan_step        <= '0;
      scan_probing     <= 1'b0;
      scan_beyond      <= 1'b0;
      window_timer     <= '0;
      gain_early       <= '0;
      ratio            <= 6'd48;
      ratio_measured   <= 1'b0;
      period_coarse    <= '0;
      period_fine      <= '0;
      period_measured  <= 1'b0;
      ki_in_use        <= 5'd6;
      gain_done        <= 1'b0;
      ki_measured      <= 1'b0;
      sign_change      <= '0;
      skip_timer       <= '0;
      acquire_gear     <= '0;
      gear_locked      <= 1'b0;
      skip_pipe        <= '0;
      skip_count       <= '0;
      skip_spacing_min <= 8'hff;
      trim_count       <= '0;
      track_trim       <= 1'b0;
      trim_up          <= 1'b0;
      trim_down        <= 1'b0;
      jump_pending     <= 1'b0;
      track_age        <= '0;
      search_preset    <= 1'b0;
      return_waits     <= '0;
    end else begin
      filter_load     <= 1'b0;
      filter_fraction <= 6'd32;
      probe_start     <= 1'b0;
      mark            <= 1'b0;
      trim_up         <= 1'b0;
      trim_down       <= 1'b0;
      gain_done       <= 1'b0;
      skip_pipe       <= {skip_pipe[0], 1'b0};

      // -----------------------------------------------------------------------
      // Register writes that restart the sequence
      // -----------------------------------------------------------------------
      if (!start || stop_written) begin
        enter_reset();
      end else if (n_written && current != STATE_RESET) begin
        enter_band();
      end else if (inj_cleared && (current == STATE_CALIBRATE || current == STATE_TRACK)) begin
        enter_acquire();
      end else if (inj_set && current == STATE_TRACK) begin
        enter_calibrate(1'b0);
      end else if (inj_set && current == STATE_ACQUIRE) begin
        cal_fail <= 1'b0;
      end else begin
        case (current)

          // -------------------------------------------------------------------
          // RESET
          // -------------------------------------------------------------------
          STATE_RESET: begin
            if (force_enable && force_state != STATE_RESET)
              enter_forced();
            else if (timer == 12'(RESET_CYCLES - 1))
              enter_band();
            else
              timer <= timer + 1'b1;
          end

          // -------------------------------------------------------------------
          // BAND: binary search on the divided count, then the nearer band
          // -------------------------------------------------------------------
          STATE_BAND: begin
            timer <= timer + 1'b1;
            if (timer == 12'(BAND_SETTLE - 1)) begin
              snapshot <= div_count;
            end else if (timer == 12'(BAND_SETTLE + BAND_WINDOW - 1)) begin
              timer <= '0;
              if (phase == PHASE_BAND_SEARCH) begin
                band_tested       <= band;
                band_tested_count <= window_counted;
                if (window_counted < 10'(BAND_WINDOW))
                  band_result <= band;
                if (step == 3'd4) begin
                  phase <= PHASE_BAND_LAST;
                  band  <= last_band(band, window_counted < 10'(BAND_WINDOW));
                  if (band == '1 && window_counted < 10'(BAND_WINDOW))
                    enter_acquire();
                end else begin
                  step <= step + 1'b1;
                  band <= (window_counted < 10'(BAND_WINDOW) ? band : band_result)
                        | (5'd8 >> step);
                end
              end else begin
                if (distance(window_counted) >= distance(band_tested_count))
                  band <= band_tested;
                enter_acquire();
              end
            end
          end

          // -------------------------------------------------------------------
          // ACQUIRE: count loop with gears, then the bang-bang loop
          // -------------------------------------------------------------------
          STATE_ACQUIRE: begin
            timer <= timer + 1'b1;
            if (timer == 12'(ACQUIRE_TIMEOUT - 1) || fine_at_limit) begin
              enter_band();
            end else if (phase == PHASE_COUNT_LOOP) begin
              step_count_loop();
            end else begin
              if (!count_within_one) begin
                mark       <= 1'b1;
                hold_count <= '0;
              end else if (hold_count != 6'(HOLD_CYCLES)) begin
                hold_count <= hold_count + 1'b1;
              end else begin
                hold_ok <= 1'b1;
              end
              // A gear change reloads the integral with the mean code of the
              // second window, fraction included. The integral itself settles
              // only in Kp / Ki cycles and can sit half the old Kp away, and
              // the first window of a gear still carries the pull-in or the
              // old limit cycle in its mean.
              if (window_end && acquire_gear != 2'd2) begin
                gear_locked <= window_locked && !gear_locked;
                if (window_locked && gear_locked) begin
                  acquire_gear    <= acquire_gear + 1'b1;
                  filter_load     <= 1'b1;
                  filter_preset   <= fine_window_mean;
                  filter_fraction <= fine_total[5:0];
                end
              end
              if (window_end && hold_ok && window_locked && locked && acquire_gear == 2'd2) begin
                // cal_fail holds until N or inj_en is written, so a relock
                // after a failed calibration does not retry it.
                if (inj_enable && !cal_fail)
                  enter_calibrate(1'b0);
                else
                  enter_track(1'b0);
              end
            end
          end

          // -------------------------------------------------------------------
          // CALIBRATE: delay walk, fine search, final average, ratio, period
          // -------------------------------------------------------------------
          STATE_CALIBRATE: begin
            if (probe_done)
              step_calibrate();
          end

          // -------------------------------------------------------------------
          // TRACK: loop gain, then the filter with the background trim
          // -------------------------------------------------------------------
          STATE_TRACK: begin
            if (phase == PHASE_GAIN_UP) begin
              if (probe_done) begin
                gain_early <= probe_early;
                fine_held  <= minus_step(filter_average);
                phase      <= PHASE_GAIN_DOWN;
                start_probe(6'(GAIN_SETTLE), 7'(GAIN_WINDOW));
              end
            end else if (phase == PHASE_GAIN_DOWN) begin
              if (probe_done) begin
                sign_change <= 8'(gain_early) - 8'(probe_early);
                ki_in_use   <= ki_from_gain(gain_early - probe_early, gain_early > probe_early);
                ki_measured <= gain_early > probe_early;
                gain_done   <= 1'b1;
                begin_tracking(filter_average);
              end
            end else begin
              step_tracking();
            end
          end

          default: enter_reset();
        endcase
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Sequencer helpers
  // ---------------------------------------------------------------------------
  function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
    return (count > 10'(BAND_WINDOW)) ? count - 10'(BAND_WINDOW) : 10'(BAND_WINDOW) - count;
  endfunction

  // After the fifth count, the two candidates are the result R and R + 1, and
  // the one not yet counted is counted last.
  function automatic logic [BAND_BITS-1:0] last_band(input logic [BAND_BITS-1:0] tested,
                                                     input logic slow);
    return slow ? ((tested == '1) ? tested : tested + 1'b1) : tested - 1'b1;
  endfunction

  function automatic logic [FINE_BITS-1:0] plus_step(input logic [FINE_BITS-1:0] code);
    return (code > 11'(2047 - 7)) ? code : code + {8'd0, gain_step};
  endfunction

  function automatic logic [FINE_BITS-1:0] minus_step(input logic [FINE_BITS-1:0] code);
    return (code < 11'd7) ? code : code - {8'd0, gain_step};
  endfunction

  // Ki from the loop gain. The crossover is Ki x change x fref / (2 pi x W x k),
  // so Ki follows 1 / change in half steps of the shift (a factor of 1.41).
  // The GAIN fields hold the Ki for a change of gain reference x k, and each
  // bin is centred on a half step, its edges at 2^((2m - 15) / 4) of that
  // change for m = 0 to 15. The edges are two products, 2^(1/4) and 2^(3/4)
  // in 1/1024, shifted by whole octaves. A change of 15/16 of the window or
  // more has the TDC near saturation, where the measured change understates
  // the gain 1.6 times or more, so one more shift is added.
  localparam int GAIN_BINS      = 16;
  localparam int GAIN_SATURATED = GAIN_WINDOW - GAIN_WINDOW / 16;

  function automatic logic [4:0] ki_from_gain(input logic [6:0] change, input logic valid);
    logic [23:0] scaled;
    logic [8:0]  target;
    logic [23:0] quarter;
    logic [23:0] three_quarters;
    logic [23:0] bin_edge;
    logic [5:0]  code;
    scaled         = {7'd0, change, 10'd0};
    target         = 9'(gain_reference) * 9'(gain_step);
    quarter        = 24'(target) * 24'd1218;
    three_quarters = 24'(target) * 24'd1722;
    if (!valid || target == '0)
      return ki_track;
    code = {1'b0, ki_track};
    for (int index = 0; index < GAIN_BINS; index++) begin
      bin_edge = (index % 2 == 0) ? quarter : three_quarters;
      if (index >= GAIN_BINS / 2)
        bin_edge = bin_edge << ((index - GAIN_BINS / 2) / 2);
      else
        bin_edge = bin_edge >> ((GAIN_BINS / 2 + 1 - index) / 2);
      if (scaled >= bin_edge)
        code = code + 6'd1;
    end
    if (32'(change) >= GAIN_SATURATED)
      code = code + 6'd2;
    if (code < 6'(GAIN_BINS / 2 + 2))
      return 5'd2;
    if (code > 6'(GAIN_BINS / 2 + 24))
      return 5'd24;
    return 5'(code - 6'(GAIN_BINS / 2));
  endfunction

  task automatic start_probe(input logic [5:0] settle, input logic [6:0] window);
    probe_start  <= 1'b1;
    probe_decide <= 1'b0;
    probe_settle <= settle;
    probe_window <= window;
  endtask

  task automatic start_decision(input logic [5:0] settle, input logic [6:0] window);
    probe_start  <= 1'b1;
    probe_decide <= 1'b1;
    probe_settle <= settle;
    probe_window <= window;
  endtask

  task automatic enter_reset();
    current          <= STATE_RESET;
    phase            <= PHASE_IDLE;
    timer            <= '0;
    band             <= BAND_MID;
    dcdl_coarse      <= COARSE_MID;
    dcdl_fine        <= DELAY_FINE_MID;
    inj_en           <= 1'b0;
    cal_fail         <= 1'b0;
    fine_hold        <= 1'b1;
    fine_held        <= FINE_MID;
    filter_enable    <= 1'b0;
    filter_load      <= 1'b1;
    filter_preset    <= FINE_MID;
    probe_start      <= 1'b0;
    search_preset    <= 1'b0;
  endtask

  task automatic enter_band();
    current          <= STATE_BAND;
    phase            <= PHASE_BAND_SEARCH;
    timer            <= '0;
    step             <= '0;
    band             <= 5'd16;
    band_result      <= '0;
    dcdl_coarse      <= COARSE_MID;
    dcdl_fine        <= DELAY_FINE_MID;
    inj_en           <= 1'b0;
    cal_fail         <= 1'b0;
    fine_hold        <= 1'b1;
    fine_held        <= FINE_MID;
    filter_enable    <= 1'b0;
    filter_load      <= 1'b1;
    filter_preset    <= FINE_MID;
    probe_start      <= 1'b0;
    search_preset    <= 1'b0;
  endtask

  task automatic enter_acquire();
    current          <= STATE_ACQUIRE;
    phase            <= PHASE_COUNT_LOOP;
    timer            <= '0;
    step             <= '0;
    inj_en           <= 1'b0;
    fine_hold        <= 1'b0;
    filter_enable    <= 1'b0;
    filter_load      <= 1'b1;
    filter_preset    <= fine;
    hold_ok          <= 1'b0;
    hold_count       <= '0;
    acquire_gear     <= '0;
    gear_locked      <= 1'b0;
    snapshot         <= div_count;
    window_timer     <= '0;
    probe_start      <= 1'b0;
  endtask

  task automatic enter_forced();
    band          <= band_preset;
    dcdl_coarse   <= coarse_preset;
    dcdl_fine     <= delay_fine_preset;
    filter_load   <= 1'b1;
    filter_preset <= fine_preset;
    fine_held     <= fine_preset;
    ratio         <= ratio_nominal;
    period_coarse <= period_coarse_preset;
    period_fine   <= period_fine_preset;
    period_measured <= (period_coarse_preset != '0);
    search_preset   <= 1'b1;
    case (force_state)
      STATE_BAND:      enter_band();
      STATE_ACQUIRE: begin
        current       <= STATE_ACQUIRE;
        phase         <= PHASE_COUNT_LOOP;
        timer         <= '0;
        step          <= '0;
        inj_en        <= 1'b0;
        fine_hold     <= 1'b0;
        filter_enable <= 1'b0;
        hold_ok       <= 1'b0;
        hold_count    <= '0;
        acquire_gear  <= '0;
        gear_locked   <= 1'b0;
        snapshot      <= div_count;
        window_timer  <= '0;
      end
      STATE_CALIBRATE: enter_calibrate(1'b1);
      default:         enter_track(1'b1);
    endcase
  endtask

  // The fine code is frozen at its mean over the last two detector windows, or at
  // the filter's integral when no window has ended. A forced entry freezes
  // the preset.
  task automatic enter_calibrate(input logic forced);
    current       <= STATE_CALIBRATE;
    timer         <= '0;
    inj_en        <= 1'b1;
    cal_fail      <= 1'b0;
    fine_hold     <= 1'b1;
    fine_held     <= forced ? fine_preset : window_end ? fine_pair_mean : filter_average;
    filter_load   <= 1'b1;
    filter_preset <= forced ? fine_preset : window_end ? fine_pair_mean : filter_average;
    filter_enable <= 1'b0;
    search_use    <= SEARCH_TARGET;
    ratio_measured  <= 1'b0;
    if (!forced) begin
      ratio           <= ratio_nominal;
      period_coarse   <= period_coarse_preset;
      period_fine     <= period_fine_preset;
      period_measured <= 1'b0;
    end
    // A search from a preset bit serves a forced start only, so that every
    // start from BAND walks the whole line.
    search_retried <= 1'b0;
    if (search_bit >= 3'd6 || !(forced || search_preset)) begin
      phase      <= PHASE_WALK;
      walk_first <= 1'b1;
      dcdl_fine  <= '0;
      if (forced)
        dcdl_coarse <= coarse_preset;
      start_decision(6'(CAL_SETTLE), 7'(CAL_WINDOW));
    end else begin
      phase         <= PHASE_SEARCH;
      search_coarse <= forced ? coarse_preset : dcdl_coarse;
      search_index  <= search_bit;
      search_result <= (forced ? delay_fine_preset : dcdl_fine)
                     & ~((6'd2 << search_bit) - 6'd1);
      dcdl_coarse   <= forced ? coarse_preset : dcdl_coarse;
      dcdl_fine     <= ((forced ? delay_fine_preset : dcdl_fine)
                     & ~((6'd2 << search_bit) - 6'd1)) | (6'd1 << search_bit);
      start_decision(6'(CAL_SETTLE), 7'(CAL_WINDOW));
    end
  endtask

  // Without injection, after cal_fail or with inj_enable clear, TRACK is a
  // plain bang-bang PLL on the acquisition gains and runs no trim.
  task automatic enter_track(input logic forced);
    current <= STATE_TRACK;
    timer   <= '0;
    if (!forced && inj_enable && !cal_fail && measure_gain) begin
      inj_en        <= 1'b1;
      track_trim    <= trim_enable;
      phase         <= PHASE_GAIN_UP;
      fine_hold     <= 1'b1;
      fine_held     <= plus_step(filter_average);
      filter_enable <= 1'b0;
      start_probe(6'(GAIN_SETTLE), 7'(GAIN_WINDOW));
    end else begin
      inj_en      <= inj_enable && !cal_fail;
      track_trim  <= inj_enable && !cal_fail && trim_enable;
      ki_in_use   <= ki_track;
      ki_measured <= 1'b0;
      begin_tracking(forced ? fine_preset : filter_average);
    end
  endtask

  task automatic begin_tracking(input logic [FINE_BITS-1:0] preset);
    phase            <= PHASE_TRACKING;
    fine_hold        <= 1'b0;
    filter_enable    <= 1'b1;
    filter_load      <= 1'b1;
    filter_preset    <= preset;
    skip_timer       <= skip_spacing;
    skip_spacing_min <= 8'hff;
    trim_count       <= '0;
    unlocked_windows <= '0;
    jump_pending     <= 1'b0;
    track_age        <= '0;
    mark             <= 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Count loop
  // ---------------------------------------------------------------------------
  // A count above the window means the ring runs fast, so the fine code
  // steps down by the count error scaled by the gear.
  task automatic step_count_loop();
    window_timer <= window_timer + 1'b1;
    if (window_timer == 9'((1 << gear_log) - 1)) begin
      window_timer <= '0;
      snapshot     <= div_count;
      if (count_fine < 0 || count_fine > 2047) begin
        enter_band();
      end else begin
        filter_load   <= 1'b1;
        filter_preset <= count_fine[FINE_BITS-1:0];
        if (step == 3'd4) begin
          phase         <= PHASE_PHASE_LOOP;
          filter_enable <= 1'b1;
          mark          <= 1'b1;
          hold_count    <= '0;
          hold_ok       <= 1'b0;
        end else begin
          step <= step + 1'b1;
        end
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Calibration steps
  // ---------------------------------------------------------------------------
  // An early mean sign puts the injection ahead of the edge of the frequency-
  // locked ring, so the delay code steps up.
  logic walk_step_up;
  assign walk_step_up = probe_is_early;

  task automatic step_calibrate();
    case (phase)
      PHASE_WALK: begin
        walk_first <= 1'b0;
        if (walk_first)
          walk_up <= walk_step_up;
        if (walk_first || walk_step_up == walk_up) begin
          if (walk_step_up ? dcdl_coarse == COARSE_MAX : dcdl_coarse == '0) begin
            fail_calibration();
          end else begin
            dcdl_coarse <= walk_step_up ? dcdl_coarse + 1'b1 : dcdl_coarse - 1'b1;
            start_decision(6'(CAL_SETTLE), 7'(CAL_WINDOW));
          end
        end else begin
          begin_search(walk_up ? dcdl_coarse - 1'b1 : dcdl_coarse, SEARCH_TARGET);
        end
      end

      PHASE_SEARCH: begin
        if (probe_is_early)
          search_result <= search_trial;
        if (search_index != '0) begin
          search_index <= search_index - 1'b1;
          dcdl_fine    <= (probe_is_early ? search_trial : search_result)
                        | (6'd1 << (search_index - 1'b1));
          start_decision(6'(CAL_SETTLE), 7'(CAL_WINDOW));
        end else begin
          end_search(probe_is_early ? search_trial : search_result);
        end
      end

      PHASE_FINAL: begin
        base_coarse <= dcdl_coarse;
        base_fine   <= final_fine;
        dcdl_fine   <= final_fine;

        // The ratio is searched from the neighbouring coarse tap on the side
        // of the fine code. It is measured when that tap also reaches the
        // calibrated delay, which a ratio far from nominal (the slow corner)
        // makes likely, and otherwise stays at its nominal value.
        if (measure_delay && final_fine >= 6'd32 && dcdl_coarse != COARSE_MAX) begin
          begin_search(dcdl_coarse + 1'b1, SEARCH_RATIO);
        end else if (measure_delay && final_fine < 6'd32 && dcdl_coarse != '0) begin
          begin_search(dcdl_coarse - 1'b1, SEARCH_RATIO);
        end else if (measure_delay) begin
          // the scan starts after one settling probe, once the base is stored
          phase      <= PHASE_RETURN;
          search_use <= SEARCH_RATIO;
          start_probe(6'(SCAN_SETTLE), 7'd0);
        end else begin
          enter_track(1'b0);
        end
      end

      // A jump that landed near half a ring period pulls the ring back only
      // slowly, so the return waits again while the decisions at the
      // calibrated code are all of one sign.
      PHASE_RETURN: begin
        if (scan_probing && search_use == SEARCH_TARGET && return_waits != 2'd3
            && (probe_early == '0 || probe_early == probe_limit)) begin
          return_waits <= return_waits + 1'b1;
          start_probe(6'(CAL_SETTLE), 7'(SCAN_WINDOW));
        end else begin
          return_waits <= '0;
          if (search_use == SEARCH_RATIO)
            begin_scan();
          else if (scan_probing)
            step_scan();
          else
            enter_track(1'b0);
        end
      end

      // A jump near half a ring period leaves the ring half a period from the
      // base whichever edge it took, and a direct return can then pull the
      // edge one ring cycle away. Until the first turn the return therefore
      // steps the code towards the ring's base position first, up after an
      // early sign and down after a late one, so the ring stands well inside
      // half a period when the code returns. Past the turn the jumps land
      // near one period, where the ring stays close to its base.
      PHASE_PERIOD_SCAN: begin
        scan_beyond <= probe_is_early ^ !scan_up;
        if (scan_found) begin
          return_from_jump();
        end else begin
          dcdl_coarse <= midway_code(dcdl_coarse, probe_is_early);
          phase       <= PHASE_SCAN_MIDWAY;
          start_probe(6'(SCAN_MIDWAY_SETTLE), 7'd0);
        end
      end

      PHASE_SCAN_MIDWAY: return_from_jump();

      default: fail_calibration();
    endcase
  endtask

  task automatic begin_search(input logic [COARSE_BITS-1:0] coarse, input search_t purpose);
    phase         <= PHASE_SEARCH;
    search_use    <= purpose;
    search_coarse <= coarse;
    search_index  <= 3'd5;
    search_result <= '0;
    dcdl_coarse   <= coarse;
    dcdl_fine     <= 6'd32;
    start_decision(6'(CAL_SETTLE), 7'(CAL_WINDOW));
  endtask

  task automatic end_search(input logic [DELAY_FINE_BITS-1:0] result);
    case (search_use)
      // A target within the TDC's noise of a coarse tap can turn the walk
      // one tap late or early, and the search then ends on a rail. It is
      // searched once more from the next tap before calibration fails.
      SEARCH_TARGET: begin
        if (result == '0 && search_coarse != '0 && !search_retried) begin
          search_retried <= 1'b1;
          begin_search(search_coarse - 1'b1, SEARCH_TARGET);
        end else if (result == DELAY_FINE_MAX && search_coarse != COARSE_MAX && !search_retried) begin
          search_retried <= 1'b1;
          begin_search(search_coarse + 1'b1, SEARCH_TARGET);
        end else if (result == '0 || result == DELAY_FINE_MAX) begin
          fail_calibration();
        end else begin
          phase     <= PHASE_FINAL;
          dcdl_fine <= result;
          start_probe(6'(CAL_SETTLE), 7'(CAL_FINAL_WINDOW));
        end
      end
      SEARCH_RATIO: begin
        if (result != '0 && result != DELAY_FINE_MAX) begin
          ratio          <= (base_fine > result) ? base_fine - result : result - base_fine;
          ratio_measured <= 1'b1;
        end
        return_to_base();
      end
      SEARCH_PERIOD: begin
        if (result == DELAY_FINE_MAX && search_coarse != COARSE_MAX) begin
          begin_search(search_coarse + 1'b1, SEARCH_PERIOD_NEXT);
        end else begin
          record_period(search_coarse, result);
          scan_probing <= 1'b0;
          return_to_base();
        end
      end
      default: begin
        record_period(search_coarse, result);
        scan_probing <= 1'b0;
        return_to_base();
      end
    endcase
  endtask

  task automatic return_to_base();
    phase       <= PHASE_RETURN;
    dcdl_coarse <= base_coarse;
    dcdl_fine   <= base_fine;
    start_probe(6'(CAL_SETTLE), 7'd0);
  endtask

  // The period is kept as the code change of an upward jump of one ring
  // period, a coarse part and a signed fine part, so a jump needs the ratio
  // only where the fine part leaves its range.
  task automatic record_period(input logic [COARSE_BITS-1:0] coarse,
                               input logic [DELAY_FINE_BITS-1:0] result);
    if (scan_up) begin
      period_coarse <= coarse - base_coarse;
      period_fine   <= $signed({1'b0, result}) - $signed({1'b0, base_fine});
    end else begin
      period_coarse <= base_coarse - coarse;
      period_fine   <= $signed({1'b0, base_fine}) - $signed({1'b0, result});
    end
    period_measured <= 1'b1;
  endtask

  // The scan jumps by whole coarse steps from the calibrated code and back.
  // Up to half a ring period the injection pulls the same edge, beyond it the
  // neighbouring edge from the other side, so the sign turns once near half a
  // period and again at one period. Past the first turn the scan resumes near
  // twice that step, which keeps it away from the unsteady half-period point.
  // A coarse step is under half a ring period by design, so a jump of one
  // step never turns the sign and the scan starts at two.
  task automatic begin_scan();
    scan_up      <= (base_coarse < COARSE_MID);
    scan_found   <= 1'b0;
    scan_back    <= 1'b0;
    scan_step    <= 5'd2;
    scan_probing <= 1'b1;
    probe_jump(base_coarse < COARSE_MID, 5'd2);
  endtask

  task automatic probe_jump(input logic up, input logic [COARSE_BITS-1:0] jump);
    logic [5:0] target;
    target = up ? {1'b0, base_coarse} + {1'b0, jump} : {1'b0, base_coarse} - {1'b0, jump};
    if (target > 6'd31 || jump == '0) begin
      scan_probing <= 1'b0;
      return_to_base();
    end else begin
      phase       <= PHASE_PERIOD_SCAN;
      dcdl_coarse <= target[COARSE_BITS-1:0];
      dcdl_fine   <= base_fine;
      start_decision(6'(SCAN_SETTLE), 7'(SCAN_WINDOW));
    end
  endtask

  task automatic return_from_jump();
    scan_probing <= 1'b1;
    dcdl_coarse  <= base_coarse;
    dcdl_fine    <= base_fine;
    phase        <= PHASE_RETURN;
    search_use   <= SEARCH_TARGET;
    start_probe(6'(SCAN_SETTLE), 7'(SCAN_WINDOW));
  endtask

  function automatic logic [COARSE_BITS-1:0] midway_code(input logic [COARSE_BITS-1:0] code,
                                                        input logic later);
    if (later)
      return (code > COARSE_MAX - 5'(SCAN_MIDWAY_STEP)) ? COARSE_MAX : code + 5'(SCAN_MIDWAY_STEP);
    return (code < 5'(SCAN_MIDWAY_STEP)) ? '0 : code - 5'(SCAN_MIDWAY_STEP);
  endfunction

  // Until the first turn the scan jumps two steps at a time and then probes
  // one step back to place the turn. Two steps cannot pass a whole ring
  // period, because a coarse step (at most 59 ps at the slow corner) is under
  // a quarter of the ring period at 3.0 GHz.
  task automatic step_scan();
    logic                   beyond;
    logic [COARSE_BITS-1:0] turn;
    beyond = scan_beyond;
    turn   = (scan_back && !beyond) ? scan_step + 1'b1 : scan_step;
    if (!scan_found && (scan_back || (beyond && scan_step == 5'd2))) begin
      scan_found <= 1'b1;
      scan_back  <= 1'b0;
      scan_step  <= (turn << 1) - 5'd1;
      probe_jump(scan_up, (turn << 1) - 5'd1);
    end else if (!scan_found && beyond) begin
      scan_back <= 1'b1;
      scan_step <= scan_step - 1'b1;
      probe_jump(scan_up, scan_step - 1'b1);
    end else if (!scan_found) begin
      scan_step <= scan_step + 5'd2;
      probe_jump(scan_up, scan_step + 5'd2);
    end else if (!beyond) begin
      scan_probing <= 1'b1;
      begin_search(scan_up ? base_coarse + scan_step - 1'b1 : base_coarse - scan_step,
                   SEARCH_PERIOD);
    end else begin
      scan_step <= scan_step + 1'b1;
      probe_jump(scan_up, scan_step + 1'b1);
    end
  endtask

  task automatic fail_calibration();
    cal_fail <= 1'b1;
    inj_en   <= 1'b0;
    current  <= STATE_TRACK;
    phase    <= PHASE_TRACKING;
    fine_hold     <= 1'b0;
    filter_enable <= 1'b1;
    filter_load   <= 1'b1;
    filter_preset <= fine_held;
    track_trim    <= 1'b0;
    unlocked_windows <= '0;
    track_age     <= '0;
    mark          <= 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Tracking with the background trim
  // ---------------------------------------------------------------------------
  // The trim moves the delay by one fine code when its counter reaches
  // trim_agree net decisions, one a skip, and skips are at least 120 cycles
  // apart. Its largest slew is therefore one fine code in 8 x 120 = 960
  // reference cycles (7.68 us) at the reset setting of 8, and one code in
  // 8 x 184 = 1472 cycles (11.8 us) at the mean spacing. With the largest
  // fine step of 2 ps at the slow corner that is 0.26 ps/us at most. The
  // setting of 8 holds the wander of the code at the slow corner's 2 ps step
  // to about 3 ps (logic bench, case long_track, model), where 4 let it
  // reach 5.6 ps.
  task automatic step_tracking();
    logic post_skip;
    post_skip = skip_pipe[1];
    filter_enable <= 1'b1;
    inj_en <= inj_enable && !cal_fail;

    // The count check waits for the first mark and the synchroniser.
    if (track_age != '1)
      track_age <= track_age + 1'b1;

    if (fine_at_limit) begin
      enter_band();
    end else if (window_end && !window_locked && unlocked_windows == 2'd3) begin
      enter_acquire();
    end else if (!count_within_two && track_age == '1) begin
      enter_acquire();
    end else begin
      // A step of the injection timing, such as a carry at a ratio that was
      // not measured, biases the decisions until the filter has followed it,
      // so lock is lost only after four unlocked windows or a cycle slip.
      if (window_end)
        unlocked_windows <= window_locked ? 2'd0 : unlocked_windows + 1'b1;
      if (mark_cycles == 8'd127)
        mark <= 1'b1;

      // FINE and GAIN writes
      if (fine_written) begin
        filter_load   <= 1'b1;
        filter_preset <= reg_write_data[FINE_BITS-1:0];
      end
      if (gain_written) begin
        ki_in_use   <= {reg_write_data[10:7], reg_write_data[13]};
        ki_measured <= 1'b0;
      end

      if (track_trim) begin
        // skips
        if (skip_timer == 8'd1) begin
          inj_en           <= 1'b0;
          skip_pipe[0]     <= 1'b1;
          skip_count       <= skip_count + 1'b1;
          skip_timer       <= skip_spacing;
          if (timer < {4'd0, skip_spacing_min} && skip_count != '0)
            skip_spacing_min <= timer[7:0];
          timer            <= 12'd1;
        end else begin
          skip_timer <= skip_timer - 1'b1;
          if (timer != '1)
            timer <= timer + 1'b1;
        end

        // The decision after a skip shows the injection offset, not the
        // ring's frequency, so it goes to the trim instead of the filter. An
        // early divided edge after a skip means a late injection.
        if (post_skip) begin
          filter_enable <= 1'b0;
          if (tdc_q) begin
            if (trim_count + 5'sd1 >= $signed({1'b0, agree_count()})) begin
              trim_count <= '0;
              trim_down  <= 1'b1;
            end else begin
              trim_count <= trim_count + 5'sd1;
            end
          end else begin
            if (trim_count - 5'sd1 <= -$signed({1'b0, agree_count()})) begin
              trim_count <= '0;
              trim_up    <= 1'b1;
            end else begin
              trim_count <= trim_count - 5'sd1;
            end
          end
        end

        if (trim_up || trim_down) begin
          dcdl_coarse  <= step_coarse;
          dcdl_fine    <= step_fine;
          jump_pending <= 1'b1;
        end else if (jump_pending) begin
          jump_pending <= 1'b0;
          if (jump_valid) begin
            dcdl_coarse <= jump_coarse_code;
            dcdl_fine   <= jump_fine_code;
          end
        end
      end
    end
  endtask

  function automatic logic [3:0] agree_count();
    return (trim_agree == '0) ? 4'd1 : trim_agree;
  endfunction

endmodule
