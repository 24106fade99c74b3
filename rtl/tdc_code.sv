// Code arithmetic of one hit
`timescale 1ps/1ps
module tdc_code #(
  parameter int N_OFFSET = -5  // from the whole-circuit runs, see tdc_ctl_cosim
) (
  input  logic [3:0]  phase,      // captured samples of PH4..PH1
  input  logic [1:0]  x_low,      // Johnson count {b1, b0}: 00, 01, 11, 10
  input  logic [1:0]  y_low,
  input  logic [6:0]  x_s1,
  input  logic [6:0]  x_s2,
  input  logic [6:0]  y_s1,
  input  logic [6:0]  y_s2,
  input  logic [2:0]  laps,       // fast laps completed before the first fast grant
  input  logic [1:0]  stage,      // stage of that grant, less one
  output logic [12:0] code,
  output logic        past_range,
  output logic        error
);

  logic [2:0]  k;
  logic [2:0]  j;
  logic        unique_k;
  logic [8:0]  x_full, y_full, lap;
  logic [1:0]  x_bin, y_bin;
  logic [4:0]  n;
  logic signed [15:0] full;

  // Decode k, the last high phase before a low one
  logic [3:0] candidate;
  assign candidate = phase & ~{phase[0], phase[3:1]};

  always_comb begin
    k = 3'd4;
    unique_k = 1'b1;
    case (candidate)
      4'b0001: k = 3'd1;
      4'b0010: k = 3'd2;
      4'b0100: k = 3'd3;
      4'b1000: k = 3'd4;
      default: unique_k = (phase == 4'b0000);
    endcase
  end

  // Reference edge R is PH(k+2)
  assign j = (k > 3'd2) ? k - 3'd2 : k + 3'd2;

  // Johnson low bits to binary
  assign x_bin = {x_low[1], x_low[1] ^ x_low[0]};
  assign y_bin = {y_low[1], y_low[1] ^ y_low[0]};

  // Strobe 2 serves the first two laps after a rollover
  assign x_full = {(x_bin[1] ? x_s1 : x_s2), x_bin};
  assign y_full = {(y_bin[1] ? y_s1 : y_s2), y_bin};

  // Lap m of R: X counts PH4, Y counts PH2
  always_comb
    case (j)
      3'd4:    lap = x_full - 9'd1;
      3'd1:    lap = x_full;
      3'd2:    lap = y_full - 9'd1;
      default: lap = y_full;
    endcase

  // Fine count n = 4 L + i - 1
  assign n = {laps, 2'b00} + 5'(stage);

  // code = 8 (4 m + j) - n - N_offset, with a ninth lap bit so that a hit past the range shows
  assign full = $signed({2'b00, lap, 5'b00000}) + $signed({10'd0, j, 3'b000}) - $signed({11'd0, n}) - 16'(N_OFFSET);
  // Clamp below zero, flag past the range
  assign past_range = full > 16'sd8191;
  assign code = (full < 0 || past_range) ? 13'd0 : full[12:0];

  // Pattern error: 1111, no single k, or 0000 after the first lap
  assign error = !unique_k || (phase == 4'b0000 && lap != 9'd0);

endmodule
