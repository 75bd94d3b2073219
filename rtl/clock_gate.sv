// Glitch-free clock gate: a latch open while the clock is low, then an AND.

module clock_gate (
    input  logic clk,
    input  logic enable,  // taken while clk is low, for the next rising edge
    output logic gated
);

`ifdef SYNTHESIS
  // The kit's integrated clock gate, so that OpenSTA checks the enable against the clock.
  sky130_fd_sc_hd__dlclkp_1 cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_low;

  always_latch if (!clk) enable_low = enable;

  assign gated = clk & enable_low;
`endif

endmodule
