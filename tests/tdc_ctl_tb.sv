// Conversion control, range end and return to idle
`timescale 1ps/1ps
module tdc_ctl_tb;

  localparam int N_OFFSET = -5;
  localparam int ELEMENT_PS = 100;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        start = 1'b0, stop = 1'b0;
  logic        run = 1'b0, accepted = 1'b0, armed = 1'b0;
  wire         hit, halt, strobe1, strobe2;
  logic        x_b1, y_b1;
  logic [1:0]  x_low = '0, y_low = '0;
  logic [3:0]  phase = '0;
  logic [2:0]  laps = '0;
  logic [2:0]  pattern = '0;
  logic        ring_rn, stop_clr, fine_clr, count_rn;
  logic [1:0]  band;
  logic        hold, preset, locked, line_short;
  logic [12:0] code0, code1;
  logic        valid0, valid1, error0, error1, busy;

  int          passed = 0, failed = 0;
  longint      t_start;
  int          x_edges = 0, y_edges = 0;

  tdc_ctl #(.N_OFFSET(N_OFFSET)) dut (
    .clk, .rst_n, .run, .hit, .halt, .strobe1, .strobe2, .x_b1, .y_b1, .x_low, .y_low,
    .phase, .laps, .pattern, .line_short, .ring_rn, .stop_clr, .fine_clr, .count_rn, .band, .hold, .preset,
    .code0, .code1, .valid0, .valid1, .error0, .error1, .busy, .locked
  );

  // Replica line at vmid in each band: 300, 360, 420 and 480 ps, so the search must pick band 1
  assign #5000 line_short = (band == 2'd0 || band == 2'd1);

  // Control clock, ref_clk / 4
  always #800 clk = ~clk;

  // START latch: sets on a rising START after it was re-armed with START low
  always @(ring_rn or start)
    if (!ring_rn) armed = 1'b0;
    else if (!start) armed = 1'b1;
  always @(posedge start)
    if (ring_rn && armed) begin
      run = 1'b1;
      armed = 1'b0;
      t_start = $time;
    end
  always @(negedge ring_rn) run = 1'b0;

  // STOP gate: accepts an edge while the range runs, holds it until the logic clears it
  always @(posedge stop)
    if (run && !accepted && !stop_clr) begin
      accepted = 1'b1;
      capture_hit($time);
    end
  always @(posedge stop_clr) accepted = 1'b0;

  // Fine-stage outputs. The one-shots are dynamic nodes footed by the accepted STOP, so while the
  // gate holds it they fire again once the fine clear falls: the fine START at once, strobe 1 about
  // 250 ps after the next R, strobe 2 800 ps later, halt once the fine count has run.
  logic strobe1_set = 1'b0, strobe2_set = 1'b0, halt_set = 1'b0;
  assign #300 hit = accepted && !fine_clr;
  assign strobe1  = strobe1_set && !fine_clr;
  assign strobe2  = strobe2_set && !fine_clr;
  assign halt     = halt_set && !fine_clr;
  always @(posedge stop_clr) {strobe1_set, strobe2_set, halt_set} = '0;
  always @(posedge fine_clr) {strobe1_set, strobe2_set, halt_set} = '0;
  always @(negedge fine_clr) if (accepted) fire_fine(150);

  task automatic fire_fine(input int residue);
    fork
      begin
        #(residue + 250) strobe1_set = accepted;
        #800 strobe2_set = accepted;
        #1500 halt_set = accepted;
      end
    join_none
  endtask

  // Lap counters X (PH4) and Y (PH2), counting about 100 ps after each edge while the ring runs
  function automatic logic [1:0] johnson(input int count);
    case (count % 4)
      0: return 2'b00;
      1: return 2'b01;
      2: return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  always @(posedge run) begin
    fork : ring
      begin
        #(3 * ELEMENT_PS);
        forever begin
          y_edges++;
          #(2 * ELEMENT_PS) x_edges++;
          #(2 * ELEMENT_PS);
        end
      end
      @(negedge run) disable ring;
    join
  end
  always @(negedge count_rn) begin
    x_edges = 0;
    y_edges = 0;
  end
  logic [1:0] x_live, y_live;
  assign x_live = johnson(x_edges);
  assign y_live = johnson(y_edges);
  assign x_b1 = x_live[1];
  assign y_b1 = y_live[1];
  always @(posedge strobe1) begin
    x_low = x_live;
    y_low = y_live;
  end

  // Phase code and fine count of a STOP at t, residue to R = PH(k + 2)
  task automatic capture_hit(input longint t);
    longint elapsed = t - t_start;
    int     edge_count = int'(elapsed / ELEMENT_PS);
    int     residue = int'((edge_count + 2) * ELEMENT_PS - elapsed);
    int     n = (residue * 2 + 12) / 25;
    int     last_phase = (edge_count - 1) % 4;
    phase = (edge_count == 0) ? 4'b0000 : 4'b0001 << last_phase;
    laps = 3'(n / 4);
    pattern = (n % 4 == 0) ? 3'b000 : (n % 4 == 1) ? 3'b001 : (n % 4 == 2) ? 3'b011 : 3'b111;
    fire_fine(residue);
  endtask

  // Checks
  task automatic check(input string name, input bit condition);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s", name);
    end
  endtask

  function automatic int expected_code(input longint interval_ps);
    return int'((interval_ps * 2 + 12) / 25) - N_OFFSET;
  endfunction

  task automatic pulse_start();
    start = 1'b1;
    #1000 start = 1'b0;
  endtask

  task automatic stop_at(input longint interval_ps);
    wait (run);
    #(t_start + interval_ps - $time) stop = 1'b1;
    #1000 stop = 1'b0;
  endtask

  task automatic wait_idle(input int limit_ns, output bit idle);
    idle = 1'b0;
    for (int i = 0; i < limit_ns; i++) begin
      #1000;
      if (!busy && !run) begin
        idle = 1'b1;
        break;
      end
    end
  endtask

  // Every output known after reset
  logic [39:0] outputs;
  assign outputs = {code0, code1, valid0, valid1, error0, error1, busy, ring_rn, stop_clr, fine_clr, count_rn,
                    band, hold, preset, locked};
  int unknowns = 0;
  always @(posedge clk)
    if (rst_n && (^outputs === 1'bx)) unknowns++;

  bit idle;

  initial begin
    #3000 rst_n = 1'b1;

    $display("band search and loop start");
    #1000;
    check("vctrl held while the band is searched", hold && !preset && !locked && !ring_rn);
    wait (!hold);
    check($sformatf("band %0d chosen", band), band == 2'd1);
    check("vctrl preset to the band's short end", preset);
    wait (locked);
    check($sformatf("locked %0.1f ns after reset", $time / 1000.0), !hold && !preset && $time < 300000);
    #10000;
    check("START latch armed once locked", ring_rn);

    $display("two hits, then a new range");
    fork pulse_start(); join_none
    stop_at(1700);
    stop_at(21700);
    wait_idle(200, idle);
    check("busy falls after the second hit", idle);
    check("first hit valid", valid0 && !error0);
    check("second hit valid", valid1 && !error1);
    check($sformatf("first code %0d", code0), code0 == expected_code(1700));
    check($sformatf("second code %0d", code1), code1 == expected_code(21700));
    #10000 fork pulse_start(); join_none
    stop_at(4050);
    #20000;
    check($sformatf("next range converts, code %0d", code0), valid0 && code0 == expected_code(4050));

    $display("a hit near the range end");
    wait_idle(200, idle);
    #10000 fork pulse_start(); join_none
    stop_at(101000);
    wait_idle(400, idle);
    check("busy falls at the range end", idle);
    check($sformatf("hit stored, code %0d", code0), valid0 && code0 == expected_code(101000));
    #10000 fork pulse_start(); join_none
    stop_at(300);
    #20000;
    check($sformatf("next range converts, code %0d", code0), valid0 && code0 == expected_code(300));

    $display("a hit past code 8191");
    wait_idle(200, idle);
    #10000 fork pulse_start(); join_none
    stop_at(102380);
    wait_idle(400, idle);
    check("busy falls after the dropped hit", idle);
    check("dropped hit not valid", !valid0);
    #10000 fork pulse_start(); join_none
    stop_at(12900);
    #20000;
    check($sformatf("next range converts, code %0d", code0), valid0 && code0 == expected_code(12900));

    check($sformatf("no unknown output after reset (%0d cycles)", unknowns), unknowns == 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  // Bound the run by simulated time
  initial begin
    #2000000;
    $display("FAIL  time limit of the testbench reached");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
