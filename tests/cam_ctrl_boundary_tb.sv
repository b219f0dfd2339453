`timescale 1ps/1ps

module cam_ctrl_boundary_tb;

  localparam int PERIOD = 8000;
  localparam int CALIBRATION_LIMIT = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       boundary = 1'b1;
  logic       rflag = 1'b0;
  logic [8:0] dout;
  logic [3:0] code;
  logic       ready;

  cam_ctrl_boundary_cosim dut (.din({boundary, rflag, 1'b0, 1'b0, rst_n, clk}), .dout(dout));

  assign code  = dout[6:3];
  assign ready = dout[7];

  always #(PERIOD / 2) clk = ~clk;

  // replica too early up to its own code, so R is that code
  int replica;

  always @(posedge dout[1]) begin
    #200 rflag = 1'b0;
    #1800 rflag = code <= replica;
  end

  int errors = 0;
  int checks = 0;

  task automatic expect_code(int expected, string phase);
    checks++;
    if (code !== 4'(expected)) begin
      errors++;
      $display("error: %s: code %0d, expected %0d", phase, code, expected);
    end
  endtask

  task automatic calibrate(string phase);
    int cycles = 0;
    rst_n = 1'b0;
    #(PERIOD);
    rst_n = 1'b1;
    // boundary is high from reset, so the probes must still be the logic's own
    repeat (4) @(posedge clk);
    #1000 expect_code(8, {phase, ", first probe"});
    while (!ready && cycles < CALIBRATION_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    if (!ready) $fatal(1, "%s: calibration did not end", phase);
    #1000;
  endtask

  initial begin
    if (!$value$plusargs("replica=%d", replica)) $fatal(1, "boundary bench: no +replica=CODE");
    repeat (2) begin
      boundary = 1'b1;
      calibrate("after reset");
      expect_code(replica + 1 > 15 ? 15 : replica + 1, "boundary high");
      boundary = 1'b0;
      #1000 expect_code(replica + 3 > 15 ? 15 : replica + 3, "boundary low");
      repeat (3) @(posedge clk);
      boundary = 1'b1;
      #1000 expect_code(replica + 1 > 15 ? 15 : replica + 1, "boundary high again");
    end
    $display("boundary bench done: %0d checks, %0d errors", checks, errors);
    $finish;
  end

endmodule
