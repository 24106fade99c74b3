// Co-simulation wrapper of the conversion control
`timescale 1ps/1ps
module tdc_ctl_cosim #(
  // N_offset in LSB: the fixed part of the code that the input paths and the fine count's zero leave.
  // Set from the whole-circuit runs at tt on the schematic: with N_offset = 8, conv_0p3 gave code 11
  // against 24 and conv_12p9 gave 1019 against 1032, both 13 LSB low, so N_offset = 8 - 13 = -5. Those
  // runs started the DLL with an empty replica line. From the settled loop, conv_0p3 gives 34 against 24
  // with N_offset = -5 at tt (CI run of this landing), so the 0.3 ns row reads 10 LSB high. Of the fixed
  // part, the input paths gave -0.9 LSB (review_r5 at tt) before the edge-accepting STOP gate, and +0.7 LSB
  // with that gate and the line then read from P1 to P5; the rest is not split further (the residue sweep
  // with the real rings, review_r3, reads no whole-LSB offset).
  parameter int N_OFFSET = -5,
  // A whole-circuit bench starts the DLL at its lock in the band that its own search found, so the
  // control's band search is taken as done with that band; -1 runs the search from reset
  parameter int START_BAND = -1
) (
  input  logic [0:23] din,
  // Two output words: ngspice's Icarus shim masks a port's bits in a 32-bit word and spins
  // forever on a wider one, so no port is wider than 32 bits
  output logic [0:16] dout_a,
  output logic [0:22] dout_b
);

  tdc_ctl #(.N_OFFSET(N_OFFSET)) control (
    .clk(din[0]), .rst_n(din[1]), .run(din[2]), .hit(din[3]), .halt(din[4]),
    .strobe1(din[5]), .strobe2(din[6]), .x_b1(din[7]), .y_b1(din[8]),
    .x_low({din[10], din[9]}), .y_low({din[12], din[11]}),
    .phase({din[16], din[15], din[14], din[13]}),
    .laps({din[19], din[18], din[17]}), .pattern({din[22], din[21], din[20]}), .line_short(din[23]),
    .ring_rn(dout_a[0]), .stop_clr(dout_a[1]), .fine_clr(dout_a[2]), .count_rn(dout_a[3]),
    .code0(dout_a[4:16]),
    .code1(dout_b[0:12]),
    .valid0(dout_b[13]), .valid1(dout_b[14]), .error0(dout_b[15]), .error1(dout_b[16]), .busy(dout_b[17]),
    .band({dout_b[19], dout_b[18]}), .hold(dout_b[20]), .preset(dout_b[21]), .locked(dout_b[22])
  );

  // Take the search as done
  initial
    if (START_BAND >= 0) begin
      force control.band = 2'(START_BAND);
      force control.hold = 1'b0;
      force control.preset = 1'b0;
      force control.locked = 1'b1;
    end

endmodule
