# orgel-split

orgel-split is a 10-bit, 200 kS/s single-ended successive-approximation ADC on SKY130 for the
sensor hub of a wearable ECG and PPG patch. The hub wakes it for short bursts, so beyond accuracy
it is built for a right first code soon after enable and a small power-down current. Its capacitor
DAC is split-MSB with charge recycling: the MSB capacitor is an exact copy of the rest of the
array, the copy goes to the reference and the main array to ground after sampling, and a down
decision grounds the matching copy capacitor, so the reference never recharges a bit on a down
step.

Supply 1.71 to 1.89 V, -20 to 85 C, VREF = 1.5 V and a 2.6 MHz clock from the hub, 13 cycles a
conversion, input 0 to 1.5 V through the hub's source (1 LSB = 1.465 mV).

## Block diagram

```
 VIN --[sampler: 20 TGs]--+-- plates M8..M0 MD | C8..C0 CD --[cdac_array: 512 main + 512 copy units]-- TOP --+--> comparator INN
                          +-- [cdac_drv: 20 drivers VREF/VSS, TOP and VH reset, TOP-VH equaliser, C_H] -- VH -+--> comparator INP
 [vcm_gen: res_high_po divider + flipped-voltage follower, gated] -- VCM (while TPR is high)
 CLK, ENB, RGOOD --> [sar_ctrl.sv in d_cosim] --> kit hd buffers on VDDS --> TPR SMP DEN DM DC, strobe
 EN --> [pwr_switch: runt filter, header, pull-down, always-on ENI/ENB, rail-good] --> VDDS, RGOOD, ENB, ENI
 D9..D0, DRDY <-- kit output buffers on VDDS
```

| block | file | job |
|---|---|---|
| sampler | `spice/sampler.spice`, `layout/sampler.tcl` | transmission gates sized by weight (LVT, PMOS halves at L 0.5), gate drive qualified by ENI; drawn in one row with each copy switch beside its main switch, mirrored, gate drive in the middle (`doc/sampler.png`) |
| cdac_array | `spice/cdac_array.spice`, `layout/cdac_array.tcl` | 1024 cap_mim_m3_1 units of 1 x 1 um, one instance each, and a dummy ring (schematic typed out by `scripts/gen_cdac_array.py`); drawn common-centroid, main and copy halves mirrored, plate lines shielded from TOP, substrate tied under the ring (`doc/cdac_array.png`) |
| cdac_drv | `spice/cdac_drv.spice`, `layout/cdac_drv.tcl` | one tri-state plate driver from VREF and VSS, instanced twenty times, with a sampler-off interlock; transmission-gate reset of TOP and VH, TOP-VH equaliser, C_H of 1131 units (typed out by `scripts/gen_cdac_drv.py`), power-down clamps; drawn with the driver placed twenty times in the plate buses' order, the two resets mirrored about the equaliser and C_H in a dummy ring (`doc/cdac_drv.png`) |
| comparator | `spice/comparator.spice`, `layout/comparator.tcl` | StrongARM latch and NAND SR latch, reset by ENI; drawn with the input pair common-centroid between dummies and the latch, precharge devices and integration capacitors mirrored (`doc/comparator.png`) |
| vcm_gen | `spice/vcm_gen.spice`, `layout/vcm_gen.tcl` | res_high_po divider and flipped-voltage follower with a replica, gated and clamped, pre-charged at enable |
| pwr_switch | `spice/pwr_switch.spice`, `layout/pwr_switch.tcl` | PMOS header for VDDS, pull-down, always-on enable buffers with a runt filter and a latch on ENB, so that ENB is always full swing, rail-good detector; drawn in an NMOS and a PMOS row between met2 channels, the header in four fingers, the filter capacitors below (`doc/pwr_switch.png`) |
| adc_top | `spice/adc_top.spice` | the converter: leaf blocks, kit buffers, the logic in d_cosim, an estimate of the logic's load on VDDS |
| sar_ctrl | `rtl/sar_ctrl.sv` | SAR control; `rtl/sar_cosim.sv` wraps it for d_cosim |
| orgel_split | `rtl/orgel_split.sv` | behavioural Verilog view of the whole converter around the real `sar_ctrl` (`doc/logic.md`) |

## Results

