// Co-simulation wrapper of the conversion control
`timescale 1ps/1ps
module tdc_ctl_cosim #(
  parameter int N_OFFSET = 8
) (
  input  logic [0:22] din,
  output logic [0:34] dout
);

  tdc_ctl #(.N_OFFSET(N_OFFSET)) control (
    .clk(din[0]), .rst_n(din[1]), .run(din[2]), .hit(din[3]), .halt(din[4]),
    .strobe1(din[5]), .strobe2(din[6]), .x_b1(din[7]), .y_b1(din[8]),
    .x_low({din[10], din[9]}), .y_low({din[12], din[11]}),
    .phase({din[16], din[15], din[14], din[13]}),
    .laps({din[19], din[18], din[17]}), .pattern({din[22], din[21], din[20]}),
    .ring_rn(dout[0]), .stop_clr(dout[1]), .fine_clr(dout[2]), .count_rn(dout[3]),
    .code0(dout[4:16]),
    .code1(dout[17:29]),
    .valid0(dout[30]), .valid1(dout[31]), .error0(dout[32]), .error1(dout[33]), .busy(dout[34])
  );

endmodule
