`timescale 1ps/1ps

// bench-side replica that disagrees with itself: alternate searches at split_code, from the first,
// read the other way, up to flips of them
module replica_split (
  input  logic       req,
  input  logic [3:0] code,
  input  logic [3:0] split_code,
  input  int         flips,
  input  logic       flag_in,
  output logic       flag_out
);

  int   searches = 0;
  logic flip = 1'b0;

  always @(posedge req) begin
    flip = 1'b0;
    if (code === split_code) begin
      flip = searches % 2 == 0 && searches / 2 < flips;
      searches++;
    end
  end

  assign flag_out = flag_in ^ flip;

endmodule
