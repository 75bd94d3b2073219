// Activity bench of the orgel-split view: sar_ctrl's conversions at 200 kS/s dumped for power.

`timescale 1ns / 1ps

module activity_tb;

  // CLOCK AND REFERENCE
  localparam real PERIOD_NS = 1000.0 / 2.6;
  localparam real VREF_V = 1.5;
  localparam real LSB_V = VREF_V / 1024.0;
  localparam int CONVERSIONS = 64;
  localparam int CYCLES = 7;  // sine cycles over the window, prime to CONVERSIONS

  // CONVERTER
  supply1     vdd;
  supply0     vss;
  real        vref = VREF_V;
  real        vin = 0.75;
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

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // INPUT
  // A full-scale sine, held through each conversion and set on drdy for the next.
  function automatic real sample(input int n);
    return 0.75 + 0.74 * $sin(2.0 * 3.14159265358979 * CYCLES * n / CONVERSIONS);
  endfunction

  function automatic int ideal(input real v);
    return $rtoi($floor(v / LSB_V));
  endfunction

  // SEQUENCE
  // The window opens on the first code's drdy and closes on the last, so the dump holds whole
  // conversions at 200 kS/s.
  string vcd;
  int    wrong = 0;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) vcd = "sar_ctrl_activity.vcd";
    vin = sample(0);
    #(3.0 * PERIOD_NS) en = 1'b1;
    @(posedge drdy);
    $dumpfile(vcd);
    $dumpvars(0, adc.ctrl);
    for (int n = 0; n < CONVERSIONS; n++) begin
      vin = sample(n + 1);
      @(posedge drdy);
      #20.0;  // past the netlist's unit delays
      if (d !== 10'(ideal(sample(n + 1)))) wrong++;
    end
    $display("activity_conversions = %0d", CONVERSIONS);
    $display("activity_wrong_codes = %0d", wrong);
    if (wrong != 0) $error("%0d wrong codes in the activity window", wrong);
    $finish;
  end

  // WATCHDOG
  initial begin
    #((CONVERSIONS + 4) * 13 * PERIOD_NS);
    $fatal(1, "the sequence did not end");
  end

endmodule
