// A path with a cell that no description knows.
module path (clk, data_in, data_out);
  input clk;
  input data_in;
  output data_out;
  nokit_DFF_R launch (.CLK(clk), .D(data_in), .QN(data_out));
endmodule
