// one_stage: two registers in a row, so one path runs from the first flip-flop through one
// inverter (the QN output's) into the second. Plain Verilog-2005.
module one_stage (
  input  wire clk,
  input  wire d,
  output wire q
);
  reg first, second;
  always @(posedge clk) begin
    first <= d;
    second <= first;
  end
  assign q = second;
endmodule
