// Band search and loop start
`timescale 1ps/1ps
module tdc_band #(
  parameter int TRIAL_CYCLES = 8,   // vctrl held at vmid and the line filled before each reading
  parameter int PRESET_CYCLES = 4,  // vctrl driven to the short-delay end of the band
  parameter int SETTLE_CYCLES = 40  // the closed loop's settling time before locked
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       line_short,    // synchronised: the replica line is shorter than a reference period
  output logic [1:0] band,
  output logic       hold,
  output logic       preset,
  output logic       locked
);

  typedef enum logic [2:0] {TRIAL1, TRIAL0, PRESET, SETTLE, LOCKED} state_t;

  state_t      state;
  logic [5:0]  timer;

  // Successive approximation, most significant bit first: a band whose line is still short at vmid
  // leaves its bit set, because a larger band is slower
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= TRIAL1;
      timer  <= '0;
      band   <= 2'b10;
      hold   <= 1'b1;
      preset <= 1'b0;
      locked <= 1'b0;
    end else begin
      timer <= timer + 6'd1;
      case (state)
        TRIAL1: if (timer == 6'(TRIAL_CYCLES - 1)) begin
          band  <= {line_short, 1'b1};
          timer <= '0;
          state <= TRIAL0;
        end

        TRIAL0: if (timer == 6'(TRIAL_CYCLES - 1)) begin
          band[0] <= line_short;
          hold    <= 1'b0;
          preset  <= 1'b1;
          timer   <= '0;
          state   <= PRESET;
        end

        PRESET: if (timer == 6'(PRESET_CYCLES - 1)) begin
          preset <= 1'b0;
          timer  <= '0;
          state  <= SETTLE;
        end

        SETTLE: if (timer == 6'(SETTLE_CYCLES - 1)) begin
          locked <= 1'b1;
          state  <= LOCKED;
        end

        default: timer <= timer;
      endcase
    end

endmodule
