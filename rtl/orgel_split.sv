// Behavioural view of the orgel-split converter around its SAR control.

`timescale 1ns / 1ps

module orgel_split #(
    parameter real VCM_V          = 0.8,   // vcm_gen level, window 0.70 to 0.95 V
    parameter real RGOOD_DELAY_NS = 6.5,   // pwr_switch EN to RGOOD, 8.7 ns at ss_hot
    parameter real FILTER_NS      = 52.0,  // pwr_switch EN low to ENB, 44 to 84 ns over corners
    parameter real PARK_NS        = 22.0,  // pwr_switch ENB to ENI falling, 19 to 36 ns
    parameter real DECIDE_NS      = 10.0   // comparator strobe to output, 40 ns allowed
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

  // SUPPLIES AND ALWAYS-ON ENABLES
  // ENB rises once EN has been low for FILTER_NS, so a shorter runt never reaches it; it closes
  // the top-plate switches and resets the logic. ENI falls PARK_NS later, whatever EN does
  // meanwhile, and parks the plates. The power switch latches ENB: once risen it stays high until
  // EN is back and ENI has fallen, so every ENB pulse is a whole power-down. ENI returns when ENB
  // falls. The delays are inertial, as the power switch's RC stages.
  logic powered;
  logic enb_set;
  logic enb;
  logic enb_parked;
  logic eni;

  assign powered = (VDD === 1'b1) && (VSS === 1'b0);
  assign #(FILTER_NS, 0) enb_set = !(powered && (EN === 1'b1));
  assign #(PARK_NS, 0) enb_parked = enb;
  assign eni = powered && !enb_parked;

  always @(enb_set or enb_parked)
    if (enb_set) enb = 1'b1;
    else if (enb_parked) enb = 1'b0;

  // POWER SWITCH
  // RGOOD rises a while after ENI and falls with it at once.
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
      .en   (!enb),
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
  // TOP and VH open together on tpr's fall: both hold VCM, the plates hold VIN. ENB closes the
  // same switches, which takes TOP back to VCM whatever the plates hold.
  real vin_held;
  real vh;

  always @(negedge tpr) begin
    vin_held = VIN;
    vh       = VCM_V;
  end

  always @(posedge enb) vin_held = plate_sum() / 1024.0;

  // SPLIT-MSB DAC
  // Charge on TOP is kept from the hold, so TOP = VCM + sum w (plate - VIN) / 1024 with
  // main and copy plates of weights 256..1 and a dummy of 1 each; the main dummy stays at VSS,
  // the copy dummy at VREF.
  function automatic real plate_sum();
    real plates;
    plates = VREF;
    for (int k = 0; k < 9; k++)
      plates += real'(1 << k) * ((dm[k] ? VREF : 0.0) + (dc[k] ? VREF : 0.0));
    return plates;
  endfunction

  function automatic real top_plate();
    return VCM_V + plate_sum() / 1024.0 - vin_held;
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
