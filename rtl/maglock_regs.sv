// =============================================================================
// maglock_regs.sv              Control registers and status read-back
// =============================================================================
`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Register map
// -----------------------------------------------------------------------------
// Addresses 0 to 7 are read and write, 8 to 15 read only. Reset values are
// given in hex. A Kp field k gives 2^(k - 1) codes, and 0 turns Kp off.
//
//   address  name        bits     field               reset
//   0        CONTROL     1:0      mod_sel (N)         2 (N = 24)
//                        2        inj_enable          0
//                        3        start               0
//                        6:4      force_state         0
//                        7        force_enable        0
//   1        BAND        4:0      band preset         10
//   2        FINE        10:0     fine preset         400
//   3        DELAY       4:0      coarse preset       10
//                        10:5     delay fine preset   20
//   4        GAIN        3:0      Ki shift, ACQUIRE   2
//                        6:4      Kp, ACQUIRE         7
//                        10:7     Ki shift, TRACK     3
//                        12:11    Kp, TRACK           0
//                        13       Ki half step, TRACK 0
//   5        CALIBRATE   2:0      first search bit    7 (6, 7: walk first)
//                        3        measure ratio and   1
//                                 ring period
//                        9:4      coarse-to-fine      30
//                                 ratio, nominal
//                        15:10    gain reference      1a
//   6        PERIOD      4:0      period, coarse      0
//                        11:5     period, fine        0
//   7        TRIM        3:0      skips to agree      8
//                        4        trim enable         1
//                        7:5      gain step k         1
//                        8        measure loop gain   1
//                        12:9     count loop shift    d
//   8        STATUS      2:0      state
//                        3        locked
//                        4        inj_en
//                        5        cal_fail
//                        7:6      mod_sel
//                        8        fine code at limit
//                        9        ratio measured
//                        10       period measured
//                        11       Ki from loop gain
//   9        CODES       10:0     fine
//                        15:11    band
//   10       DELAYS      4:0      dcdl_coarse
//                        10:5     dcdl_fine
//   11       LOOP_GAIN   7:0      mean-sign change, signed count of 64
//                        11:8     Ki shift in use
//                        12       Ki half step in use
//   12       RATIO       5:0      coarse-to-fine ratio in use
//   13       PERIOD_OUT  4:0      ring period in use, coarse
//                        11:5     ring period in use, fine
//   14       SKIPS       15:0     injections skipped in TRACK
//   15       TRIM_OUT    7:0      shortest skip spacing, saturating
//                        12:8     trim counter
//
// A write of CONTROL that changes mod_sel restarts a running sequence at BAND
// with mid-range fine and delay codes. A write that sets inj_enable moves a
// locked loop to CALIBRATE, and one that clears it drops the loop to ACQUIRE.
// Clearing start returns to RESET. Setting start with force_enable enters
// force_state from the presets, and a forced CALIBRATE starts its search at
// the first search bit with the delay preset.
//
// FINE and GAIN hold presets, except in TRACK once any loop gain measurement
// is over. There a FINE write loads the tracking filter, which integrates on
// from the written code, and a GAIN write sets the Ki in use to its
// TRACK fields and clears STATUS bit 11. Kp for TRACK follows GAIN at once.
//
// A Ki half step multiplies Ki by 23/32. TRACK chooses Ki from its loop-gain
// measurement in half steps around the GAIN fields, which hold the Ki for a
// mean-sign change equal to the gain reference times the gain step k.

module maglock_regs
  import maglock_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,

  input  logic                       write,
  input  logic [ADDRESS_BITS-1:0]    address,
  input  logic [15:0]                write_data,
  output logic [15:0]                read_data,

  output logic [1:0]                 mod_sel,
  output logic                       inj_enable,
  output logic                       start,
  output logic                       force_enable,
  output logic [2:0]                 force_state,
  output logic                       n_written,
  output logic                       inj_set,
  output logic                       inj_cleared,
  output logic                       stop_written,
  output logic                       fine_written,
  output logic                       gain_written,

  output logic [BAND_BITS-1:0]       band_preset,
  output logic [FINE_BITS-1:0]       fine_preset,
  output logic [COARSE_BITS-1:0]     coarse_preset,
  output logic [DELAY_FINE_BITS-1:0] delay_fine_preset,

  output logic [3:0]                 ki_acquire,
  output logic [2:0]                 kp_acquire,
  output logic [4:0]                 ki_track,
  output logic [1:0]                 kp_track,
  output logic [3:0]                 count_shift,

  output logic [2:0]                 search_bit,
  output logic                       measure_delay,
  output logic [5:0]                 ratio_nominal,
  output logic [5:0]                 gain_reference,
  output logic [COARSE_BITS-1:0]     period_coarse_preset,
  output logic [6:0]                 period_fine_preset,

  output logic [3:0]                 trim_agree,
  output logic                       trim_enable,
  output logic [2:0]                 gain_step,
  output logic                       measure_gain,

  input  logic [2:0]                 state,
  input  logic                       locked,
  input  logic                       inj_en,
  input  logic                       cal_fail,
  input  logic                       fine_at_limit,
  input  logic                       ratio_measured,
  input  logic                       period_measured,
  input  logic                       ki_measured,
  input  logic [BAND_BITS-1:0]       band,
  input  logic [FINE_BITS-1:0]       fine,
  input  logic [COARSE_BITS-1:0]     dcdl_coarse,
  input  logic [DELAY_FINE_BITS-1:0] dcdl_fine,
  input  logic [7:0]                 sign_change,
  input  logic [4:0]                 ki_in_use,
  input  logic [5:0]                 ratio,
  input  logic [COARSE_BITS-1:0]     period_coarse,
  input  logic [6:0]                 period_fine,
  input  logic [15:0]                skip_count,
  input  logic [7:0]                 skip_spacing_min,
  input  logic [4:0]                 trim_count
);

  logic [7:0]  control;
  logic [15:0] gain;
  logic [15:0] calibrate;
  logic [11:0] period;
  logic [12:0] trim;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control           <= {1'b0, STATE_RESET, 1'b0, 1'b0, MOD_N24};
      band_preset       <= BAND_MID;
      fine_preset       <= FINE_MID;
      coarse_preset     <= COARSE_MID;
      delay_fine_preset <= DELAY_FINE_MID;
      gain              <= {2'd0, 1'b0, 2'd0, 4'd3, 3'd7, 4'd2};
      calibrate         <= {6'd26, 6'd48, 1'b1, 3'd7};
      period            <= '0;
      trim              <= {4'd13, 1'b1, 3'd1, 1'b1, 4'd8};
    end else if (write) begin
      case (address)
        REG_CONTROL:   control <= write_data[7:0];
        REG_BAND:      band_preset <= write_data[BAND_BITS-1:0];
        REG_FINE:      fine_preset <= write_data[FINE_BITS-1:0];
        REG_DELAY: begin
          coarse_preset     <= write_data[COARSE_BITS-1:0];
          delay_fine_preset <= write_data[COARSE_BITS +: DELAY_FINE_BITS];
        end
        REG_GAIN:      gain <= write_data;
        REG_CALIBRATE: calibrate <= write_data;
        REG_PERIOD:    period <= write_data[11:0];
        REG_TRIM:      trim <= write_data[12:0];
        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Mode change strobes
  // ---------------------------------------------------------------------------
  logic control_write;
  assign control_write = write && (address == REG_CONTROL);
  assign n_written     = control_write && (write_data[1:0] != control[1:0]);
  assign inj_set       = control_write && write_data[2] && !control[2];
  assign inj_cleared   = control_write && !write_data[2] && control[2];
  assign stop_written  = control_write && !write_data[3];
  assign fine_written  = write && (address == REG_FINE);
  assign gain_written  = write && (address == REG_GAIN);

  // ---------------------------------------------------------------------------
  // Fields
  // ---------------------------------------------------------------------------
  assign mod_sel              = control[1:0];
  assign inj_enable           = control[2];
  assign start                = control[3];
  assign force_state          = control[6:4];
  assign force_enable         = control[7];

  assign ki_acquire           = gain[3:0];
  assign kp_acquire           = gain[6:4];
  assign ki_track             = {gain[10:7], gain[13]};
  assign kp_track             = gain[12:11];
  assign count_shift          = trim[12:9];

  assign search_bit           = calibrate[2:0];
  assign measure_delay        = calibrate[3];
  assign ratio_nominal        = calibrate[9:4];
  assign gain_reference       = calibrate[15:10];
  assign period_coarse_preset = period[4:0];
  assign period_fine_preset   = period[11:5];

  assign trim_agree           = trim[3:0];
  assign trim_enable          = trim[4];
  assign gain_step            = trim[7:5];
  assign measure_gain         = trim[8];

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        REG_CONTROL:    read_data <= {8'd0, control};
        REG_BAND:       read_data <= {11'd0, band_preset};
        REG_FINE:       read_data <= {5'd0, fine_preset};
        REG_DELAY:      read_data <= {5'd0, delay_fine_preset, coarse_preset};
        REG_GAIN:       read_data <= gain;
        REG_CALIBRATE:  read_data <= calibrate;
        REG_PERIOD:     read_data <= {4'd0, period};
        REG_TRIM:       read_data <= {3'd0, trim};
        REG_STATUS:     read_data <= {4'd0, ki_measured, period_measured, ratio_measured,
                                      fine_at_limit, mod_sel, cal_fail, inj_en, locked, state};
        REG_CODES:      read_data <= {band, fine};
        REG_DELAYS:     read_data <= {5'd0, dcdl_fine, dcdl_coarse};
        REG_LOOP_GAIN:  read_data <= {3'd0, ki_in_use[0], ki_in_use[4:1], sign_change};
        REG_RATIO:      read_data <= {10'd0, ratio};
        REG_PERIOD_OUT: read_data <= {4'd0, period_fine, period_coarse};
        REG_SKIPS:      read_data <= skip_count;
        REG_TRIM_OUT:   read_data <= {3'd0, trim_count, skip_spacing_min};
        default:        read_data <= '0;
      endcase
    end
  end

endmodule
