// A path whose second cell statement cannot be read.
module path (clk, data_in, side_a, data_out);
  input clk;
  input data_in;
  input side_a;
  output data_out;
  wire launch_qn;
  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(data_in), .QN(launch_qn));
  NAND2xp33_ASAP7_75t_R first (.A(launch_qn) .B(side_a), .Y(data_out));
endmodule
