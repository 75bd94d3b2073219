// Wrapper of sar_ctrl for ngspice's d_cosim, with one input and one output vector.

module sar_cosim (
    input  logic [3:0]  din,   // {cmp, rgood, enb, clk}
    output logic [31:0] dout   // {drdy, dout[9:0], dc[8:0], dm[8:0], den, smp, tpr}
);

  // The strobe is left out: ngspice's Verilator shim reads at most 32 output bits, and cclk is
  // den & ~clk, which adc_top builds from the same signals with a kit gate.
  logic cclk_unused;

  // The reset follows ENB, the power switch's filtered enable that also closes the top-plate
  // switches, so an EN-low pulse long enough to close them aborts the conversion.

  sar_ctrl ctrl (
      .clk  (din[0]),
      .en   (~din[1]),
      .rgood(din[2]),
      .cmp  (din[3]),
      .tpr  (dout[0]),
      .smp  (dout[1]),
      .den  (dout[2]),
      .dm   (dout[11:3]),
      .dc   (dout[20:12]),
      .cclk (cclk_unused),
      .dout (dout[30:21]),
      .drdy (dout[31])
  );

endmodule
