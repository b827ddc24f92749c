// Four-bit counter with a synchronous enable that each corner's cell kinds are mapped to.
module counter (
`ifdef POSEDGE_FLOP
  input        clk,
`else
  input  [3:0] count,       // state held outside when the corner has no flop
`endif
  input        enable,
  output [3:0] count_next
);

`ifdef POSEDGE_FLOP
  reg [3:0] count;
`endif

  // NEXT STATE
  assign count_next = enable ? count + 4'd1 : count;

`ifdef POSEDGE_FLOP
  // POSITIVE-EDGE FLOP
  always @(posedge clk)
    count <= count_next;
`endif

endmodule
