// The path of sta/path.v with the capture flop clocked from a tied input, so it never takes the launched value.
module path (clk, data_in, side_a, side_b, data_out);
  input clk;
  input data_in;
  input side_a;
  input side_b;
  output data_out;

  wire launch_qn;
  wire middle;
  wire capture_d;

  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(data_in), .QN(launch_qn));
  NAND2xp33_ASAP7_75t_R first (.A(launch_qn), .B(side_a), .Y(middle));
  NAND2xp33_ASAP7_75t_R second (.A(middle), .B(side_b), .Y(capture_d));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(side_b), .D(capture_d), .QN(data_out));
endmodule
