// Self-checking bench of the orgel-split view: every code, two wakes, overrange, EN-low runts and the timing table.

`timescale 1ns / 1ps

module orgel_split_tb;

  // CLOCK AND REFERENCE
  localparam real PERIOD_NS = 1000.0 / 2.6;
  localparam real HALF_NS = PERIOD_NS / 2.0;
  localparam real EDGE_NS = 0.01;  // tolerance of an edge time, above the 1 ps grid
  localparam real VREF_V = 1.5;
  localparam real LSB_V = VREF_V / 1024.0;

  // ARCHITECTURE'S COUNTS
  localparam real HOLD_TO_DRDY_CYCLES = 10.5;  // falling edge of 1 to rising edge of 12
  localparam int STROBES = 10;  // b9..b0
  localparam int SHOWN = 20;  // failures printed in full

  // CONVERTER
  supply1     vdd;
  supply0     vss;
  real        vref = VREF_V;
  real        vin = 0.0;
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [9:0] d;
  logic       drdy;

  orgel_split adc (
      .VDD (vdd),
      .VSS (vss),
      .VREF(vref),
      .VIN (vin),
      .CLK (clk),
      .EN  (en),
      .D   (d),
      .DRDY(drdy)
  );

  always #(HALF_NS) clk = ~clk;

  // CHECK COUNTS
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input real a, input real b);
    return (a - b < EDGE_NS) && (b - a < EDGE_NS);
  endfunction

  // EDGE TIMES
  real t_rise = 0.0;
  real t_fall = 0.0;
  real t_hold = -1.0;
  real t_data = 0.0;
  real t_drdy = 0.0;
  real t_en = 0.0;
  bit  first_code = 1'b0;
  int  wake_limit_cycles = 1 + 2 + adc.ctrl.WAKE_CYCLES + 13;  // rail, synchroniser, conversion
  int  strobes = 0;
  real latency_max = 0.0;

  always @(posedge clk) t_rise = $realtime;
  always @(negedge clk) t_fall = $realtime;
  always @(adc.dm, adc.dc) t_data = $realtime;

  // LEVELS
  // Every control changes only on a clock edge or on EN, so one look after each change sees
  // every settled state.
  always @(adc.tpr, adc.smp, adc.den, adc.cclk) begin
    #0.001;
    check(!(adc.tpr && adc.den), "tpr high while den is high");
    check(!(adc.den && adc.smp), "den high while smp is high");
    check(!adc.cclk || adc.den, "strobe while den is low");
  end

  // HOLD
  // tpr falls on the falling edge of cycle 1, with dm and dc at their start values.
  always @(negedge adc.tpr)
    if (!adc.enb) begin
      t_hold  = $realtime;
      strobes = 0;
      check(near(t_hold, t_fall), "tpr fell off a falling clock edge");
      check(adc.dm == '0 && adc.dc == '1, "dm and dc not at their start values at the hold");
    end

  // SAMPLER
  // smp rises on a falling edge while TOP is at VCM, and falls on the rising edge of cycle 2.
  always @(posedge adc.smp) begin
    #0.001;
    check(near($realtime - 0.001, t_fall), "smp rose off a falling clock edge");
    check(adc.tpr, "smp rose while TOP was held");
  end

  always @(negedge adc.smp)
    if (!adc.enb) check(near($realtime - t_hold, HALF_NS), "smp fell off the rising edge of cycle 2");

  // DRIVERS
  // den rises on the rising edge of cycle 2, half a cycle after the hold, at least a phase after
  // dm and dc last moved.
  always @(posedge adc.den) begin
    real t_den;
    t_den = $realtime;
    #0.001;
    check(near(t_den - t_hold, HALF_NS), "den rose off the rising edge of cycle 2");
    check(t_den - t_data >= HALF_NS - EDGE_NS, "den rose less than a phase after dm or dc moved");
  end

  // STROBE
  always @(posedge adc.cclk) begin
    strobes++;
    check(near($realtime, t_fall), "strobe off a falling clock edge");
  end

  // DATA READY
  // drdy rises with tpr and den's fall on the rising edge of cycle 12 and lasts one cycle.
  always @(posedge drdy) begin
    t_drdy = $realtime;
    #0.001;
    check(near(t_drdy, t_rise), "drdy off a rising clock edge");
    check(adc.tpr && !adc.den, "drdy without tpr up and den down");
    check(near(t_drdy - t_hold, HOLD_TO_DRDY_CYCLES * PERIOD_NS), "drdy not at the rising edge of cycle 12");
    check(strobes == STROBES, $sformatf("%0d strobes in a conversion", strobes));
    if (first_code) begin
      first_code = 1'b0;
      if (t_drdy - t_en > latency_max) latency_max = t_drdy - t_en;
      check(t_drdy - t_en <= wake_limit_cycles * PERIOD_NS,
            $sformatf("first code %0.2f cycles after EN", (t_drdy - t_en) / PERIOD_NS));
    end
  end

  always @(negedge drdy)
    if (!adc.enb) check(near($realtime - t_drdy, PERIOD_NS), "drdy not one cycle long");

  // CONVERSIONS
  function automatic int ideal(input real v);
    int code;
    code = $rtoi($floor(v / LSB_V));
    return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
  endfunction

  // The input changes on drdy, at the start of the next conversion's sampling.
  task automatic expect_code(input real v);
    @(posedge drdy);
    #0.002;
    check(d == 10'(ideal(v)), $sformatf("VIN %0.6f V gave %0d, not %0d", v, d, ideal(v)));
  endtask

  task automatic convert(input real v);
    vin = v;
    expect_code(v);
  endtask

  // WAKE
  // EN rises offset_ns from a rising clock edge; the first code is judged like any other.
  task automatic wake(input real offset_ns, input real v);
    vin = v;
    @(posedge clk);
    if (offset_ns < 0.0) #(PERIOD_NS + offset_ns);
    else #(offset_ns);
    en = 1'b1;
    t_en = $realtime;
    first_code = 1'b1;
    expect_code(v);
  endtask

  // POWER-DOWN
  // EN falls after the given strobe; once ENB has risen tpr is high, as the logic holds TOP and
  // VH on VCM in reset, and every other control and output is low.
  task automatic sleep_after(input int strobe, input int cycles);
    vin = 0.7;
    wait (strobes == strobe);
    @(posedge clk);
    #1.0 en = 1'b0;
    #(adc.FILTER_NS + 0.001);
    check(adc.tpr && !adc.smp && !adc.den && !adc.cclk, "a control wrong in power-down");
    check(adc.dm == '0 && adc.dc == '0, "a plate not parked in power-down");
    check(d == '0 && !drdy, "an output high in power-down");
    repeat (cycles) @(posedge clk);
  endtask

  // EN-LOW RUNTS
  // A runt a quarter cycle after the rising edge that follows the given strobe. One shorter than
  // the power switch's filter leaves the conversion to finish with its own code.
  task automatic runt_kept(input int strobe, input real width_ns, input real v);
    vin = v;
    wait (strobes == strobe);
    @(posedge clk);
    #(HALF_NS / 2.0) en = 1'b0;
    #(width_ns) en = 1'b1;
    expect_code(v);
  endtask

  // A longer one aborts the conversion: the next code comes from a fresh one, of the input set
  // as EN returns. Under the filter and parking delays together, ENB is still held and ENI high
  // just after EN returns.
  task automatic runt_aborted(input int strobe, input real width_ns, input real v_next);
    wait (strobes == strobe);
    @(posedge clk);
    #(HALF_NS / 2.0) en = 1'b0;
    #(width_ns) en = 1'b1;
    vin = v_next;
    t_en = $realtime;
    first_code = 1'b1;
    if (width_ns < adc.FILTER_NS + adc.PARK_NS) begin
      #1.0;
      check(adc.enb && adc.eni, $sformatf("ENB let go or ENI low 1 ns after a %0.0f ns runt", width_ns));
    end
    @(posedge drdy);
    #0.002;
    check($realtime - t_en > 13 * PERIOD_NS,
          $sformatf("a code %0.1f ns after a %0.0f ns runt", $realtime - t_en, width_ns));
    check(d == 10'(ideal(v_next)),
          $sformatf("VIN %0.6f V gave %0d after a runt, not %0d", v_next, d, ideal(v_next)));
  endtask

  // SEQUENCE
  int eight[8] = '{1020, 3, 853, 200, 682, 341, 512, 511};

  initial begin
    // wake with EN just before a rising edge, then every code
    wake(-1.0, (512 + 0.5) * LSB_V);
    for (int k = 0; k < 1024; k++) convert((k + 0.5) * LSB_V);

    // the architecture's eight inputs
    foreach (eight[i]) convert((eight[i] + 0.5) * LSB_V);

    // overrange both ways, each followed by a far in-range code
    convert(VREF_V + 0.1);
    convert(3.5 * LSB_V);
    convert(VREF_V + 0.5 * LSB_V);
    convert(511.5 * LSB_V);
    convert(-0.1);
    convert(1020.5 * LSB_V);
    convert(-0.5 * LSB_V);
    convert(853.5 * LSB_V);

    // power-down mid-conversion, wake with EN just after a rising edge
    sleep_after(5, 6);
    wake(1.0, 3.5 * LSB_V);
    convert(1020.5 * LSB_V);
    convert(3.5 * LSB_V);

    // power-down mid-conversion again, wake with EN just before a rising edge
    sleep_after(8, 3);
    wake(-1.0, 1020.5 * LSB_V);
    convert(3.5 * LSB_V);

    // runts during the decisions: 5, 15 and 30 ns pass; 60 ns aborts with ENI high, and ENB
    // stays high for the parking delay after EN is back; 80 ns drops ENI for a moment and
    // 300 ns powers down
    runt_kept(3, 5.0, 600.5 * LSB_V);
    runt_kept(5, 15.0, 300.5 * LSB_V);
    runt_kept(7, 30.0, 900.5 * LSB_V);
    vin = 100.5 * LSB_V;
    runt_aborted(4, 60.0, 700.5 * LSB_V);
    vin = 150.5 * LSB_V;
    runt_aborted(4, 80.0, 800.5 * LSB_V);
    vin = 200.5 * LSB_V;
    runt_aborted(6, 300.0, 40.5 * LSB_V);
    convert(1000.5 * LSB_V);

    $display("checks = %0d", checks);
    $display("first_code_cycles = %0.3f", latency_max / PERIOD_NS);
    $display("failures = %0d", failures);
    if (failures != 0) $error("%0d of %0d checks failed", failures, checks);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(1200 * 13 * PERIOD_NS);
    $fatal(1, "the sequence did not end");
  end

endmodule
