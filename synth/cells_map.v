// Yosys internal gates to the corner's own INVx1 and NAND2xp33 cells.
module \$_NAND_ (A, B, Y);
  input  A;
  input  B;
  output Y;

  NAND2xp33_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (A, Y);
  input  A;
  output Y;

  INVx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
