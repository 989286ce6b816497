// =============================================================================
// maglock_regs.sv              Control registers and status read-back
// =============================================================================
`timescale 1ns / 1ps

module maglock_regs
  import maglock_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,

  // Register port
  input  logic                       write,
  input  logic [2:0]                 address,
  input  logic [15:0]                write_data,
  output logic [15:0]                read_data,

  // Control
  output logic [1:0]                 mod_sel,
  output logic                       inj_enable,
  output logic                       start,
  output logic                       force_enable,
  output logic [2:0]                 force_state,

  // Presets
  output logic [BAND_BITS-1:0]       band_preset,
  output logic [FINE_BITS-1:0]       fine_preset,
  output logic [COARSE_BITS-1:0]     coarse_preset,
  output logic [DELAY_FINE_BITS-1:0] delay_fine_preset,

  // Gains
  output logic [3:0]                 ki_track,
  output logic [1:0]                 kp_track,
  output logic [3:0]                 ki_acquire,
  output logic [1:0]                 kp_acquire,
  output logic [3:0]                 acquire_length,

  // Status
  input  logic [2:0]                 state,
  input  logic                       locked,
  input  logic                       inj_en,
  input  logic                       fine_at_limit,
  input  logic [BAND_BITS-1:0]       band,
  input  logic [FINE_BITS-1:0]       fine,
  input  logic [COARSE_BITS-1:0]     dcdl_coarse,
  input  logic [DELAY_FINE_BITS-1:0] dcdl_fine
);

  logic [7:0]  control;
  logic [15:0] gain;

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
      gain              <= {4'd4, 2'd2, 4'd2, 2'd0, 4'd5};
    end else if (write) begin
      case (address)
        REG_CONTROL: control <= write_data[7:0];
        REG_BAND:    band_preset <= write_data[BAND_BITS-1:0];
        REG_FINE:    fine_preset <= write_data[FINE_BITS-1:0];
        REG_DELAY: begin
          coarse_preset     <= write_data[COARSE_BITS-1:0];
          delay_fine_preset <= write_data[COARSE_BITS +: DELAY_FINE_BITS];
        end
        REG_GAIN:    gain <= write_data;
        default: ;
      endcase
    end
  end

  assign mod_sel        = control[1:0];
  assign inj_enable     = control[2];
  assign start          = control[3];
  assign force_state    = control[6:4];
  assign force_enable   = control[7];

  assign ki_track       = gain[3:0];
  assign kp_track       = gain[5:4];
  assign ki_acquire     = gain[9:6];
  assign kp_acquire     = gain[11:10];
  assign acquire_length = gain[15:12];

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        REG_CONTROL: read_data <= {8'd0, control};
        REG_BAND:    read_data <= {11'd0, band_preset};
        REG_FINE:    read_data <= {5'd0, fine_preset};
        REG_DELAY:   read_data <= {5'd0, delay_fine_preset, coarse_preset};
        REG_GAIN:    read_data <= gain;
        REG_STATUS:  read_data <= {8'd0, mod_sel, fine_at_limit, inj_en, locked, state};
        REG_CODES:   read_data <= {band, fine};
        REG_DELAYS:  read_data <= {5'd0, dcdl_fine, dcdl_coarse};
      endcase
    end
  end

endmodule
