// A path whose NAND2 leaves its B pin unconnected.
module path (clk, data_in, data_out);
  input clk;
  input data_in;
  output data_out;
  wire launch_qn;
  DFFHQNx1_ASAP7_75t_R launch (.CLK(clk), .D(data_in), .QN(launch_qn));
  NAND2xp33_ASAP7_75t_R first (.A(launch_qn), .Y(data_out));
endmodule
