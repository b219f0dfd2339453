`timescale 1ps/1ps

module cam_ctrl_cosim (
  input  logic [4:0] din,
  output logic [8:0] dout
);

  cam_ctrl control (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .search   (din[2]),
    .write    (din[3]),
    .rflag    (din[4]),
    .rst      (dout[0]),
    .req      (dout[1]),
    .we       (dout[2]),
    .code     (dout[6:3]),
    .ready    (dout[7]),
    .cal_fail (dout[8])
  );

endmodule
