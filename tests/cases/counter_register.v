// A 4-bit counter with an enable beside a 4-bit register, with no reset.
module counter_register (
  input  wire       clk,
  input  wire       enable,
  input  wire [3:0] d,
  output reg  [3:0] count,
  output reg  [3:0] q
);

  always @(posedge clk) begin
    if (enable)
      count <= count + 4'd1;
    q <= d;
  end

endmodule
