// Dark-offset search, threshold adder and DAC drive of the sylrx trim.

`timescale 1ns / 100ps

module trim_ctrl #(
    parameter int unsigned VOTES = 255  // dout samples a trial, odd
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              trim_start,  // synchronous to clk
    input  logic              dout,        // asynchronous, from cml2cmos
    input  logic signed [6:0] thr_code,
    output logic signed [6:0] code_out,
    output logic              trim_done,
    output logic              dac_sign,    // 1: magnitude into ina
    output logic        [5:0] dac_mag,
    output logic              dac_half
);

  localparam logic signed [6:0] CODE_MAX = 7'sd63;
  localparam logic signed [6:0] CODE_MIN = -7'sd63;

  localparam int unsigned PHASE_BITS = $clog2(VOTES + 3);
  localparam int unsigned COUNT_BITS = (VOTES > 1) ? $clog2(VOTES + 1) : 1;  // one bit at 0, so the check reports it
  localparam logic [PHASE_BITS-1:0] FIRST_SAMPLE = PHASE_BITS'(3);
  localparam logic [PHASE_BITS-1:0] LAST_PHASE = PHASE_BITS'(VOTES + 2);
  localparam logic [COUNT_BITS-1:0] MAJORITY = COUNT_BITS'((VOTES + 1) / 2);

  // PARAMETER CHECK
  if (VOTES % 2 == 0) begin : g_votes_odd
    $error("trim_ctrl VOTES must be odd and at least 1");
  end

  logic                  dout_meta, dout_sync;
  logic                  start_seen;
  logic                  busy;
  logic [PHASE_BITS-1:0] phase;
  logic [COUNT_BITS-1:0] highs;  // high samples so far in this step
  logic [COUNT_BITS-1:0] tally;
  logic [6:0]            trial_bit;
  logic [6:0]            offset_code;  // u = c + 64
  logic [6:0]            kept;
  logic                  start;

  logic signed [6:0] code;
  logic signed [7:0] sum;
  logic signed [6:0] fused;
  logic signed [6:0] dac_code;

  // SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {dout_sync, dout_meta} <= 2'b00;
    else        {dout_sync, dout_meta} <= {dout_meta, dout};

  // START EDGE
  // The edge flop resets high so that a trim_start held high through reset starts no search.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_seen <= 1'b1;
    else        start_seen <= trim_start;

  assign start = trim_start && !start_seen && !busy;

  // SEARCH
  // With a dark input a positive offset acts as light, and a trial code c with the half unit
  // sets the threshold to (c - 0.5) * 0.5 uA. dout high therefore means the offset is still above
  // the trial threshold, so the trial bit is kept and the search moves up. A step lasts VOTES + 3
  // clocks. Its first read of dout_sync comes four clocks after the trial was applied, which is dout
  // two clocks after the trial, and one more read follows on each later clock.
  // The bit is decided by majority because the input noise is larger than one LSB, and a single
  // read near the threshold can lose the MSB.
  assign tally = highs + COUNT_BITS'(dout_sync);
  assign kept  = (tally >= MAJORITY) ? offset_code : (offset_code & ~trial_bit);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy        <= 1'b0;
      phase       <= '0;
      highs       <= '0;
      trial_bit   <= 7'd0;
      offset_code <= 7'd0;
      code        <= 7'sd0;
      trim_done   <= 1'b0;
    end else if (start) begin
      busy        <= 1'b1;
      phase       <= '0;
      highs       <= '0;
      trial_bit   <= 7'b1000000;
      offset_code <= 7'b1000000;
      trim_done   <= 1'b0;
    end else if (busy) begin
      phase <= phase + 1'b1;
      if (phase >= FIRST_SAMPLE && phase != LAST_PHASE) highs <= tally;
      if (phase == LAST_PHASE) begin
        phase       <= '0;
        highs       <= '0;
        trial_bit   <= trial_bit >> 1;
        offset_code <= kept | (trial_bit >> 1);
        if (trial_bit[0]) begin
          busy      <= 1'b0;
          trim_done <= 1'b1;
          code      <= (kept == 7'd0) ? CODE_MIN : {~kept[6], kept[5:0]};
        end
      end
    end

  // THRESHOLD ADDER
  assign sum = 8'(code) + 8'(thr_code);

  assign fused = (sum > 8'sd63)  ? CODE_MAX :
                 (sum < -8'sd63) ? CODE_MIN : sum[6:0];

  assign code_out = fused;

  // DAC DRIVE
  // During a search the trial code u - 64 goes out alone, with the half unit on.
  assign dac_code = busy ? {~offset_code[6], offset_code[5:0]} : fused;
  assign dac_sign = dac_code[6];
  assign dac_mag  = dac_code[6] ? 6'(-dac_code) : dac_code[5:0];
  assign dac_half = busy;

endmodule
