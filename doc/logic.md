# The SAR logic: behavioural view, benches and flow

`sar_ctrl` runs every register but its cycle counter behind a clock gate, so that a flop sees
the clock only on the edges where it may move. Figures below are from `signoff sim
signoff/orgel_split.toml logic --corner tt --samples 0` and `signoff sim signoff/orgel_split.toml
flow --corner tt --samples 0` on commit 9b4402d (`make logic`, `make flow`) unless they name the
CI run of commit 00b4d74. Before the clock gates the routed design drew 9.83 uW at tt (commit
83afa34, the same flow bench); it drew 4.38 uW on commit 9b4402d and 4.43 uW in that CI run.

## The design

| registers | flops | clock | edges of a conversion that reach them |
|---|---|---|---|
| cycle counter `phase` (Gray code) | 4 | clk | 13 |
| `track_fall`, `held_fall` | 2 | clk, falling edge | 13 |
| `track_rise`, `den`, `drdy` | 3 | control gate, open on the edges out of cycles 1, 11 and 12 | 3 |
| `dout` | 10 | code gate, hung from the control gate, open out of cycle 11 | 1 |
| `sync`, `wake_left` | 2 + 4 | start gate, open while reset is held and in the wake cycles | none once awake |
| main and copy flop of plate k | 2 a plate | plate gate, open on the edge into cycle 1 and on the plate's own decision | 2 |

The plate gates hang from three group gates, one for each three plates, open on the edge into
cycle 1 and on the three decisions of their plates, so that a plate gate sees 4 edges of 13.

A clock gate (`rtl/clock_gate.sv`) is a latch open while its clock is low and an AND. Synthesis
takes the kit's integrated clock gate, sky130_fd_sc_hd__dlclkp_1, whose enable OpenSTA times
against the clock at both corners. The simulators take the latch and the AND, which Icarus and
Verilator both evaluate on the clock's edge before the flops behind them sample. Since a plate's
flops are clocked only on the start edge and on their own decision, and hold their start values
at that decision, they take `cmp` directly (main `cmp & !start`, copy `cmp | start`) and need no
hold path.

The counter counts in Gray code, so one of its flops moves a cycle (two on the step from 12 to
0). Synthesis must keep that encoding (`fsm_encoding = "none"`), since left to itself it recodes
the counter as thirteen one-hot flops on the free clock. The start gate's enable moves
asynchronously only while reset is being asserted, when every flop behind it is held in reset.

