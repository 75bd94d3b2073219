// Behavioural view of the orgel-split converter around its SAR control.

`timescale 1ns / 1ps

module orgel_split #(
    parameter real VCM_V          = 0.8,  // vcm_gen level, window 0.70 to 0.95 V
    parameter real RGOOD_DELAY_NS = 6.0,  // pwr_switch EN to RGOOD, 5.4 ns at ss_hot
    parameter real DECIDE_NS      = 10.0  // comparator strobe to output, 40 ns allowed
) (
    inout  wire        VDD,
    inout  wire        VSS,
    input  real        VREF,
    input  real        VIN,
    input  logic       CLK,
    input  logic       EN,
    output logic [9:0] D,
    output logic       DRDY
);

  // SUPPLIES AND ALWAYS-ON ENABLE
  logic powered;
  logic eni;

  assign powered = (VDD === 1'b1) && (VSS === 1'b0);
  assign eni     = powered && (EN === 1'b1);

  // POWER SWITCH
  // RGOOD rises a while after EN and falls with it at once; a shorter EN pulse never raises it.
  logic rgood;

  assign #(RGOOD_DELAY_NS, 0) rgood = eni;

  // SAR CONTROL
  // The flow builds sar_ctrl with its default WAKE_CYCLES, which sar_cosim sets too.
  logic       tpr;
  logic       smp;
  logic       den;
  logic [8:0] dm;
  logic [8:0] dc;
  logic       cclk;
  logic       cmp;
  logic [9:0] dout;
  logic       drdy;

  sar_ctrl ctrl (
      .clk  (CLK),
      .en   (eni),
      .rgood(rgood),
      .cmp  (cmp),
      .tpr  (tpr),
      .smp  (smp),
      .den  (den),
      .dm   (dm),
      .dc   (dc),
      .cclk (cclk),
      .dout (dout),
      .drdy (drdy)
  );

  // SAMPLE AND HOLD
  // TOP and VH open together on tpr's fall: both hold VCM, the plates hold VIN.
  real vin_held;
  real vh;

  always @(negedge tpr) begin
    vin_held = VIN;
    vh       = VCM_V;
  end

  // SPLIT-MSB DAC
  // Charge on TOP is kept from the hold, so TOP = VCM + sum w (plate - VIN) / 1024 with
  // main and copy plates of weights 256..1 and a dummy of 1 each; the main dummy stays at VSS,
  // the copy dummy at VREF.
  function automatic real top_plate();
    real plates;
    plates = VREF;
    for (int k = 0; k < 9; k++)
      plates += real'(1 << k) * ((dm[k] ? VREF : 0.0) + (dc[k] ? VREF : 0.0));
    return VCM_V + plates / 1024.0 - vin_held;
  endfunction

  // COMPARATOR
  // StrongARM decides on the strobe's rise and the SR latch holds it; ENI low resets the latch.
  logic decision;

  always @(posedge cclk or negedge eni)
    if (!eni) decision <= 1'b0;
    else decision <= (vh > top_plate());

  assign #(DECIDE_NS) cmp = decision;

  // OUTPUTS
  assign D    = powered ? dout : 'x;
  assign DRDY = powered ? drdy : 1'bx;

endmodule
