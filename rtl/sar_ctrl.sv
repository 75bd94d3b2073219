// Successive-approximation control for the split-MSB capacitor DAC.

module sar_ctrl #(
    parameter int WAKE_CYCLES = 3  // extra sampling cycles of the first conversion after reset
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

  localparam int LAST = 12;
  localparam int WAKE_BITS = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES + 1) : 1;

  // Cycle p of a conversion in Gray code, so that the counter moves one flop a cycle and two
  // on the step from 12 back to 0.
  function automatic logic [3:0] cycle(input int p);
    cycle = 4'(p ^ (p >> 1));
  endfunction

  // CYCLE COUNTER
  // The counter and the two falling-edge flops run on the free clock. Every other register
  // sits behind a clock gate that opens only for the edges where one of its flops may move.
  // Synthesis keeps this encoding rather than recoding the counter as a one-hot state machine
  // of thirteen flops.
  (* fsm_encoding = "none" *) logic [3:0] phase;
  logic [3:0] next_phase;
  logic [WAKE_BITS-1:0] wake_left;
  logic hold_wake;
  logic rst_n;

  assign hold_wake = (phase == cycle(0)) && (wake_left != '0);

  // The three unused codes lead to cycle 0.
  always_comb begin
    next_phase = cycle(0);
    for (int p = 0; p < LAST; p++)
      if (phase == cycle(p)) next_phase = cycle(p + 1);
    if (hold_wake) next_phase = phase;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= cycle(LAST);
    else phase <= next_phase;

  // RESET SYNCHRONISER AND WAKE COUNT
  // Reset is asserted at once while the enable or the gated rail is low and released by two
  // flops. Their gate is open while reset is held and then only to count down the wake cycles.
  // Its enable moves asynchronously only as reset is asserted, while every flop behind the
  // gate is held in reset, so a short gated pulse there is harmless.
  logic arst_n;
  logic [1:0] sync;
  logic start_clk;

  assign arst_n = en & rgood;
  assign rst_n  = sync[1];

  clock_gate start_gate (
      .clk   (clk),
      .enable(!rst_n || hold_wake),
      .gated (start_clk)
  );

  always_ff @(posedge start_clk or negedge arst_n)
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  always_ff @(posedge start_clk or negedge rst_n)
    if (!rst_n) wake_left <= WAKE_BITS'(WAKE_CYCLES);
    else wake_left <= wake_left - 1'b1;

  // SAMPLING WINDOW
  // tpr rises and den falls on the rising edge into cycle 12; smp rises on its falling edge.
  // tpr falls on the falling edge of cycle 1, the sampling instant, and smp falls on the rising
  // edge of cycle 2 as the drivers take the plates. Each output combines one rising-edge and
  // one falling-edge flop that never change together, so neither glitches. The rising-edge
  // flops move only on the edges out of cycles 1, 11 and 12.
  // tpr is high in reset: TOP and VH then sit on VCM from the wake on and charge with it, so
  // the first sampling does not begin by dumping them, discharged, onto VCM.
  logic track_rise;
  logic track_fall;
  logic held_fall;
  logic control_clk;

  clock_gate control_gate (
      .clk   (clk),
      .enable((phase == cycle(1)) || (phase == cycle(11)) || (phase == cycle(LAST))),
      .gated (control_clk)
  );

  always_ff @(posedge control_clk or negedge rst_n)
    if (!rst_n) begin
      track_rise <= 1'b1;
      den        <= 1'b0;
      drdy       <= 1'b0;
    end else begin
      track_rise <= (phase != cycle(1));
      den        <= (phase == cycle(1));
      drdy       <= (phase == cycle(11));
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      track_fall <= 1'b0;
      held_fall  <= 1'b0;
    end else begin
      track_fall <= track_rise;
      held_fall  <= (phase == cycle(1));
    end

  assign tpr = track_rise & ~held_fall;
  assign smp = track_rise & track_fall;

  // SUCCESSIVE APPROXIMATION
  // The decision strobed in cycle p (2..11) is bit 11-p, so plate k is decided in cycle 10-k.
  // Up sets main plate k to VREF, down takes copy plate k to VSS. dm and dc take their start
  // values on the rising edge into cycle 1, while den is low and the plates still track, so no
  // driver sees a stale bit when den rises.
  //
  // Each plate's two flops are clocked on that edge and on the edge of their own decision
  // alone, so they need no hold path: on the decision edge they still hold their start values.
  // A gate for each group of three plates opens on the four edges its plates need, and the
  // plates' own gates hang from it, so that they see the clock only then.
  logic start;

  assign start = (phase == cycle(0)) && !hold_wake;

  for (genvar g = 0; g < 3; g++) begin : plate_group
    localparam int LOW = 3 * g;  // lowest plate of the group

    logic group_clk;

    clock_gate group_gate (
        .clk   (clk),
        .enable(start || (phase == cycle(10 - LOW)) || (phase == cycle(9 - LOW))
                || (phase == cycle(8 - LOW))),
        .gated (group_clk)
    );

    for (genvar i = 0; i < 3; i++) begin : plate
      localparam int K = LOW + i;  // plate index

      logic plate_clk;
      logic main;
      logic copy;

      clock_gate plate_gate (
          .clk   (group_clk),
          .enable(start || (phase == cycle(10 - K))),
          .gated (plate_clk)
      );

      always_ff @(posedge plate_clk or negedge rst_n)
        if (!rst_n) begin
          main <= 1'b0;
          copy <= 1'b0;
        end else begin
          main <= cmp && !start;
          copy <= cmp || start;
        end

      assign dm[K] = main;
      assign dc[K] = copy;
    end
  end

  // CODE
  // dm holds bits 9..1 of the code by cycle 11, since only an up decision sets a main plate,
  // so the output register takes dm and the last decision. Its gate hangs from the control
  // gate, which is open on the edge out of cycle 11 too.
  logic code_clk;

  clock_gate code_gate (
      .clk   (control_clk),
      .enable(phase == cycle(11)),
      .gated (code_clk)
  );

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n) dout <= '0;
    else dout <= {dm, cmp};

  // COMPARATOR STROBE
  // den changes only on rising edges, while clk is high, so the low phase gates cleanly.
  assign cclk = den & ~clk;

endmodule