Figures from the whole sign-off runs that `.ci/run` made in a clean clone of commit 00b4d74 on
2026-12-26 (`signoff run` on each configuration in `signoff/`); the run of commit 862a925, with
the converter's fault entry repaired (below), read every figure the same and passed whole. "Six blocks extracted" means that the
converter's array, drivers, sampler, comparator, VCM generator and power switch are the netlists
extracted from their layouts, and the kit's standard cells (clock input, strobe gate, buffers,
the logic's stand-in) their SPICE netlists; signoff prints such rows as "met on the schematic"
because those kit cells carry no extracted layout. "Schematic" means no extracted layout takes
part; "model" is the converter model, whose parameters come from block runs with the six blocks
extracted. Worst value over the corners each row is judged at (tt; ss_cold -20 C 1.71 V; ss_hot
85 C 1.71 V; ff_hot 85 C 1.89 V). The datasheet (`doc/datasheet.md`) gives min, typ and max of
each.

| row | limit | figure | where | netlist | status |
|---|---|---|---|---|---|
| codes_typ: worst code error, eight inputs, tt | 2 LSB | 0 LSB | tt | six blocks extracted | met |
| codes_all: worst code error, every corner | 3 LSB | 0 LSB | every corner | six blocks extracted | met |
| wake_first: first code against settled code | 2 LSB | 0 LSB | every corner | six blocks extracted | met |
| wake_latency: enable to first code | 2 periods | 1.385 periods | every corner | six blocks extracted | met |
| wake_latency_fast: the same (project row) | 1.4 periods | 1.385 periods | every corner | six blocks extracted | met |
| sleep: power-down supply plus reference current | 100 nA | 2.06 nA | ff_hot | six blocks extracted | met |
| sleep_stretch | 30 nA | 2.06 nA | ff_hot | six blocks extracted | met |
| power: supply plus reference, converting | 45 uW | 11.17 uW | tt | six blocks extracted | met |
| model_lin: draws with \|DNL\| <= 0.5 and \|INL\| <= 1 LSB | 0.95 | 1.00 (worst DNL 0.263, worst INL 0.239 LSB) | ss_hot, 100 draws | model | met |
| model_sndr: draws at 58 dB (median draw) | 0.5 | 1.00 (SNDR 60.52 to 61.03 dB, median 60.84) | ss_hot, 101 draws | model | met |
| model_sndr_stretch: draws at 60 dB | 0.5 | 1.00 | ss_hot, 101 draws | model | met |
| model_agree: worst model code against transistor code, eight inputs | 1 LSB | 0 LSB | every corner | model and six blocks extracted | met |
| vcm_stability: VCM loop phase margin, both loads and the kicked states | 45 deg | 70.6 deg | ss_hot (73.0 at ss_cold) | six blocks extracted | met |
| vcm_startup: VCM within 1 % after enable | 5 us | 1.33 us | ss_hot | six blocks extracted | met |
| vcm_startup_fast: the same (project row) | 3.5 us | 1.33 us | ss_hot | six blocks extracted | met |
| vcm_window: settled VCM (project row) | 0.70 to 0.95 V | 0.761 to 0.860 V | ss_hot, ff_hot | six blocks extracted | met |
| vcm_first_hold, _low, _high: VCM just before the earliest first hold, input at VSS and at full scale (project rows) | within 1 % of the settled VCM, and 0.70 to 0.95 V | 0.41 %; 0.759 to 0.860 V | ss_cold; ss_hot, ff_hot | six blocks extracted | met |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | no corner | RTL in the behavioural view | met |
| logic_reset: unknown outputs after reset | 0 | 0 | no corner | RTL | met |
| flow_setup, flow_hold: routed sar_ctrl at 2.6 MHz, 5 % derate | 0 ns | 8.47 ns (slow), 0.095 ns (fast) | slow and fast Liberty | routed netlist, OpenRCX | met |
| flow_route: DRC violations after routing | 0 | 0 | | routed netlist | met |
| weight_error: worst systematic bit weight, array alone (cdac_array) | 0.15 LSB | 0.056 LSB | ff_hot | extracted array | met; DRC (Magic, KLayout) clean, LVS match |
| drv_injection: reset and hold injection difference, drivers alone (cdac_drv) | 0.3 LSB | -0.260 LSB | ff_hot | extracted drivers | met; DRC clean, LVS match |
| offset_nominal: offset with nominal devices, comparator alone (comparator) | 0.73 mV | 0.082 mV | ss_hot | extracted comparator | met; DRC clean, LVS match |
| decision_time: decision at 0.1 LSB, comparator alone (project row) | 40 ns | 38.2 ns | ss_hot | extracted comparator | met |
| main_copy: main plate against its copy, sampler alone (sampler) | 0.1 LSB | 0.0038 LSB | ff_hot | extracted sampler | met; DRC clean, LVS match |
| filter_drawn: the runt filter, power switch alone (pwr_switch) | at least 36 ns | 43.2 ns | ff_hot | extracted switch | met; DRC clean, LVS match |
| start_overshoot: VCM's overshoot at start-up, generator alone (vcm_gen) | 1 % | 0.94 % | ss_cold | extracted generator | met; DRC clean, LVS match |
| model_sndr_nominal: nominal SNDR (project row) | 58 dB | 60.90 dB | ss_hot | model | met |
| logic_start: starts unlike the architecture's (project row) | 0 | 0 | no corner | RTL | met |
| rail_good: EN to RGOOD (project row) | 384 ns | 18.1 ns | ss_hot | six blocks extracted | met |
| runt_filter: EN low to ENB, the runt filter (project row) | at least 36 ns | 43.2 ns | ff_hot | six blocks extracted | met |
| runt_disagree: EN-low widths across the filter's delay at which the plates' reset, the logic's reset and ENI disagree (project row) | 0 | 0 | every corner | six blocks extracted | met |
| runt_codes: codes around EN-low runts of 5, 15, 30 and 300 ns (project row) | 2 LSB | 0 LSB | every corner | six blocks extracted | met |
| vin_sleep, vin_sleep_low_supply: input current in power-down (project rows) | 10 nA | 1.06 nA; 7.77 nA at 1.71 V | ff_hot | six blocks extracted | met |
| power_all: power at every corner (project row) | 45 uW | 12.75 uW | ff_hot (10.36 to 11.17 at the others) | six blocks extracted | met |
| reference_energy: the reference's power at tt (project row) | 0.774 uW (1.4 times the ideal 0.553) | 0.753 uW | tt | six blocks extracted | met |
| sleep_low_supply: sleep at ff, 85 C, 1.71 V (project row) | 30 nA | 1.96 nA | ff_hot at 1.71 V | six blocks extracted | met |
| sleep_entry_top, sleep_entry_hold, sleep_entry_high: TOP and VH from a power-down mid-conversion (project rows) | -0.05 V | -6.6 uV; -6.6 uV; 0.943 V below VDD | every corner | six blocks extracted | met |
| top_min_codes, top_min_wake: lowest TOP (project rows) | -0.05 V | -22.7 mV | ff_hot | six blocks extracted | met |
| injection: reset and hold injection difference (project row) | 0.3 LSB | 0.253 LSB | ss_hot (-0.100 at ff_hot) | six blocks extracted | met |
| dac_mismatch: sigma of the mid-code DNL, 30 draws (project row) | 0.12 LSB | 0.105 LSB | tt (0.099 at ss_hot) | six blocks extracted | met |
| comparator_offset: sigma of the offset as loaded, 30 draws (project row) | 5 mV | 3.32 mV | ss_hot (3.26 at tt) | six blocks extracted | met |
| device_leak, device_leak_lvt: worst off current per um, schematic and drawn sizes (project rows) | 100, 1000 nA/um | 43.9, 68.2 nA/um | ff_hot | schematic sizes and the extracted blocks' | met |
| logic_stand_in, logic_power: the stand-in's and the routed logic's power (project rows) | 10 uW each, the architecture's budget for the logic | 1.867 uW; 4.434 uW | tt | kit cells; routed netlist | met |
| goal ip_power_uw: the whole IP, codes.p_total_uw - logic_load.p_uw + flow.power_uw | 20 uW | 13.74 uW | tt | six blocks extracted and routed netlist | met |

