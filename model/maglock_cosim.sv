// =============================================================================
// maglock_cosim.sv             Logic under d_cosim with presets and edge tables
// =============================================================================
`timescale 1ps / 1fs

module maglock_cosim (
  input  logic [4:0]  cosim_in,
  output logic [31:0] cosim_out
);
  import maglock_pkg::*;

  logic clk_logic;
  logic tdc_q;
  logic ref_edge;
  logic div_edge;
  logic out_edge;

  logic [BAND_BITS-1:0]       band;
  logic [FINE_BITS-1:0]       fine;
  logic [COARSE_BITS-1:0]     dcdl_coarse;
  logic [DELAY_FINE_BITS-1:0] dcdl_fine;
  logic                       inj_en;
  logic [1:0]                 mod_sel;
  logic [2:0]                 state;
  logic                       locked;
  logic                       cal_fail;
  logic [15:0]                reg_read_data;

  // d_cosim maps the first node of each vector to its most significant bit,
  // so the nodes are listed in the order of these concatenations. The state
  // goes to codes.txt only, because the Icarus bridge of d_cosim stalls on a
  // vector wider than 32 bits.
  assign {clk_logic, tdc_q, ref_edge, div_edge, out_edge} = cosim_in;
  assign cosim_out = {band, fine, dcdl_coarse, dcdl_fine, inj_en, mod_sel, locked, cal_fail};

  // ---------------------------------------------------------------------------
  // Register presets
  // ---------------------------------------------------------------------------
  // preset.hex holds one register write a line, the address and the data in
  // hex (2 0415 writes 0x0415 to FINE). The writes run on a clock of their own
  // in the first 0.2 ns, ahead of the first rising edge of clk_logic, so that
  // the codes are in place when the analog starts. clk_logic must not rise at
  // the hand-over.
  logic        burst          = 1'b1;
  logic        burst_clock    = 1'b0;
  logic        rst_n          = 1'b1;
  logic        reg_write      = 1'b0;
  logic [3:0]  reg_address    = '0;
  logic [15:0] reg_write_data = '0;
  logic        clk;
  logic [3:0]  address;
  logic [15:0] data;
  integer      file;

  assign clk = burst ? burst_clock : clk_logic;

  initial begin
    // An initial value is no edge, so reset is pulsed to reach the
    // asynchronous resets.
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;

    file = $fopen("preset.hex", "r");
    if (file == 0)
      $display("maglock_cosim: cannot read preset.hex, registers keep their reset values");
    else begin
      while ($fscanf(file, "%h %h\n", address, data) == 2) begin
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        #5 burst_clock = 1'b1;
        #5 burst_clock = 1'b0;
      end
      $fclose(file);
    end
    reg_write = 1'b0;

    // Two more edges let the sequencer take a forced state. The burst ends
    // with its clock high, so the hand-over to clk_logic adds no rising edge.
    repeat (2) begin
      #5 burst_clock = 1'b1;
      #5 burst_clock = 1'b0;
    end
    #5 burst_clock = 1'b1;
    burst = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------
  maglock_logic logic_core (
    .clk_logic      (clk),
    .rst_n          (rst_n),
    .tdc_q          (tdc_q),
    .div            (div_edge),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .band           (band),
    .fine           (fine),
    .dcdl_coarse    (dcdl_coarse),
    .dcdl_fine      (dcdl_fine),
    .inj_en         (inj_en),
    .mod_sel        (mod_sel),
    .state          (state),
    .locked         (locked),
    .cal_fail       (cal_fail)
  );

  // ---------------------------------------------------------------------------
  // Timed register writes
  // ---------------------------------------------------------------------------
  // writes.txt holds one write a line, the time in ns and the address and
  // data in hex (12000 0 000c writes 0x000c to CONTROL at 12 us). A write is
  // set up after a rising edge of clk_logic when the next edge is the first at
  // or after its time, with the period taken from the last two edges.
  localparam int WRITES_MAX = 64;

  real         write_time [0:WRITES_MAX-1];
  logic [3:0]  write_address [0:WRITES_MAX-1];
  logic [15:0] write_value [0:WRITES_MAX-1];
  integer      write_total = 0;
  integer      write_next  = 0;
  integer      write_file;
  real         write_ns;
  real         edge_last   = -1.0;
  real         period_ps   = 8000.0;

  initial begin
    write_file = $fopen("writes.txt", "r");
    if (write_file != 0) begin
      while (write_total < WRITES_MAX
             && $fscanf(write_file, "%f %h %h\n", write_ns, address, data) == 3) begin
        write_time[write_total]    = write_ns * 1e3;
        write_address[write_total] = address;
        write_value[write_total]   = data;
        write_total = write_total + 1;
      end
      $fclose(write_file);
    end
  end

  // ---------------------------------------------------------------------------
  // Register writes by reference cycle
  // ---------------------------------------------------------------------------
  // cycle_writes.txt holds one write a line, the cycle in decimal and the
  // address and data in hex (40 2 03c4 writes 0x03c4 to FINE at cycle 40).
  // Cycle k is the first rising edge of clk_logic after reference edge k,
  // counted from 0, and the write of cycle k is set up after that edge, so the
  // logic takes it on the edge of cycle k + 1. A logic edge before the first
  // reference edge, as the supply ramp of a transistor run gives, has no cycle. One write fits a cycle, so cycles must rise strictly and may not
  // meet a timed write. Any line that does not parse stops the run, because a
  // dropped write would pass as a run without it. Under d_cosim ngspice runs
  // on after $fatal, so each message starts with Error for the run-log checks
  // of the benches.
  integer      cycle_total = 0;
  integer      cycle_next  = 0;
  integer      cycle_now   = -1;
  integer      cycle_at [0:WRITES_MAX-1];
  logic [3:0]  cycle_address [0:WRITES_MAX-1];
  logic [15:0] cycle_value [0:WRITES_MAX-1];

  function automatic bit is_space(input byte character);
    return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Value of a token of decimal or hex digits, -1 for any other character or
  // for more than eight digits
  function automatic longint token_value(input string token, input bit hex);
    longint value;
    byte    character;
    integer digit;
    if (token.len() == 0 || token.len() > 8)
      return -1;
    value = 0;
    for (int i = 0; i < token.len(); i++) begin
      character = token[i];
      if (character >= "0" && character <= "9")
        digit = character - "0";
      else if (hex && character >= "a" && character <= "f")
        digit = character - "a" + 10;
      else if (hex && character >= "A" && character <= "F")
        digit = character - "A" + 10;
      else
        return -1;
      value = value * (hex ? 16 : 10) + digit;
    end
    return value;
  endfunction

  initial begin
    string  line;
    string  tokens [$];
    string  token;
    string  problem;
    integer line_number;
    integer start;
    longint cycle;
    longint cycle_address_value;
    longint cycle_data_value;
    integer cycle_file;

    cycle_file  = $fopen("cycle_writes.txt", "r");
    line_number = 0;
    if (cycle_file != 0) begin
      while (!$feof(cycle_file)) begin
        line = "";
        if ($fgets(line, cycle_file) == 0)
          break;
        line_number = line_number + 1;
        while (line.len() > 0 && is_space(line[line.len()-1]))
          line = line.substr(0, line.len() - 2);

        // tokens
        tokens.delete();
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
          if (i == line.len() || is_space(line[i])) begin
            if (start >= 0)
              tokens.push_back(line.substr(start, i - 1));
            start = -1;
          end else if (start < 0) begin
            start = i;
          end
        end
        if (tokens.size() == 0)
          continue;
        token = tokens[0];
        if (token[0] == "#")
          continue;

        // fields
        problem = "";
        if (tokens.size() == 3) begin
          cycle               = token_value(tokens[0], 1'b0);
          cycle_address_value = token_value(tokens[1], 1'b1);
          cycle_data_value    = token_value(tokens[2], 1'b1);
        end
        if (tokens.size() != 3)
          problem = $sformatf("wanted CYCLE ADDRESS DATA, got '%s'", line);
        else if (cycle < 0 || cycle_address_value < 0 || cycle_address_value > 15
                 || cycle_data_value < 0 || cycle_data_value > 16'hffff)
          problem = $sformatf("wanted a decimal cycle, hex address to f and data to ffff, got '%s'",
                              line);
        else if (cycle_total > 0 && cycle <= cycle_at[cycle_total-1])
          problem = $sformatf("cycle %0d does not follow cycle %0d", cycle,
                              cycle_at[cycle_total-1]);
        else if (cycle_total == WRITES_MAX)
          problem = $sformatf("more than %0d writes", WRITES_MAX);
        if (problem != "") begin
          $display("Error: maglock_cosim: cycle_writes.txt line %0d: %s", line_number, problem);
          $fatal(1, "maglock_cosim: garbled cycle_writes.txt");
          break;
        end

        cycle_at[cycle_total]      = cycle;
        cycle_address[cycle_total] = cycle_address_value[3:0];
        cycle_value[cycle_total]   = cycle_data_value[15:0];
        cycle_total = cycle_total + 1;
      end
      $fclose(cycle_file);
    end
  end

  // ---------------------------------------------------------------------------
  // Fine code from the free-running ring
  // ---------------------------------------------------------------------------
  // correction.txt holds from_ns to_ns expected_hz hz_per_code least_codes.
  // The rising output edges between the two times give the ring's own
  // frequency by a least-squares line, and a FINE write at the first
  // reference edge moves the fine code by its difference from the expected
  // frequency, when that is at least least_codes. FINE writes of
  // cycle_writes.txt are moved by the same number of codes.
  real    correction_from     = -1.0;
  real    correction_to       = -1.0;
  real    correction_expected = 0.0;
  real    correction_gain     = 0.0;
  integer correction_least    = 0;
  integer correction_codes    = 0;
  integer correction_file;
  integer ring_edges          = 0;
  real    sum_index           = 0.0;
  real    sum_time            = 0.0;
  real    sum_index_time      = 0.0;
  real    sum_index_squared   = 0.0;
  logic   corrected           = 1'b0;
  real    measured_period;
  real    measured_hz;
  real    difference;
  integer corrected_fine;
  integer correction_out;

  initial begin
    correction_file = $fopen("correction.txt", "r");
    if (correction_file != 0) begin
      if ($fscanf(correction_file, "%f %f %f %f %d\n", correction_from, correction_to,
                  correction_expected, correction_gain, correction_least) != 5
          || correction_to <= correction_from || correction_gain <= 0.0 || correction_least < 0) begin
        $display("Error: maglock_cosim: cannot read correction.txt");
        $fatal(1, "maglock_cosim: garbled correction.txt");
      end
      $fclose(correction_file);
      correction_from = correction_from * 1e3;
      correction_to   = correction_to * 1e3;
      correction_out  = $fopen("correction_applied.txt", "w");
    end
  end

  always @(posedge out_edge) begin
    if (correction_from >= 0.0 && $realtime >= correction_from && $realtime <= correction_to) begin
      sum_index         = sum_index + ring_edges;
      sum_time          = sum_time + $realtime;
      sum_index_time    = sum_index_time + ring_edges * $realtime;
      sum_index_squared = sum_index_squared + ring_edges * ring_edges;
      ring_edges        = ring_edges + 1;
    end
  end

  always @(posedge ref_edge) begin
    if (correction_from >= 0.0 && !corrected) begin
      corrected = 1'b1;
      if (ring_edges < 8) begin
        $display("Error: maglock_cosim: %0d ring edges in the correction window", ring_edges);
        $fatal(1, "maglock_cosim: no ring frequency for the correction");
      end
      measured_period = (ring_edges * sum_index_time - sum_index * sum_time)
                      / (ring_edges * sum_index_squared - sum_index * sum_index);
      measured_hz = 1e12 / measured_period;
      difference  = (correction_expected - measured_hz) / correction_gain;
      correction_codes = (difference >= 0.0) ? $rtoi(difference + 0.5) : -$rtoi(0.5 - difference);
      if (correction_codes < correction_least && -correction_codes < correction_least)
        correction_codes = 0;
      corrected_fine   = fine + correction_codes;
      if (corrected_fine < 0 || corrected_fine > 2047) begin
        $display("Error: maglock_cosim: the corrected fine code %0d is off the bank", corrected_fine);
        $fatal(1, "maglock_cosim: correction out of range");
      end
      if (correction_codes != 0) begin
        reg_write      = 1'b1;
        reg_address    = 4'd2;
        reg_write_data = 16'(corrected_fine);
      end
      $fwrite(correction_out, "%.6e %0d %0d\n", measured_hz, correction_codes, ring_edges);
      $fflush(correction_out);
    end
  end

  // ---------------------------------------------------------------------------
  // Write set-up after each logic edge
  // ---------------------------------------------------------------------------
  logic timed_due;
  logic cycle_due;

  integer reference_count = 0;

  always @(posedge ref_edge)
    reference_count = reference_count + 1;

  always @(posedge clk_logic) begin
    if (!burst) begin
      cycle_now = reference_count - 1;
      if (edge_last >= 0.0)
        period_ps = $realtime - edge_last;
      edge_last = $realtime;
      #1;
      reg_write = 1'b0;
      timed_due = write_next < write_total && write_time[write_next] <= $realtime - 1 + period_ps;
      cycle_due = cycle_next < cycle_total && cycle_at[cycle_next] == cycle_now;
      if (timed_due && cycle_due) begin
        $display("Error: maglock_cosim: the write of cycle %0d meets a timed write", cycle_now);
        $fatal(1, "maglock_cosim: two writes in one cycle");
      end
      if (cycle_due) begin
        reg_write      = 1'b1;
        reg_address    = cycle_address[cycle_next];
        reg_write_data = cycle_value[cycle_next];
        if (cycle_address[cycle_next] == 4'd2)
          reg_write_data = 16'(int'(cycle_value[cycle_next]) + correction_codes);
        cycle_next     = cycle_next + 1;
      end else if (timed_due) begin
        reg_write      = 1'b1;
        reg_address    = write_address[write_next];
        reg_write_data = write_value[write_next];
        write_next     = write_next + 1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Edge tables
  // ---------------------------------------------------------------------------
  // Rising edges in seconds, one a line. Every line is flushed because the
  // deck reads the tables while the co-simulation is still open.
  integer ref_file;
  integer div_file;
  integer out_file;
  integer code_file;
  integer gain_file;

  initial begin
    ref_file  = $fopen("ref_edges.txt", "w");
    div_file  = $fopen("div_edges.txt", "w");
    out_file  = $fopen("out_edges.txt", "w");
    code_file = $fopen("codes.txt", "w");
    gain_file = $fopen("gains.txt", "w");
  end

  always @(posedge ref_edge) begin
    $fwrite(ref_file, "%.12e\n", $realtime * 1e-12);
    $fflush(ref_file);
  end

  always @(posedge div_edge) begin
    $fwrite(div_file, "%.12e\n", $realtime * 1e-12);
    $fflush(div_file);
  end

  always @(posedge out_edge) begin
    $fwrite(out_file, "%.12e\n", $realtime * 1e-12);
    $fflush(out_file);
  end

  // Codes after each logic update
  always @(posedge clk_logic) begin
    #1 $fwrite(code_file, "%.12e %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime * 1e-12,
               state, band, fine, dcdl_coarse, dcdl_fine, tdc_q, locked, cal_fail, inj_en);
    $fflush(code_file);
  end

  // Ki shift in use and Kp field of TRACK, first and on each change. A change
  // of the Ki half step alone is logged too, with the same shift.
  logic       gain_logged = 1'b0;
  logic [4:0] ki_logged;
  logic [1:0] kp_logged;

  always @(posedge clk_logic) begin
    #1;
    if (!burst && (!gain_logged || logic_core.ki_in_use !== ki_logged
                   || logic_core.kp_track !== kp_logged)) begin
      gain_logged = 1'b1;
      ki_logged   = logic_core.ki_in_use;
      kp_logged   = logic_core.kp_track;
      $fwrite(gain_file, "%.12e %0d %0d\n", $realtime * 1e-12, ki_logged[4:1], kp_logged);
      $fflush(gain_file);
    end
  end

  // Loop gain measurement of TRACK, a line each time it completes:
  // time_s change window gain_step ki_shift ki_half
  integer loop_gain_file;

  initial loop_gain_file = $fopen("loop_gain.txt", "w");

  always @(posedge clk_logic) begin
    #1;
    if (!burst && logic_core.gain_done) begin
      $fwrite(loop_gain_file, "%.12e %0d %0d %0d %0d %0d\n", $realtime * 1e-12,
              $signed(logic_core.sign_change), GAIN_WINDOW, logic_core.gain_step,
              logic_core.ki_in_use[4:1], logic_core.ki_in_use[0]);
      $fflush(loop_gain_file);
    end
  end

endmodule
