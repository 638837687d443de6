// Reset test of trim_ctrl: registers power up unknown, and every output must be known from reset release on.

`timescale 1ns / 100ps

module reset_tb;

  localparam int CLOCK_NS     = 20;
  localparam int TARGET_CODE  = -11;  // dout high while the DAC code is below this
  localparam int TAIL_CLOCKS  = 8;
  localparam int OUTPUT_BITS  = 16;

  logic              clk;
  logic              rst_n;
  logic              trim_start;
  logic              dout;
  logic signed [6:0] thr_code;
  logic signed [6:0] code_out;
  logic              trim_done;
  logic              dac_sign;
  logic        [5:0] dac_mag;
  logic              dac_half;

  // the production count: VOTES keeps the RTL's default
  trim_ctrl dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .trim_start(trim_start),
      .dout      (dout),
      .thr_code  (thr_code),
      .code_out  (code_out),
      .trim_done (trim_done),
      .dac_sign  (dac_sign),
      .dac_mag   (dac_mag),
      .dac_half  (dac_half)
  );

  // CLOCK
  initial clk = 1'b0;
  always #(CLOCK_NS / 2) clk = ~clk;

  // COMPARATOR
  // An unknown DAC pin gives an unknown dout, as the comparison itself does
  logic signed [7:0] dac_code;
  assign dac_code = dac_sign ? -$signed({2'b00, dac_mag}) : $signed({2'b00, dac_mag});

  always @(dac_code) dout <= #3 (dac_code < TARGET_CODE);

  // UNKNOWN OUTPUT BITS
  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {code_out, trim_done, dac_sign, dac_mag, dac_half};

  bit counting;
  int unknown_bits;
  int edges;
  int search_limit;

  always @(posedge clk)
    if (counting) begin
      edges++;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if ($isunknown(outputs[i])) unknown_bits++;
    end

  // SEQUENCE
  initial begin
    counting     = 1'b0;
    unknown_bits = 0;
    edges        = 0;
    search_limit = 7 * (dut.VOTES + 3) + 16;  // a hierarchical parameter is not a constant in Icarus
    rst_n        = 1'b1;
    trim_start   = 1'b0;
    thr_code     = 7'sd30;

    repeat (2) @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n    = 1'b1;
    counting = 1'b1;

    repeat (2) @(negedge clk);
    trim_start = 1'b1;
    @(negedge clk);
    trim_start = 1'b0;

    for (int i = 0; i < search_limit && trim_done !== 1'b1; i++) @(negedge clk);
    repeat (TAIL_CLOCKS) @(negedge clk);

    $display("unknown_outputs = %0d", unknown_bits);
    $display("edges_checked = %0d", edges);
    $display("search_done = %0d", trim_done === 1'b1);
    $display("code_out_after = %0d", code_out);
    $finish;
  end

endmodule
