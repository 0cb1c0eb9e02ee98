// Flops, a bank with a common enable and an optional latch for the mapping check.
module mapping_top (
  input  wire       clk,
  input  wire       enable,
  input  wire       gate,
  input  wire [3:0] d,
  output wire [3:0] q_free_n,
  output wire [3:0] q_held,
  output wire       q_latch
);

  reg [3:0] free;   // loaded every cycle
  reg [3:0] held;   // loaded while enable is asserted

  // FLOPS
  // The free bank is read inverted, so a QN-only flop needs no inverter.
  always @(posedge clk)
    free <= d;

  assign q_free_n = ~free;

  // ENABLED BANK
  always @(posedge clk)
    if (enable)
      held <= d;

  assign q_held = held;

  // LATCH
`ifdef LATCH
  reg latched;

  always @*
    if (gate)
      latched = d[0] ^ d[1];

  assign q_latch = latched;
`else
  assign q_latch = 1'b0;
`endif

endmodule
