`timescale 1ps/1ps

// bench-side top of the lookup and mismatch runs: cam_ctrl unchanged, its code set to R + 1 while boundary is high after calibration
module cam_ctrl_boundary_cosim (
  input  logic [5:0] din,
  output logic [8:0] dout
);

  logic [8:0] control_out;
  logic [4:0] next_code;
  logic       boundary;

  cam_ctrl_cosim control (.din(din[4:0]), .dout(control_out));

  // R is read from the logic's own result register, so no copy of the search can drift from it
  assign next_code = {1'b0, control.control.best} + 5'd1;
  assign boundary  = din[5] && control.control.calibrated;

  assign dout = boundary
                ? {control_out[8:7], next_code[4] ? 4'd15 : next_code[3:0], control_out[2:0]}
                : control_out;

endmodule
