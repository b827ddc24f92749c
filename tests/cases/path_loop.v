// Two NAND2 gates in a loop between the flops.
module path (clk, data_in, side_a, data_out);
  input clk;
  input data_in;
  input side_a;
  output data_out;
  wire launch_qn;
  wire left;
  wire right;
  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(data_in), .QN(launch_qn));
  NAND2xp33_ASAP7_75t_R first (.A(launch_qn), .B(right), .Y(left));
  NAND2xp33_ASAP7_75t_R second (.A(left), .B(side_a), .Y(right));
  DFFHQNx1_ASAP7_75t_R capture (.CLK(clk), .D(right), .QN(data_out));
endmodule
