# The SAR logic: behavioural view, benches and flow

Figures below are from `signoff sim signoff/orgel_split.toml logic --corner tt --samples 0` and
`signoff sim signoff/orgel_split.toml flow --corner tt --samples 0`, run on 2026-12-25
(`make logic`, `make flow`), after `sar_ctrl` lost its code register. The CI run of 2026-12-25
on commit 2d42e7d (`.ci/run` in a clean clone) read the same figures: failures 0, x_outputs 0,
start_mismatches 0, setup 9.0021 ns, hold 0.1246 ns, 0 routing violations, power_uw 9.827.

## The view

`rtl/orgel_split.sv` is the converter's Verilog view for an integrator: the real `sar_ctrl`
(WAKE_CYCLES 8, its default, which `sar_cosim` sets too) inside behavioural models of the
analogue blocks. It is for simulation only; the flow reads `rtl/sar_ctrl.sv` alone.

| port | type | as in `spice/adc_top.spice` |
|---|---|---|
| VDD, VSS | inout wire | supplies; the outputs are unknown unless VDD is 1 and VSS 0 |
| VREF | input real | reference, volts |
| VIN | input real | input, volts |
| CLK, EN | input logic | clock, enable |
| D[9:0], DRDY | output logic | D9..D0 and DRDY |

| block | model |
|---|---|
| pwr_switch | ENB rises once EN has been low for FILTER_NS (52 ns) and, latched, falls once EN is back and PARK_NS (22 ns) have run since it rose; ENI falls PARK_NS after ENB if EN is still low and rises with EN; RGOOD rises RGOOD_DELAY_NS (6.5 ns) after ENI and falls with it. The delays are inertial, so shorter pulses are lost, as in the power switch's RC stages |
| reset switches | ENB takes TOP back to VCM whatever the plates hold, and resets the logic (its `en` is ENB inverted) |
| sampler, TOP and VH reset | on tpr's fall VIN is held and VH takes VCM_V (0.8 V) |
| split-MSB DAC | TOP = VCM + sum w (plate - VIN) / 1024, main and copy plates 256..1 and a dummy each: TOP = VCM - VIN + VREF/2 at the start, a main plate up on an up decision, a copy plate down on a down decision |
| comparator | decides VH > TOP on the strobe's rise, output DECIDE_NS (10 ns) later, held until the next strobe, reset by ENI |

Offset, noise, settling and VCM's movement are left to the transistor benches and the model.

## The self-checking bench

`tb/logic/orgel_split_tb.sv` (Icarus 13, -g2012) wakes the view with EN 1 ns before a rising
clock edge and converts every code at (k + 0.5) LSB, k = 0..1023, then the architecture's
eight inputs in its order, then overrange inputs (VREF + 0.1 V, VREF + 0.5 LSB, -0.1 V,
-0.5 LSB), each followed by a far in-range code. It then powers down mid-conversion and wakes
with EN 1 ns after a rising edge, and again 1 ns before one. Last come EN-low runts during the
decisions: 5, 15 and 30 ns pulses, each of which must leave its conversion to present its own
code, and pulses of 60 ns (ENB only, still held 1 ns after EN returns, with ENI high), 80 ns
(ENI low for a moment) and 300 ns (a power-down), each of which must abort the conversion, so
that the next code comes from a fresh one, over 13 cycles later, of the input set as EN returns. Every conversion is judged, the first after each wake too. On every change of the controls it checks:

- the code against floor(VIN / LSB), saturated at 0 and 1023;
- tpr never high with den, den never high with smp, the strobe only while den is high and only on
  a falling edge, with ten strobes in a conversion;
- tpr falls on a falling edge with dm and dc at their start values; smp rises on a falling edge
  while tpr is high and falls half a cycle after the hold; den rises half a cycle after the hold
  and at least half a cycle after dm or dc last moved;
- drdy rises on the rising edge of cycle 12 (10.5 cycles after the hold) with tpr up and den
  down, and lasts one cycle;
- the first code at most 24 cycles after EN;
- in power-down every control low, the plates parked, D and DRDY low, once ENB has risen.

