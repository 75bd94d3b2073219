// Reset test of sar_ctrl: from unknown and from random states every output is known after reset.

`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  // CLOCK
  localparam real PERIOD_NS = 1000.0 / 2.6;
  localparam real HALF_NS = PERIOD_NS / 2.0;
  localparam real RGOOD_NS = 6.0;  // EN to RGOOD
  localparam real DECIDE_NS = 10.0;  // strobe to comparator output
  localparam int RANDOM_STARTS = 16;
  localparam int TRACE_EDGES = 26;  // past the first code for WAKE_CYCLES up to 8
  localparam int OUTPUTS = 33;

  // DEVICE, NO INITIAL VALUES
  logic       clk;
  logic       en;
  logic       rgood;
  logic       cmp;
  logic       tpr;
  logic       smp;
  logic       den;
  logic [8:0] dm;
  logic [8:0] dc;
  logic       cclk;
  logic [9:0] dout;
  logic       drdy;

  sar_ctrl dut (
      .clk  (clk),
      .en   (en),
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

  logic [OUTPUTS-1:0] outputs;
  assign outputs = {tpr, smp, den, dm, dc, cclk, dout, drdy};

  // CLOCK THAT CAN STOP
  // The clock keeps its level while stopped and restarts on its half-period grid.
  logic clock_on;

  initial begin
    clk = 1'b0;
    clock_on = 1'b1;
    forever begin
      #(HALF_NS);
      if (clock_on) clk = ~clk;
    end
  end

  // COMPARATOR
  // A seeded decision after each strobe; the seed restarts for each start so traces compare.
  integer cmp_seed;

  always @(posedge cclk) cmp <= #(DECIDE_NS) $random(cmp_seed);

  // UNKNOWN OUTPUTS
  // Looked at after every change of an input and every 40 ns, once reset has been asserted.
  logic [OUTPUTS-1:0] unknown = '0;
  bit armed = 1'b0;
  int looks = 0;

  task automatic look();
    if (armed) begin
      looks++;
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          if (!unknown[i]) $display("unknown output bit %0d at %0.3f ns", i, $realtime);
          unknown[i] = 1'b1;
        end
    end
  endtask

  always @(clk, en, rgood) begin
    #0.001;
    look();
  end

  always #40 look();

  // RANDOM STATE
  // Every register of sar_ctrl takes a seeded random value, as on a rail that comes up unreset.
  integer state_seed = 1;

  task automatic scramble();
    dut.sync       = $random(state_seed);
    dut.phase      = $random(state_seed);
    dut.wake_left  = $random(state_seed);
    dut.track_rise = $random(state_seed);
    dut.track_fall = $random(state_seed);
    dut.held_fall  = $random(state_seed);
    dut.den        = $random(state_seed);
    {dut.plate_group[0].plate[0].main, dut.plate_group[0].plate[0].copy} = $random(state_seed);
    {dut.plate_group[0].plate[1].main, dut.plate_group[0].plate[1].copy} = $random(state_seed);
    {dut.plate_group[0].plate[2].main, dut.plate_group[0].plate[2].copy} = $random(state_seed);
    {dut.plate_group[1].plate[0].main, dut.plate_group[1].plate[0].copy} = $random(state_seed);
    {dut.plate_group[1].plate[1].main, dut.plate_group[1].plate[1].copy} = $random(state_seed);
    {dut.plate_group[1].plate[2].main, dut.plate_group[1].plate[2].copy} = $random(state_seed);
    {dut.plate_group[2].plate[0].main, dut.plate_group[2].plate[0].copy} = $random(state_seed);
    {dut.plate_group[2].plate[1].main, dut.plate_group[2].plate[1].copy} = $random(state_seed);
    {dut.plate_group[2].plate[2].main, dut.plate_group[2].plate[2].copy} = $random(state_seed);
    dut.dout       = $random(state_seed);
    dut.drdy       = $random(state_seed);
  endtask

  // ENABLE AND RAIL
  // RGOOD follows EN by RGOOD_NS, as the power switch's detector does.
  task automatic enable();
    en = 1'b1;
    #(RGOOD_NS) rgood = 1'b1;
  endtask

  task automatic disable_all();
    en = 1'b0;
    rgood = 1'b0;
  endtask

  // START TRACE
  // Outputs at each rising edge after EN, or the rail, rises 1 ns before one. tpr is high from
  // reset on; reset is released by the second edge that sees RGOOD and the first sampling goes
  // on from the third. It holds after edge 4 + WAKE_CYCLES (the 7th for 3), and the first code
  // comes on edge 15 + WAKE_CYCLES (the 18th) with the next sampling (cycles 12, 0 and 1). Every
  // start gives the same trace as the first.

  int last_sample_edge;
  int first_code_edge;
  logic [OUTPUTS-1:0] reference[TRACE_EDGES];
  bit have_reference = 1'b0;
  int start_mismatches = 0;

  initial begin
    last_sample_edge = 3 + dut.WAKE_CYCLES;
    first_code_edge  = 14 + dut.WAKE_CYCLES;
    if (first_code_edge + 3 >= TRACE_EDGES) $fatal(1, "WAKE_CYCLES beyond the trace");
  end

  task automatic start();
    cmp_seed = 5;
    @(posedge clk);
    #(PERIOD_NS - 1.0);
    enable();
    for (int i = 0; i < TRACE_EDGES; i++) begin
      @(posedge clk);
      #0.001;
      if (tpr !== ((i <= last_sample_edge) || (i >= first_code_edge && i < first_code_edge + 3))
          || drdy !== (i == first_code_edge)) begin
        start_mismatches++;
        $display("start at %0.3f ns: tpr %b, drdy %b at edge %0d", $realtime, tpr, drdy, i);
      end
      if (!have_reference) reference[i] = outputs;
      else if (outputs !== reference[i]) begin
        start_mismatches++;
        $display("start at %0.3f ns differs at edge %0d: %b against %b", $realtime, i, outputs,
                 reference[i]);
      end
    end
    have_reference = 1'b1;
  endtask

  // DISTURBANCES
  task automatic disturb();
    // EN falls just after a rising edge mid-conversion, rises just before another
    repeat (5) @(posedge clk);
    #1.0 disable_all();
    repeat (3) @(posedge clk);
    start();

    // the clock stops low: EN falls and rises while it stands, then it restarts
    @(negedge clk);
    clock_on = 1'b0;
    #(PERIOD_NS) disable_all();
    #(PERIOD_NS) enable();
    #(2 * PERIOD_NS) clock_on = 1'b1;
    repeat (30) @(posedge clk);

    // the clock stops high, the same
    @(posedge clk);
    clock_on = 1'b0;
    #(PERIOD_NS) disable_all();
    #(PERIOD_NS) enable();
    #(2 * PERIOD_NS) clock_on = 1'b1;
    repeat (30) @(posedge clk);

    // the rail drops and recovers with EN high
    #(HALF_NS / 2) rgood = 1'b0;
    start();

    // EN and the rail rise on a rising edge
    disable_all();
    repeat (2) @(posedge clk);
    en = 1'b1;
    rgood = 1'b1;
    repeat (30) @(posedge clk);

    // an EN pulse between two edges, shorter than the rail's delay
    disable_all();
    @(negedge clk);
    en = 1'b1;
    #(RGOOD_NS / 2) en = 1'b0;
    start();
  endtask

  // SEQUENCE
  initial begin
    // unknown start: EN and the rail fall from unknown before the first edge, since Icarus
    // takes an unknown reset as released and would clear the registers with clk
    #1.0 disable_all();
    cmp = 1'b0;
    armed = 1'b1;
    repeat (2) @(posedge clk);
    start();
    disturb();

    // random starts: the rail comes up with EN high and the registers at random
    for (int n = 0; n < RANDOM_STARTS; n++) begin
      @(posedge clk);
      #1.0 scramble();
      repeat (3) @(posedge clk);
      #1.0 disable_all();
      repeat (2) @(posedge clk);
      start();
      disturb();
    end

    $display("looks = %0d", looks);
    $display("start_mismatches = %0d", start_mismatches);
    $display("x_outputs = %0d", $countones(unknown));
    if (unknown != '0 || start_mismatches != 0) $error("outputs unknown or starts differ after reset");
    $finish;
  end

  // WATCHDOG
  initial begin
    #((RANDOM_STARTS + 1) * 300 * PERIOD_NS);
    $fatal(1, "the sequence did not end");
  end

endmodule
