// Two inverters, one for each lookup point of the hand check.
module inverters (near_in, far_in, near_out, far_out);
  input near_in;
  input far_in;
  output near_out;
  output far_out;

  INVx1_ASAP7_75t_R near (.A(near_in), .Y(near_out));
  INVx1_ASAP7_75t_R far (.A(far_in), .Y(far_out));
endmodule
