// =============================================================================
// maglock_pi.sv                Bang-bang PI filter of the fine code
// =============================================================================
`timescale 1ns / 1ps

module maglock_pi
  import maglock_pkg::*;
#(
  parameter int FRACTION = 12
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 load,
  input  logic [FINE_BITS-1:0] preset,
  input  logic [5:0]           preset_fraction,
  input  logic                 enable,
  input  logic                 early,
  input  logic [2:0]           kp_shift,
  input  logic [3:0]           ki_shift,
  input  logic                 ki_half,
  output logic [FINE_BITS-1:0] code,
  output logic [FINE_BITS-1:0] average,
  output logic                 at_limit
);

  localparam int WIDTH = FINE_BITS + FRACTION;

  localparam logic [WIDTH:0]     INTEGRAL_MAX = {1'b0, {WIDTH{1'b1}}};
  localparam logic [FINE_BITS:0] CODE_MAX     = {1'b0, {FINE_BITS{1'b1}}};

  logic [WIDTH-1:0]     integral;
  logic [WIDTH:0]       ki_base;
  logic [WIDTH:0]       ki_shifted;
  logic [WIDTH:0]       ki_step;
  logic [FINE_BITS:0]   kp_step;
  logic [WIDTH:0]       integral_up;
  logic [WIDTH:0]       integral_down;
  logic [WIDTH-1:0]     integral_next;
  logic [FINE_BITS:0]   code_up;
  logic [FINE_BITS:0]   code_down;
  logic [FINE_BITS-1:0] code_next;

  // ---------------------------------------------------------------------------
  // Gains
  // ---------------------------------------------------------------------------
  // Ki is 2^-ki_shift codes a decision, or 23/32 of that with ki_half (a half
  // step of the shift within 1.6 %), held at one fractional LSB. Kp is off for
  // kp_shift = 0, else 2^(kp_shift - 1) codes.
  assign ki_base    = ki_half ? (WIDTH+1)'(23) << (FRACTION - 5) : (WIDTH+1)'(1) << FRACTION;
  assign ki_shifted = ki_base >> ki_shift;
  assign ki_step    = (ki_shifted == '0) ? (WIDTH+1)'(1) : ki_shifted;
  assign kp_step    = (kp_shift == 3'd0) ? '0 : (FINE_BITS+1)'(1) << (kp_shift - 3'd1);

  // ---------------------------------------------------------------------------
  // Integral path, saturating
  // ---------------------------------------------------------------------------
  // An early divided edge (early = 1) means the ring runs fast, so the code
  // steps down.
  assign integral_up   = {1'b0, integral} + ki_step;
  assign integral_down = {1'b0, integral} - ki_step;

  assign integral_next = early
    ? (integral_down[WIDTH] ? '0 : integral_down[WIDTH-1:0])
    : (integral_up > INTEGRAL_MAX ? '1 : integral_up[WIDTH-1:0]);

  // ---------------------------------------------------------------------------
  // Proportional path, saturating
  // ---------------------------------------------------------------------------
  assign code_up   = {1'b0, integral_next[WIDTH-1:FRACTION]} + kp_step;
  assign code_down = {1'b0, integral_next[WIDTH-1:FRACTION]} - kp_step;

  assign code_next = early
    ? (code_down[FINE_BITS] ? '0 : code_down[FINE_BITS-1:0])
    : (code_up > CODE_MAX ? '1 : code_up[FINE_BITS-1:0]);

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------
  // A preset takes its fraction from preset_fraction in 1/64 code. A fraction
  // of 32 puts it in the middle of its code, so that the first decisions of
  // either sign move the integral by the same amount before the code changes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= {FINE_MID, 1'b1, {(FRACTION-1){1'b0}}};
      code     <= FINE_MID;
    end else if (load) begin
      integral <= {preset, preset_fraction, {(FRACTION-6){1'b0}}};
      code     <= preset;
    end else if (enable) begin
      integral <= integral_next;
      code     <= code_next;
    end
  end

  assign average  = integral[WIDTH-1:FRACTION];
  assign at_limit = (code == '0) || (code == CODE_MAX[FINE_BITS-1:0]);

endmodule
