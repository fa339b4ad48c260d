// chain8: two chains of eight stages of the written INVx1 and NAND2xp5, each between two DFFHQNx1,
// paths that are not the gate's, for the choice of the written input capacitance. en holds each
// NAND2xp5 open; the chains enter the NAND2xp5 on opposite pins.
module chain8 (
  input  wire       clk,
  input  wire [1:0] d,
  input  wire       en,
  output wire [1:0] q
);
  wire [1:0] launch_qn;
  wire [7:0] a, b;

  DFFHQNx1_ASAP7_75t_R launch_a (.CLK(clk), .D(d[0]), .QN(launch_qn[0]));
  INVx1_ASAP7_75t_R    a0 (.A(launch_qn[0]), .Y(a[0]));
  NAND2xp5_ASAP7_75t_R a1 (.A(a[0]), .B(en), .Y(a[1]));
  INVx1_ASAP7_75t_R    a2 (.A(a[1]), .Y(a[2]));
  NAND2xp5_ASAP7_75t_R a3 (.A(a[2]), .B(en), .Y(a[3]));
  INVx1_ASAP7_75t_R    a4 (.A(a[3]), .Y(a[4]));
  NAND2xp5_ASAP7_75t_R a5 (.A(a[4]), .B(en), .Y(a[5]));
  INVx1_ASAP7_75t_R    a6 (.A(a[5]), .Y(a[6]));
  NAND2xp5_ASAP7_75t_R a7 (.A(a[6]), .B(en), .Y(a[7]));
  DFFHQNx1_ASAP7_75t_R capture_a (.CLK(clk), .D(a[7]), .QN(q[0]));

  DFFHQNx1_ASAP7_75t_R launch_b (.CLK(clk), .D(d[1]), .QN(launch_qn[1]));
  NAND2xp5_ASAP7_75t_R b0 (.A(en), .B(launch_qn[1]), .Y(b[0]));
  INVx1_ASAP7_75t_R    b1 (.A(b[0]), .Y(b[1]));
  NAND2xp5_ASAP7_75t_R b2 (.A(en), .B(b[1]), .Y(b[2]));
  INVx1_ASAP7_75t_R    b3 (.A(b[2]), .Y(b[3]));
  NAND2xp5_ASAP7_75t_R b4 (.A(en), .B(b[3]), .Y(b[4]));
  INVx1_ASAP7_75t_R    b5 (.A(b[4]), .Y(b[5]));
  NAND2xp5_ASAP7_75t_R b6 (.A(en), .B(b[5]), .Y(b[6]));
  INVx1_ASAP7_75t_R    b7 (.A(b[6]), .Y(b[7]));
  DFFHQNx1_ASAP7_75t_R capture_b (.CLK(clk), .D(b[7]), .QN(q[1]));
endmodule