The whole IP draws 13.74 uW at tt: 11.17 uW of transistors (VDD and VREF) less the 1.87 uW of
the logic's stand-in on VDDS, plus 4.43 uW of logic from OpenSTA on the routed `sar_ctrl` with
the activity of 64 conversions (split by block in the datasheet). A wake that ends after its
first code costs about 0.11 nJ, so one code per wake at 1000 S/s averages about 0.12 uW
(datasheet, Power). At every corner the eight codes (1020, 3, 853, 200, 682, 341, 512, 511) came
out exact. The planted faults caught in that run: the drivers' leaking bin (device_leak), the
drivers' standard output PMOS (sleep_low_supply), a 2 um TOP-VH equaliser (model_sndr_nominal)
and a logic slip that clears the main plate instead of the copy on a down decision
(logic_bench); in the blocks' own configurations, by LVS, an array unit wired to its neighbour's
plate, a crossed finger of the comparator's input pair, a copy plate's line run onto its main
plate in the sampler, VH's reset switch drawn narrower than TOP's, a runt-filter pull-up finger of
the power switch gated by the filter node, and the VCM generator's replica with its source on
VCM. The fifth fault of the
converter's configuration, a minimum-length header, was not caught: its entry did not rebuild
the layouts, so the patched header never reached the extracted netlist and sleep read 2.06 nA
as unpatched. The entry now rebuilds them. In `signoff run signoff/orgel_split.toml --only faults` on the
repaired entry each of the five patched copies failed its named row, the header's sleep at 537
nA at ff_hot (design notes); that run's clean pass, which `--only` runs on one core, was stopped,
and the clean rows are those of the CI run above, all met. `.ci/run` in a clean
clone of commit 862a925, which carries the repair, then ended SIGNOFF PASS on all seven
configurations, the converter's five faults caught, with every figure of the table the same to
the last digit. `make test` took 1775 s on 8 cores and used 199.4 CPU-minutes in the first run
and 1602 s and 186.3 CPU-minutes in the second, over the 150 that leave a 2-core machine room in
CI's 120 minutes (`signoff/pending`, rows ci-cpu and sim-time). Outside CI: the
crossings are in `doc/crossings.md`, the converter under three mismatch draws in
`doc/error-budget.md`, the converter near Nyquist against the model in `doc/model.md`; these
were run with fewer blocks drawn, as each says. Everything not yet built or not yet met is
listed in `signoff/pending`.

