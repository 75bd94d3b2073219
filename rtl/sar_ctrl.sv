// Successive-approximation control for the split-MSB capacitor DAC.

module sar_ctrl #(
    parameter int WAKE_CYCLES = 8  // extra sampling cycles of the first conversion after reset
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rgood,
    input  logic       cmp,    // 1: VH above TOP, the input is above the trial level
    output logic       tpr,    // top plate and hold node to VCM
    output logic       smp,    // bottom plates track VIN
    output logic       den,    // reference drivers enabled
    output logic [8:0] dm,     // main plate k at VREF
    output logic [8:0] dc,     // copy plate k at VREF
    output logic       cclk,   // comparator strobe, high to evaluate
    output logic [9:0] dout,
    output logic       drdy
);

  localparam logic [3:0] LAST = 4'd12;

  // RESET SYNCHRONISER
  // Asserted at once while the enable or the gated rail is low, released by clk through two flops.
  logic arst_n;
  logic [1:0] sync;
  logic rst_n;

  assign arst_n = en & rgood;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign rst_n = sync[1];

  // CYCLE COUNTER
  logic [3:0] phase;
  logic [3:0] wake_left;
  logic       hold_wake;

  assign hold_wake = (phase == 4'd0) && (wake_left != 4'd0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= LAST;
      wake_left <= 4'(WAKE_CYCLES);
    end else if (hold_wake) begin
      wake_left <= wake_left - 4'd1;
    end else begin
      phase <= (phase == LAST) ? 4'd0 : phase + 4'd1;
    end

  // SAMPLING WINDOW
  // tpr rises and den falls on the rising edge into cycle 12; smp rises on its falling edge.
  // tpr falls on the falling edge of cycle 1, the sampling instant, and smp falls on the rising
  // edge of cycle 2 as the drivers take the plates. Each output combines one rising-edge and
  // one falling-edge flop that never change together, so neither glitches.
  logic track_rise;
  logic track_fall;
  logic held_fall;
  logic [3:0] next_phase;

  assign next_phase = hold_wake ? phase : ((phase == LAST) ? 4'd0 : phase + 4'd1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) track_rise <= 1'b0;
    else track_rise <= (next_phase == LAST) || (next_phase == 4'd0) || (next_phase == 4'd1);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      track_fall <= 1'b0;
      held_fall  <= 1'b0;
    end else begin
      track_fall <= track_rise;
      held_fall  <= (phase == 4'd1);
    end

  assign tpr = track_rise & ~held_fall;
  assign smp = track_rise & track_fall;

  // SUCCESSIVE APPROXIMATION
  // The decision strobed in cycle p (2..11) is bit 11-p. Up sets main plate b-1 to VREF, down
  // takes copy plate b-1 to VSS. den is high in cycles 2..11 alone. dm and dc take their start
  // values on the rising edge into cycle 1, while den is low and the plates still track, so no
  // driver sees a stale bit when den rises and the data buffers settle away from the hold edge.
  // dm holds bits 9..1 of the code by then, since only an up decision sets a main plate, so no
  // code register is kept: the output register takes dm and the last decision.
  logic [3:0] bit_index;

  assign bit_index = 4'd11 - phase;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      den  <= 1'b0;
      dm   <= '0;
      dc   <= '0;
      dout <= '0;
      drdy <= 1'b0;
    end else begin
      drdy <= 1'b0;
      if (next_phase == 4'd1) begin
        dm <= '0;
        dc <= '1;
      end else if (next_phase == 4'd2) begin
        den <= 1'b1;
      end else if (phase >= 4'd2 && phase <= 4'd11) begin
        if (bit_index != 4'd0) begin
          if (cmp) dm[bit_index-4'd1] <= 1'b1;
          else dc[bit_index-4'd1] <= 1'b0;
        end
        if (phase == 4'd11) begin
          den  <= 1'b0;
          dout <= {dm, cmp};
          drdy <= 1'b1;
        end
      end
    end

  // COMPARATOR STROBE
  // den changes only on rising edges, while clk is high, so the low phase gates cleanly.
  assign cclk = den & ~clk;

endmodule
