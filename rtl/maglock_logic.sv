// =============================================================================
// maglock_logic.sv             Sequencer, tracking filter and lock detector
// =============================================================================
`timescale 1ns / 1ps

module maglock_logic
  import maglock_pkg::*;
(
  input  logic                       clk_logic,
  input  logic                       rst_n,
  input  logic                       tdc_q,

  input  logic                       reg_write,
  input  logic [2:0]                 reg_address,
  input  logic [15:0]                reg_write_data,
  output logic [15:0]                reg_read_data,

  output logic [BAND_BITS-1:0]       band,
  output logic [FINE_BITS-1:0]       fine,
  output logic [COARSE_BITS-1:0]     dcdl_coarse,
  output logic [DELAY_FINE_BITS-1:0] dcdl_fine,
  output logic                       inj_en,
  output logic [1:0]                 mod_sel,
  output logic [2:0]                 state,
  output logic                       locked
);

  state_t current;
  state_t next;

  logic                       inj_enable;
  logic                       start;
  logic                       force_enable;
  logic [2:0]                 force_state;
  logic [BAND_BITS-1:0]       band_preset;
  logic [FINE_BITS-1:0]       fine_preset;
  logic [COARSE_BITS-1:0]     coarse_preset;
  logic [DELAY_FINE_BITS-1:0] delay_fine_preset;
  logic [3:0]                 ki_track;
  logic [1:0]                 kp_track;
  logic [3:0]                 ki_acquire;
  logic [1:0]                 kp_acquire;
  logic [3:0]                 acquire_length;
  logic                       fine_at_limit;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  maglock_regs registers (
    .clk               (clk_logic),
    .rst_n             (rst_n),
    .write             (reg_write),
    .address           (reg_address),
    .write_data        (reg_write_data),
    .read_data         (reg_read_data),
    .mod_sel           (mod_sel),
    .inj_enable        (inj_enable),
    .start             (start),
    .force_enable      (force_enable),
    .force_state       (force_state),
    .band_preset       (band_preset),
    .fine_preset       (fine_preset),
    .coarse_preset     (coarse_preset),
    .delay_fine_preset (delay_fine_preset),
    .ki_track          (ki_track),
    .kp_track          (kp_track),
    .ki_acquire        (ki_acquire),
    .kp_acquire        (kp_acquire),
    .acquire_length    (acquire_length),
    .state             (state),
    .locked            (locked),
    .inj_en            (inj_en),
    .fine_at_limit     (fine_at_limit),
    .band              (band),
    .fine              (fine),
    .dcdl_coarse       (dcdl_coarse),
    .dcdl_fine         (dcdl_fine)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // This version leaves RESET only for a forced TRACK, which starts from the
  // preset codes. Clearing start returns to RESET from any state.
  always_comb begin
    next = current;
    case (current)
      STATE_RESET:
        if (start && force_enable && force_state == STATE_TRACK)
          next = STATE_TRACK;
      STATE_TRACK:
        if (!start)
          next = STATE_RESET;
      default:
        next = STATE_RESET;
    endcase
  end

  logic enter_track;
  logic enter_reset;
  assign enter_track = (next == STATE_TRACK) && (current != STATE_TRACK);
  assign enter_reset = (next == STATE_RESET) && (current != STATE_RESET);

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      current     <= STATE_RESET;
      band        <= BAND_MID;
      dcdl_coarse <= COARSE_MID;
      dcdl_fine   <= DELAY_FINE_MID;
      inj_en      <= 1'b0;
    end else begin
      current <= next;
      inj_en  <= (next == STATE_TRACK) && inj_enable;
      if (enter_track) begin
        band        <= band_preset;
        dcdl_coarse <= coarse_preset;
        dcdl_fine   <= delay_fine_preset;
      end else if (enter_reset) begin
        band        <= BAND_MID;
        dcdl_coarse <= COARSE_MID;
        dcdl_fine   <= DELAY_FINE_MID;
      end
    end
  end

  assign state = current;

  // ---------------------------------------------------------------------------
  // Gear shift
  // ---------------------------------------------------------------------------
  // TRACK runs acquire_length x 16 decisions on the acquisition gains first.
  logic [7:0] gear_count;
  logic       acquiring;

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n)
      gear_count <= '0;
    else if (enter_track)
      gear_count <= {acquire_length, 4'd0};
    else if (current == STATE_TRACK && gear_count != '0)
      gear_count <= gear_count - 8'd1;
  end

  assign acquiring = (gear_count != '0);

  // ---------------------------------------------------------------------------
  // Tracking filter
  // ---------------------------------------------------------------------------
  logic                 filter_load;
  logic [FINE_BITS-1:0] filter_preset;
  logic                 filter_enable;
  logic [1:0]           kp_shift;
  logic [3:0]           ki_shift;

  assign filter_load   = enter_track || enter_reset;
  assign filter_preset = enter_track ? fine_preset : FINE_MID;
  assign filter_enable = (current == STATE_TRACK);
  assign kp_shift      = acquiring ? kp_acquire : kp_track;
  assign ki_shift      = acquiring ? ki_acquire : ki_track;

  maglock_pi tracking (
    .clk      (clk_logic),
    .rst_n    (rst_n),
    .load     (filter_load),
    .preset   (filter_preset),
    .enable   (filter_enable),
    .early    (tdc_q),
    .kp_shift (kp_shift),
    .ki_shift (ki_shift),
    .code     (fine),
    .at_limit (fine_at_limit)
  );

  // ---------------------------------------------------------------------------
  // Lock detector
  // ---------------------------------------------------------------------------
  // Lock is declared when a window of 64 decisions holds 16 to 48 early ones,
  // which a bang-bang loop sitting on its edge gives and a slewing one does not.
  logic [5:0] window_count;
  logic [6:0] early_count;
  logic [6:0] early_total;

  assign early_total = early_count + {6'd0, tdc_q};

  always_ff @(posedge clk_logic or negedge rst_n) begin
    if (!rst_n) begin
      window_count <= '0;
      early_count  <= '0;
      locked       <= 1'b0;
    end else if (current != STATE_TRACK || enter_reset) begin
      window_count <= '0;
      early_count  <= '0;
      locked       <= 1'b0;
    end else if (window_count == 6'd63) begin
      window_count <= '0;
      early_count  <= '0;
      locked       <= (early_total >= 7'd16) && (early_total <= 7'd48);
    end else begin
      window_count <= window_count + 6'd1;
      early_count  <= early_total;
    end
  end

endmodule
