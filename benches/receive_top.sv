// Receive testbench logic: trim_ctrl with the production fuses and the threshold code of each phase.

`timescale 1ns / 100ps

module receive_top (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              trim_start,
    input  logic              dout,
    input  logic              check,      // threshold code 0, so the DAC carries the search result alone
    input  logic              use_fuse,   // threshold code from the fuses, as in use
    output logic signed [6:0] code_out,
    output logic              trim_done,
    output logic              dac_sign,
    output logic        [5:0] dac_mag,
    output logic              dac_half
);

  localparam logic signed [6:0] PRODUCTION_CODE = 7'sd30;

  logic signed [6:0] fuse;
  logic              blown;
  logic signed [6:0] thr_code;

  // FUSES
  // Blown once, on the first clock with trim_done, and never cleared by a reset
  initial begin
    fuse  = PRODUCTION_CODE;
    blown = 1'b0;
  end

  always_ff @(posedge clk)
    if (trim_done && !blown && !check) begin
      fuse  <= code_out;
      blown <= 1'b1;
    end

  assign thr_code = check ? 7'sd0 : (use_fuse ? fuse : PRODUCTION_CODE);

  // One vote a bit, because the transient is noiseless and a single read decides each bit; production
  // keeps the default count
  trim_ctrl #(.VOTES(1)) trim (
      .clk, .rst_n, .trim_start, .dout, .thr_code, .code_out, .trim_done, .dac_sign, .dac_mag, .dac_half
  );

endmodule
