// Gated clock into a flop, a transparent latch and a second flop, for the timed-path check.
module timed_path (clk, ena, d, qn);
  input clk;
  input ena;
  input d;
  output qn;

  wire gclk;
  wire launch_qn;
  wire latch_q;

  // ENA is a port held high in the testbench, not a constant here. With ENA at 1, OpenSTA
  // disables the ICG's unconditional CLK to GCLK arc because the conditional
  // combinational_fall arc is enabled, and GCLK rising would then not be timed.
  ICGx2_ASAP7_75t_R gate (.CLK(clk), .ENA(ena), .SE(1'b0), .GCLK(gclk));

  DFFHQNx1_ASAP7_75t_R launch (.CLK(gclk), .D(d), .QN(launch_qn));

  // With CLK tied high OpenSTA times D to Q and leaves the slew at latch/Q at zero, so
  // only a timing check pin may follow the latch.
  DHLx2_ASAP7_75t_R latch (.CLK(1'b1), .D(launch_qn), .Q(latch_q));

  DFFHQNx1_ASAP7_75t_R capture (.CLK(gclk), .D(latch_q), .QN(qn));
endmodule
