// Conversion control
`timescale 1ps/1ps
module tdc_ctl #(
  parameter int N_OFFSET = -5,  // from the whole-circuit runs, see tdc_ctl_cosim
  parameter int FINE_TIMEOUT = 8
) (
  input  logic        clk,
  input  logic        rst_n,

  // From the analog core
  input  logic        run,
  input  logic        hit,
  input  logic        halt,
  input  logic        strobe1,
  input  logic        strobe2,
  input  logic        x_b1,
  input  logic        y_b1,
  input  logic [1:0]  x_low,
  input  logic [1:0]  y_low,
  input  logic [3:0]  phase,
  input  logic [2:0]  laps,
  input  logic [2:0]  pattern,
  input  logic        line_short,

  // To the analog core
  output logic        ring_rn,
  output logic        stop_clr,
  output logic        fine_clr,
  output logic        count_rn,
  output logic [1:0]  band,
  output logic        hold,
  output logic        preset,

  // Results
  output logic [12:0] code0,
  output logic [12:0] code1,
  output logic        valid0,
  output logic        valid1,
  output logic        error0,
  output logic        error1,
  output logic        busy,
  output logic        locked
);

  typedef enum logic [3:0] {ARM, IDLE, WAIT_HIT, WAIT_FINE, STORE, CLEAR, REOPEN, WAIT_LOW, FINISH} state_t;

  state_t      state;
  logic [3:0]  timer;
  logic [1:0]  hits;
  logic        run_s, hit_s, halt_s, strobe2_s, range_over_s, line_short_s;
  logic        strobe2_seen;
  logic [6:0]  x_count, x_s1, x_s2, y_count, y_s1, y_s2;
  logic [12:0] code;
  logic        past_range, pattern_error, dropped;

  // Upper lap counts of X and Y
  tdc_lap lap_x (.b1(x_b1), .clear_n(count_rn), .strobe1, .strobe2, .count(x_count), .count_s1(x_s1), .count_s2(x_s2));
  tdc_lap lap_y (.b1(y_b1), .clear_n(count_rn), .strobe1, .strobe2, .count(y_count), .count_s1(y_s1), .count_s2(y_s2));

  // Strobe 2 seen since the last fine clear
  always_ff @(posedge strobe2 or posedge fine_clr)
    if (fine_clr) strobe2_seen <= 1'b0;
    else          strobe2_seen <= 1'b1;

  // Synchronise into the control clock
  tdc_sync sync_run    (.clk, .rst_n, .d(run),          .q(run_s));
  tdc_sync sync_hit    (.clk, .rst_n, .d(hit),          .q(hit_s));
  tdc_sync sync_halt   (.clk, .rst_n, .d(halt),         .q(halt_s));
  tdc_sync sync_strobe (.clk, .rst_n, .d(strobe2_seen), .q(strobe2_s));
  tdc_sync sync_range  (.clk, .rst_n, .d(x_count[6]),   .q(range_over_s));
  tdc_sync sync_short  (.clk, .rst_n, .d(line_short),   .q(line_short_s));

  // Band of every ring and the loop's start
  tdc_band band_search (.clk, .rst_n, .line_short(line_short_s), .band, .hold, .preset, .locked);

  tdc_code #(.N_OFFSET(N_OFFSET)) arithmetic (
    .phase, .x_low, .y_low, .x_s1, .x_s2, .y_s1, .y_s2, .laps, .pattern,
    .code, .past_range, .error(pattern_error)
  );

  // Sequence of a range
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= ARM;
      timer    <= '0;
      hits     <= '0;
      ring_rn  <= 1'b0;
      stop_clr <= 1'b1;
      fine_clr <= 1'b1;
      count_rn <= 1'b0;
      busy     <= 1'b0;
      code0    <= '0;
      code1    <= '0;
      valid0   <= 1'b0;
      valid1   <= 1'b0;
      error0   <= 1'b0;
      error1   <= 1'b0;
      dropped  <= 1'b0;
    end else begin
      timer  <= timer + 4'd1;
      case (state)
        // Release the clears and arm the START latch once the loop is locked
        ARM: if (locked) begin
          count_rn <= 1'b1;
          fine_clr <= 1'b0;
          stop_clr <= 1'b0;
          ring_rn  <= 1'b1;
          state    <= IDLE;
        end

        // A new range drops the previous results
        IDLE: if (run_s) begin
          busy   <= 1'b1;
          hits   <= '0;
          valid0 <= 1'b0;
          valid1 <= 1'b0;
          error0 <= 1'b0;
          error1 <= 1'b0;
          dropped <= 1'b0;
          state  <= WAIT_HIT;
        end

        WAIT_HIT:
          if (hit_s) begin
            timer <= '0;
            state <= WAIT_FINE;
          end else if (range_over_s || hits == 2'd2) begin
            timer   <= '0;
            ring_rn <= 1'b0;
            state   <= FINISH;
          end

        // The Vernier count is final at catch-up and after strobe 2
        WAIT_FINE:
          if ((halt_s && strobe2_s) || timer == 4'(FINE_TIMEOUT))
            state <= STORE;

        // Keep an in-range hit, drop one past the range and end it there
        STORE: begin
          dropped <= past_range;
          if (!past_range) begin
            if (hits == 2'd0) begin
              code0  <= code;
              valid0 <= 1'b1;
              error0 <= pattern_error || !(halt_s && strobe2_s);
            end else begin
              code1  <= code;
              valid1 <= 1'b1;
              error1 <= pattern_error || !(halt_s && strobe2_s);
            end
            hits <= hits + 2'd1;
          end
          fine_clr <= 1'b1;
          timer    <= '0;
          state    <= CLEAR;
        end

        // Hold the clear until the fine stage is seen empty
        // The last hit that a range can take ends the range here. The closed gate still holds that
        // hit, so waiting for it to fall would hang the control with busy set.
        CLEAR: if (timer[1] && !halt_s && !strobe2_s) begin
          timer <= '0;
          if (hits == 2'd2 || dropped || range_over_s) begin
            ring_rn <= 1'b0;
            state   <= FINISH;
          end else begin
            fine_clr <= 1'b0;
            state    <= REOPEN;
          end
        end

        // Reopen the STOP gate for one cycle while a hit is still to come
        REOPEN: begin
          if (hits != 2'd2 && !range_over_s)
            stop_clr <= 1'b1;
          state <= WAIT_LOW;
        end

        // The one-shots fall with the accepted STOP, so wait until the old hit is gone
        WAIT_LOW: begin
          stop_clr <= 1'b0;
          if (!hit_s)
            state <= WAIT_HIT;
        end

        // Stop the ring, clear the gate and the counts, re-arm once run has fallen
        FINISH: begin
          ring_rn  <= 1'b0;
          busy     <= 1'b0;
          stop_clr <= 1'b1;
          count_rn <= 1'b0;
          fine_clr <= 1'b1;
          if (timer[1] && !run_s) begin
            timer <= '0;
            state <= ARM;
          end
        end

        default: state <= ARM;
      endcase
    end

endmodule