Figures (`SIGNOFF_DIR=build/logic bash scripts/logic_bench.sh`, 2026-12-25, with the runts):
checks = 97196, failures = 0, first_code_cycles = 23.003 (the latest first code). A scratch copy
of the view whose logic took its reset from ENI, with no filter on ENB, failed 8 checks, among
them 575 presented for 600 after the 5 ns runt. The view of commit 83afa34, whose ENB fell with
EN, fails one: ENB let go 1 ns after the 60 ns runt.

## The reset test

`tb/logic/sar_ctrl_reset_tb.sv` drives `sar_ctrl` alone in Icarus with no initial values. The
first start is from Icarus's unknown state, with EN and RGOOD falling from unknown before the
first clock edge; 16 more start from seeded random values deposited in every register while EN
and RGOOD are high. After each start it moves EN just after and just before a rising edge, stops
the clock low and then high while EN falls and rises, drops RGOOD for a cycle with EN high, raises
EN and RGOOD on a clock edge, and pulses EN for 3 ns. It looks at all 33 output bits after every
input change and every 40 ns once reset has first been asserted. Each traced start (EN or the
rail rising 1 ns before an edge) must give the first sampling on the third rising edge after
RGOOD, the hold after the 12th and the first code on the 23rd, and the same outputs at each edge
as the first start.

Figures: x_outputs = 0, start_mismatches = 0 (project row logic_start), looks = 44805.

`tb/logic/activity_tb.sv` wakes the view and dumps `sar_ctrl` over 64 conversions of a
full-scale sine at 200 kS/s (2.6 MHz clock), from one drdy to the last, and checks their codes.
The logic bench writes this VCD from the RTL (`sar_ctrl_activity.vcd` in its run folder).

## The flow

`flow/run.sh` runs the kit's stock ORFS flow for sky130hd on `sar_ctrl` with `flow/config.mk`
and `flow/sar_ctrl.sdc`, in `$SIGNOFF_DIR` under signoff or `build/flow` by hand, with the yosys,
openroad and sta on PATH. It then simulates the routed netlist in Icarus inside the view
(`activity_tb`, the kit's cell models with -DFUNCTIONAL -DUNIT_DELAY=#1), runs OpenSTA
(`flow/sta.tcl`) on `6_final.v` and the flow's OpenRCX SPEF with one Liberty corner loaded at a
time, and reads the figures with `scripts/flowmeas.py`.

| setting | value | why |
|---|---|---|
| clock | 384.615 ns (2.6 MHz) | the hub's clock |
| corners | slow ss_100C_1v60, fast ff_n40C_1v95 | beyond 1.71 V, 85 C and 1.89 V, -20 C |
| derate | -early 0.95, -late 1.05 | |
| uncertainty | setup 0.5 ns, hold 0.1 ns | the hub's jitter takes setup margin only |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| en, rgood | false path | asynchronous; the two-flop synchroniser takes the release |
| cmp | input delay 0 to 60 ns after clk's fall | strobe on the fall, decision within 40 ns at ss_cold, read on the next rise |
| outputs | settled within 12 ns of either clock edge, load 25 fF | the drivers keep 180 ns to settle before the strobe |
| cclk | no hold check | it is the comparator's clock; nothing samples it with clk |
| CTS_BUF_LIST | clkbuf_2, clkbuf_4 | about 45 flops at 2.6 MHz |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 | |
| NUM_CORES | 2 | |

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 9.002 | 10.819 | 9.002 (the 12 ns output budget) |
| hold slack (ns) | 0.480 | 0.125 | 0.125 (sync[0] to sync[1] and the reset removal paths) |

Routing violations: 0. 198 cells. Power at tt (tt_025C_1v80) with the routed netlist's own
activity, all 698 pins annotated from its VCD: power_uw = 9.83 (flops 5.11, clock tree 2.95,
data logic and port buffers 1.77), within the architecture's 10 uW for the logic. The RTL's VCD
annotates only the ports of the routed netlist. The flow bench took 78 s (stock flow,
gate-level simulation and three OpenSTA runs) with two cores.

Before the code register was dropped, the design had 268 cells and drew 11.71 uW (setup 8.929
ns, hold 0.124 ns); see the design notes.