## Setting up and running

The project needs `signoff` (the sign-off command, installed on the build machines), ngspice 45
with its XSPICE code models and `vlnggen`, Verilator, Icarus Verilog 13, the ORFS flow in
`$FLOW_HOME` with Yosys and OpenROAD, Magic and KLayout with the SKY130 kit under
`$PDK_ROOT`, GNU make, a C++ compiler and Python 3.
`.ci/run` installs the Debian packages it uses and checks for the rest. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list
`signoff/pending`.

    make            # builds the logic for d_cosim and converts the eight inputs at typical
    make test       # builds everything, runs the script tests, runs signoff on each configuration

`make` draws every block's layout (`make gds`) and prints the eight codes against their ideal
values and the bench's figures, on the six extracted blocks. `make test` is what CI runs; it
ends with the pending list, and `.ci/run` prints its wall and CPU time. Outside CI, `make crossings` runs each block's shortest bench at the four
crossings of `offline/crossings.toml` and `make codes-mc` the converter under three fixed
mismatch draws; `make png` redraws the layouts' pictures. `make logic` runs the logic's
self-checking bench and reset test, `make flow` takes `sar_ctrl` through the stock flow, and
`make nyquist` converts a near-Nyquist sine on transistors at ss_hot and compares each code with
the model's. `make plots PLOT_RUN="name"` redraws the datasheet's plots from the folder of a
whole local `signoff run` (matplotlib is installed into `build/plots-venv` for it; the tests do
not need it).

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the top level |
| `layout/` | the Magic Tcl scripts that draw the array, the comparator, the sampler, the drivers, the power switch and the VCM generator |
| `rtl/` | SAR logic, its d_cosim wrapper and the converter's behavioural view |
| `flow/` | the stock ORFS flow's configuration, constraints and OpenSTA script for `sar_ctrl` |
| `tb/` | ngspice benches (`codes`, `wake`, `runt`, `sleep`, `vcm_loop`, `vcm_start`, `vcm_first_hold`), block benches (each drawn block's own: `comparator_trip`, `sampler_match`, `drv_injection`, `pwr_wake`, `vcm_gen_block`; the power switch's runt window, `runt_window`), mismatch benches, the array's weights, the hold decks of the model (`hold_cap`, `hold_kick`, `hold_delay`, `hold_droop`) and the near-Nyquist deck; `tb/logic/` the logic's SystemVerilog benches |
| `model/` | the converter's model (`adc_model.py`, described in `doc/model.md`) |
| `scripts/` | measurement of the converter benches (`adcmeas.py`) and of the array under mismatch (`dacmeas.py`), the model's command bench (`model_bench.py`), the logic bench (`logic_bench.sh`) and the flow's figures (`flowmeas.py`), the generators of the array, the drivers and the device-leak deck, the layout picture and the datasheet plots |
| `tests/` | tests of the scripts, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the converter and each drawn block), the locked limits and the pending list |
| `offline/` | configurations run outside CI: crossings, the converter under mismatch, the converter near Nyquist |
| `doc/` | datasheet, design reviews, review table, error budget, design notes, the model, the logic, crossings, plots |
