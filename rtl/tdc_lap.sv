// Upper lap count of one counter
`timescale 1ps/1ps
module tdc_lap (
  input  logic       b1,
  input  logic       clear_n,
  input  logic       strobe1,
  input  logic       strobe2,
  output logic [6:0] count,
  output logic [6:0] count_s1,
  output logic [6:0] count_s2
);

  // Count b1 falling edges (every fourth lap)
  always_ff @(negedge b1 or negedge clear_n)
    if (!clear_n) count <= '0;
    else          count <= count + 7'd1;

  // Capture on both strobes
  always_ff @(posedge strobe1 or negedge clear_n)
    if (!clear_n) count_s1 <= '0;
    else          count_s1 <= count;

  always_ff @(posedge strobe2 or negedge clear_n)
    if (!clear_n) count_s2 <= '0;
    else          count_s2 <= count;

endmodule
