// Buffer whose only net is declared implicitly, so Yosys warns on reading it.
module implicit_wire (input a, output y);
  assign middle = a;
  assign y = middle;
endmodule
