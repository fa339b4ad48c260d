// reg4_en: a 4-bit register with enable, the fixed design of `nudge map` (design review D6).
// q takes d on the rising edge of clk when en is 1 and keeps its value when en is 0.
// Plain Verilog-2005.
module reg4_en (
  input  wire       clk,
  input  wire       en,
  input  wire [3:0] d,
  output reg  [3:0] q
);
  always @(posedge clk)
    q <= en ? d : q;
endmodule