The outputs toward the analogue blocks are those of the design before: the view's bench, the
reset test and the activity bench give the same figures, and the converter's codes are exact
(below). WAKE_CYCLES, the first conversion's extra sampling cycles, is a parameter of
`sar_ctrl` whose default, 3, nothing overrides (the flow, the view, `sar_cosim` and the reset
test all take it); the wake counter is as wide as it needs. The benches take their wake timing
from it (`tests/test_wake_cycles.py` holds the converter decks' `.param wake` to it). When the
default was 8 the logic bench was also run in scratch builds with defparams at 3 and at 0:
failures 0 (first_code_cycles 23.003, 18.003 and 15.003), start_mismatches 0 and x_outputs 0
each time.

## The view

`rtl/orgel_split.sv` is the converter's Verilog view for an integrator: the real `sar_ctrl`
(WAKE_CYCLES 3, its default, as everywhere) inside behavioural models of the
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
- the first code at most 1 + 2 + WAKE_CYCLES + 13 cycles after EN (19 for 3);
- in power-down every control low, the plates parked, D and DRDY low, once ENB has risen.

Figures (the logic bench in the CI run of commit 00b4d74, 2026-12-26, with the runts): checks =
97178, failures = 0, first_code_cycles = 18.003 (the latest first code; 97196 checks and 23.003
with WAKE_CYCLES at 8, `SIGNOFF_DIR=build/logic bash scripts/logic_bench.sh` of 2026-12-25). A scratch copy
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
RGOOD, the hold after edge 4 + WAKE_CYCLES and the first code on edge 15 + WAKE_CYCLES (the 7th
and the 18th for 3), and the same outputs at each edge as the first start. The random state
reaches every register, the plate flops through their generate blocks.

Figures (CI run of commit 00b4d74): x_outputs = 0, start_mismatches = 0 (project row
logic_start), looks = 44805.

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
| CTS_ARGS | tree on clk alone, clkbuf_1, no insertion-delay balancing, no dummy loads | 13 sinks, 6 of them clock gates, each of which drives its few flops directly |
| DONT_BUFFER_PORTS | 1 | `adc_top` buffers every output and the clock with kit cells |
| DONT_USE_CELLS | dlygate4sd3_1 | its HVT PMOS is the kit's broken 0.42 x 0.5 um bin |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 | |
| NUM_CORES | 2 | |

| figure | slow | fast | worst |
|---|---|---|---|
| setup slack (ns) | 8.637 | 10.653 | 8.637 (cclk, the 12 ns output budget) |
| hold slack (ns) | 0.432 | 0.131 | 0.131 (sync[0] to sync[1]) |

Every clock gate's enable is timed: at the fast corner the 15 enables hold by 0.22 to 0.52 ns,
and at the slow corner they meet setup with about 380 ns to spare. Routing violations: 0. 139
cells: 37 dfrtp_1, 15 dlclkp_1, a tree of 3 clkbuf_1 and 10 clkdlybuf4s50_1 hold buffers on the
paths from dm to dout. The flow bench took 72 s with two cores.

Power at tt (tt_025C_1v80) with the routed netlist's own activity, all 503 pins annotated from
its VCD:

| part | power at tt |
|---|---|
| flops (Sequential) | 1.779 uW |
| clock tree and clock gates (Clock) | 1.864 uW |
| data logic (Combinational) | 0.742 uW |
| sar_ctrl, power_uw | 4.384 uW |

The flow bench prints these as power_uw, power_flops_uw, power_clock_uw and power_logic_uw. The
strobe gate (den & ~clk into 25 fF) is 0.19 uW of the data logic. The RTL's VCD annotates only
the ports of the routed netlist, so the flow simulates the routed netlist itself. As a check on
the Liberty, the scratch transient of the routed netlist described below drew 3.20 uW at tt over
one conversion (a fixed decision pattern, 25 fF on every output), 27 % below OpenSTA; the kit's
cell netlists carry no junction areas.

| step (flow bench, routed netlist) | power at tt | clock buffers |
|---|---|---|
| no clock gates, code register dropped (commit 83afa34) | 9.83 uW | 9 clkbuf_4 |
| clock gates, plates in three gated groups, stock CTS settings | 8.40 uW | 35 clkbuf_4 |
| tree on clk alone, no balancing, no dummy loads | 5.77 uW | 3 clkbuf_4 |
| clkbuf_1 and clkbuf_2, no port buffers | 5.19 uW | 3 clkbuf_2 |
| counter in Gray code, kept as four flops | 4.57 uW | 3 clkbuf_2 |
| a gate for each plate under the group gates, no hold path | 4.48 uW | 3 clkbuf_2 |
| code gate under the control gate, tree of clkbuf_1 | 4.37 uW | 3 clkbuf_1 |
| no dlygate4sd3_1 (commit 9b4402d) | 4.38 uW | 3 clkbuf_1 |

The CI run of commit 00b4d74, whose `sar_ctrl` holds TPR high in reset and takes WAKE_CYCLES 3,
read setup 8.470 ns (slow), hold 0.095 ns (fast), 0 routing violations, 133 cells and 4.434 uW
(flops 1.805, clock tree and gates 1.874, data logic 0.756); the flow bench took 84 s.

Before the code register was dropped, the design had 268 cells and drew 11.71 uW (setup 8.929
ns, hold 0.124 ns); see the design notes.

## The logic's stand-in in the transistor benches

d_cosim draws no current, so `spice/adc_top.spice` carries a stand-in for the routed logic on
VDDS, the subcircuit `logic_load`, which `tb/pwr_wake.spice` and `tb/logic_load.spice` place in
the same way. Its values come from the flow bench above and from a scratch transient of the same
routed netlist (`6_final.v` of commit 9b4402d as kit cells, with each net's capacitance from the
SPEF and the wells on VDDS, as its tap cells tie them), run outside the project at each corner
with Gear integration and gmin at 1e-15.

| part | stand-in | from |
|---|---|---|
| clock tree and gates | clkbuf_1 (the tree's root cell) into 0.218 pF | 1.864 uW at tt, the gated branches at their duty (flow bench); the stand-in draws the same at 2.6 MHz |
| rail capacitance | 2.38 pF | 1.31 pF of cells and wiring (a 10 mV step on VDDS in the scratch transient, the same at every corner), 1.07 pF of n-well at 1.8 V (3149 um^2 and 2307 um of edge in the routed GDS, with the kit's nwell junction) |
| leakage | an HVT PMOS of 1 x 0.15 um (m = 611) and an NMOS of 0.65 x 0.15 um (m = 100), held off | the routed cells with the clock stopped: 0.93, 0.50, 0.91 and 19.8 nA at tt, ss_cold, ss_hot and ff_hot; the devices leak 1.0, 0.73, 1.0 and 2.5 times that |

The previous stand-in (a clkbuf_4 into 0.2 pF, 1.5 pF, and 1.2 Mohm for a leakage of 1.5 uA)
drew 2.7 uW of that leakage at every corner. The routed cells leak far less in the kit's SPICE
than in its Liberty: OpenSTA reads the same netlist's leakage as 0.87 nW at tt_025C_1v80, but
1.32 uW at ss_100C_1v60 and 2.48 uW at ff_100C_1v95, where the kit's SPICE gives 1.6 nW at
ss_hot and 37 nW at ff_hot. The stand-in follows the SPICE, which every transistor bench uses.

`tb/logic_load.spice` (bench logic_load, every corner) clocks the stand-in alone as `adc_top`
places it: the 2.6 MHz clock of the converter benches through the same clkbuf_2 clock input, on
VDDS from the power switch. A 0 V source in its rail gives its own current, and the bench prints
its power from VDD over 13 cycles (p_uw) and its current 1 us after the clock stops (i_leak_na).
Figures from `signoff sim signoff/orgel_split.toml logic_load` on commit 7e57112:

| corner | p_uw | i_leak_na |
|---|---|---|
| tt | 1.867 | 2.22 |
| ss_cold | 1.906 | 1.57 |
| ss_hot | 1.911 | 2.12 |
| ff_hot | 1.902 | 41.4 |

The leakage read there includes ngspice's default gmin across the junctions of the 711
multiplied devices, about 1.3 nA at tt; with gmin at 1e-15 it reads 0.94, 0.37, 0.92 and 50.3
nA. The bench keeps the default, so that p_uw is what the stand-in draws in the converter
benches (2 nW more than without it at tt).

The converter benches that the stand-in touches were run again on commit 7e57112 (`signoff sim
signoff/orgel_split.toml BENCH`, four blocks extracted). pwr_wake, at every corner, reads RGOOD
4.84 to 7.12 ns after EN (row rail_good), the runt filter 43.3 to 84.9 ns (row runt_filter) and
a droop of 21 to 33 mV at a clock edge. In the converter at ss_hot RGOOD now comes 10.8 ns after
EN, so the wake bench's first EN rises 20 ns before a clock edge, which then catches RGOOD: at tt
and ss_hot both wakes give first codes equal to the settled ones, 1.697 and 1.769 periods after
EN. sleep at ff_hot reads 1.47 nA (1.33 nA at 1.71 V), and runt at ss_hot presents every code
exactly.

## The whole IP's power

The transistor benches count the stand-in, and the flow counts the logic, so the whole IP draws

    codes.p_total_uw - logic_load.p_uw + flow.power_uw

At tt, in the CI run of commit 00b4d74 (six blocks extracted; goal ip_power_uw): 11.171 uW of
transistors, less 1.867 uW of stand-in, plus 4.434 uW of logic, 13.74 uW in all, within 20 uW.
All eight codes were exact (err_max_lsb 0). On commit 7e57112, with the VCM generator and the
power switch as schematics and the generator's earlier bias, it was 17.264 - 1.867 + 4.384 =
19.78 uW. The strobe gate is in both figures: `adc_top`
makes it from DENK and CLKI with a kit and2b, since d_cosim carries 32 outputs, and the routed
`sar_ctrl` makes `cclk` as well (0.19 uW at tt). Counted once, the whole IP draws 13.55 uW.
