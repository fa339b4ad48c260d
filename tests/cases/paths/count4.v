// count4: a 4-bit counter with enable, a design that is not the gate's, for the choice of the
// written input capacitance. Plain Verilog-2005.
module count4 (
  input  wire       clk,
  input  wire       en,
  output reg  [3:0] q
);
  always @(posedge clk)
    if (en)
      q <= q + 4'd1;
endmodule
