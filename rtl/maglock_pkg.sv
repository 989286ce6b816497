// =============================================================================
// maglock_pkg.sv               States, register map and code widths
// =============================================================================
`timescale 1ns / 1ps

package maglock_pkg;

  // ---------------------------------------------------------------------------
  // Code widths and mid-range values
  // ---------------------------------------------------------------------------
  localparam int BAND_BITS        = 5;
  localparam int FINE_BITS        = 11;
  localparam int COARSE_BITS      = 5;
  localparam int DELAY_FINE_BITS  = 6;

  localparam logic [BAND_BITS-1:0]       BAND_MID       = 5'd16;
  localparam logic [FINE_BITS-1:0]       FINE_MID       = 11'd1024;
  localparam logic [COARSE_BITS-1:0]     COARSE_MID     = 5'd16;
  localparam logic [DELAY_FINE_BITS-1:0] DELAY_FINE_MID = 6'd32;

  // ---------------------------------------------------------------------------
  // Sequencer states
  // ---------------------------------------------------------------------------
  typedef enum logic [2:0] {
    STATE_RESET     = 3'd0,
    STATE_BAND      = 3'd1,
    STATE_ACQUIRE   = 3'd2,
    STATE_CALIBRATE = 3'd3,
    STATE_TRACK     = 3'd4
  } state_t;

  // ---------------------------------------------------------------------------
  // Divide ratio select
  // ---------------------------------------------------------------------------
  localparam logic [1:0] MOD_N16 = 2'b00;
  localparam logic [1:0] MOD_N20 = 2'b01;
  localparam logic [1:0] MOD_N24 = 2'b10;

  // ---------------------------------------------------------------------------
  // Register addresses
  // ---------------------------------------------------------------------------
  localparam logic [2:0] REG_CONTROL = 3'd0;
  localparam logic [2:0] REG_BAND    = 3'd1;
  localparam logic [2:0] REG_FINE    = 3'd2;
  localparam logic [2:0] REG_DELAY   = 3'd3;
  localparam logic [2:0] REG_GAIN    = 3'd4;
  localparam logic [2:0] REG_STATUS  = 3'd5;
  localparam logic [2:0] REG_CODES   = 3'd6;
  localparam logic [2:0] REG_DELAYS  = 3'd7;

endpackage
