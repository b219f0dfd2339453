`timescale 1ps/1ps

// bench-side top of the temperature-drift runs: cam_ctrl unchanged, its code replaced by CODE (0 to 15) once calibration has ended
module cam_ctrl_code_cosim #(
  parameter int CODE = -1
) (
  input  logic [4:0] din,
  output logic [8:0] dout
);

  logic [8:0] control_out;
  logic       calibrated;

  cam_ctrl_cosim control (.din(din), .dout(control_out));

  // ready drops in the first clock of a write, so the first rise is kept until reset
  always_ff @(posedge din[0] or negedge din[1])
    if (!din[1])              calibrated <= 1'b0;
    else if (control_out[7])  calibrated <= 1'b1;

  assign dout = (CODE >= 0 && CODE <= 15 && (calibrated || control_out[7]))
                ? {control_out[8:7], 4'(CODE), control_out[2:0]}
                : control_out;

endmodule
