// Four-bit counter with a synchronous enable that each corner's cell kinds are mapped to.
`ifdef POSEDGE_FLOP
  `define CLOCKED
`elsif NEGEDGE_FLOP
  `define CLOCKED
`elsif LATCH
  `define CLOCKED
`elsif CLOCK_GATE
  `define CLOCKED
`endif

module counter (
`ifdef CLOCKED
  input            clk,
`endif
`ifndef POSEDGE_FLOP
  input      [3:0] count,       // state held outside when the corner has no positive-edge flop
`endif
`ifdef NEGEDGE_FLOP
  output reg [3:0] count_fall,  // count_next taken on the falling edge
`endif
`ifdef LATCH
  output     [3:0] count_held,  // count_next passed while clk is high
`endif
`ifdef CLOCK_GATE
  input            take,
  output reg [3:0] count_taken, // count_next taken on a rising edge with take high
`endif
  input            enable,
  output     [3:0] count_next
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

`ifdef NEGEDGE_FLOP
  // NEGATIVE-EDGE FLOP
  always @(negedge clk)
    count_fall <= count_next;
`endif

`ifdef LATCH
  // HIGH LATCH
  // The latch is placed as a Yosys cell because this Yosys warns on every inferred latch, always_latch included.
  \$dlatch #(.WIDTH(4), .EN_POLARITY(1'b1)) held (.EN(clk), .D(count_next), .Q(count_held));
`endif

`ifdef CLOCK_GATE
  // GATED REGISTER
  // The enable stays a register enable here; clockgate moves it into an ICGx2 in front of the register's clock.
  always @(posedge clk)
    if (take)
      count_taken <= count_next;
`endif

endmodule
