module maglock_logic
  import maglock_pkg::*;
(
  input  logic                    clk_logic,
  input  logic                    rst_n,
  input  logic                    tdc_q,
  input  logic                    div,    // counter output

  input  logic                    reg_write,
  input  logic [ADDRESS_BITS-1:0] reg_address,
  input  logic [15:0]             reg_write_data,
  output logic [15:0]             reg_read_data,

  output logic [4:0]              band,
  output logic                    locked
);
endmodule
