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
  localparam int ADDRESS_BITS     = 4;

  localparam logic [BAND_BITS-1:0]       BAND_MID       = 5'd16;
  localparam logic [FINE_BITS-1:0]       FINE_MID       = 11'd1024;
  localparam logic [COARSE_BITS-1:0]     COARSE_MID     = 5'd16;
  localparam logic [DELAY_FINE_BITS-1:0] DELAY_FINE_MID = 6'd32;
  localparam logic [COARSE_BITS-1:0]     COARSE_MAX     = 5'd31;
  localparam logic [DELAY_FINE_BITS-1:0] DELAY_FINE_MAX = 6'd63;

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
  // Sequence timing in reference cycles
  // ---------------------------------------------------------------------------
  localparam int RESET_CYCLES       = 128;
  localparam int BAND_SETTLE        = 4;
  localparam int BAND_WINDOW        = 64;
  localparam int ACQUIRE_TIMEOUT    = 2048;
  localparam int HOLD_CYCLES        = 32;
  localparam int CAL_SETTLE         = 6;
  localparam int CAL_WINDOW         = 16;
  localparam int CAL_FINAL_WINDOW   = 64;
  localparam int SCAN_SETTLE        = 6;
  localparam int SCAN_WINDOW        = 8;
  localparam int SCAN_MIDWAY_SETTLE = 3;
  localparam int GAIN_SETTLE        = 8;
  localparam int GAIN_WINDOW        = 64;
  localparam int SKIP_SPACING_MIN   = 120;
  localparam int COARSE_END_MARGIN  = 2;
  localparam int SCAN_MIDWAY_STEP   = 2;

  // ---------------------------------------------------------------------------
  // Divide ratio select
  // ---------------------------------------------------------------------------
  localparam logic [1:0] MOD_N16 = 2'b00;
  localparam logic [1:0] MOD_N20 = 2'b01;
  localparam logic [1:0] MOD_N24 = 2'b10;

  // ---------------------------------------------------------------------------
  // Register addresses
  // ---------------------------------------------------------------------------
  localparam logic [ADDRESS_BITS-1:0] REG_CONTROL    = 4'd0;
  localparam logic [ADDRESS_BITS-1:0] REG_BAND       = 4'd1;
  localparam logic [ADDRESS_BITS-1:0] REG_FINE       = 4'd2;
  localparam logic [ADDRESS_BITS-1:0] REG_DELAY      = 4'd3;
  localparam logic [ADDRESS_BITS-1:0] REG_GAIN       = 4'd4;
  localparam logic [ADDRESS_BITS-1:0] REG_CALIBRATE  = 4'd5;
  localparam logic [ADDRESS_BITS-1:0] REG_PERIOD     = 4'd6;
  localparam logic [ADDRESS_BITS-1:0] REG_TRIM       = 4'd7;
  localparam logic [ADDRESS_BITS-1:0] REG_STATUS     = 4'd8;
  localparam logic [ADDRESS_BITS-1:0] REG_CODES      = 4'd9;
  localparam logic [ADDRESS_BITS-1:0] REG_DELAYS     = 4'd10;
  localparam logic [ADDRESS_BITS-1:0] REG_LOOP_GAIN  = 4'd11;
  localparam logic [ADDRESS_BITS-1:0] REG_RATIO      = 4'd12;
  localparam logic [ADDRESS_BITS-1:0] REG_PERIOD_OUT = 4'd13;
  localparam logic [ADDRESS_BITS-1:0] REG_SKIPS      = 4'd14;
  localparam logic [ADDRESS_BITS-1:0] REG_TRIM_OUT   = 4'd15;

endpackage
