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
 CLK, EN --> [sar_ctrl.sv in d_cosim] --> kit hd buffers on VDDS --> TPR SMP DEN DM DC, strobe
 EN --> [pwr_switch: header, pull-down, always-on ENI/ENB, rail-good] --> VDDS, RGOOD
 D9..D0, DRDY <-- kit output buffers on VDDS
```

| block | file | job |
|---|---|---|
| sampler | `spice/sampler.spice` | LVT transmission gates sized by weight, gate drive qualified by ENI |
| cdac_array | `spice/cdac_array.spice` | 1024 cap_mim_m3_1 units of 1 x 1 um, one instance each, and a dummy ring (typed out by `scripts/gen_cdac_array.py`) |
| cdac_drv | `spice/cdac_drv.spice` | binary-sized tri-state drivers from VREF and VSS, NMOS reset of TOP and VH, equaliser, C_H of 1061 units, power-down clamps (typed out by `scripts/gen_cdac_drv.py`) |
| comparator | `spice/comparator.spice` | StrongARM latch and NAND SR latch, reset by ENI |
| vcm_gen | `spice/vcm_gen.spice` | res_high_po divider and flipped-voltage follower with a replica, gated and clamped |
| pwr_switch | `spice/pwr_switch.spice` | PMOS header for VDDS, pull-down, always-on enable buffers, rail-good detector |
| adc_top | `spice/adc_top.spice` | the converter: leaf blocks, kit buffers, the logic in d_cosim, an estimate of the logic's load on VDDS |
| sar_ctrl | `rtl/sar_ctrl.sv` | SAR control; `rtl/sar_cosim.sv` wraps it for d_cosim |

## Results

Figures from the whole sign-off run that `.ci/run` made in a clean clone on 2026-12-24
(`signoff run signoff/orgel_split.toml`, SIGNOFF OPEN), on the schematic: every block is
transistors from its SPICE netlist with estimated wire loads, and the array is not drawn yet.
Worst value over the corners each row is judged at (tt; ss_cold -20 C 1.71 V; ss_hot 85 C 1.71 V;
ff_hot 85 C 1.89 V).

| row | limit | figure | where | status |
|---|---|---|---|---|
| codes_typ: worst code error, eight inputs, tt | 2 LSB | 0 LSB | tt | met (schematic) |
| codes_all: worst code error, every corner | 3 LSB | 1 LSB | ff_hot (0 at the others) | met on the schematic; the extracted array is pending |
| wake_first: first code against settled code | 2 LSB | 0 LSB | every corner | met (schematic) |
| wake_latency: enable to first code | 2 periods | 1.77 periods | every corner | met (schematic) |
| sleep: power-down supply plus reference current | 100 nA | 1.07 nA | ff_hot | met (schematic) |
| sleep_stretch | 30 nA | 1.07 nA | ff_hot | met (schematic) |
| power: supply plus reference, converting | 45 uW | 16.3 uW | tt | met (schematic) |
| vcm_stability: FVF loop phase margin, both loads | 45 deg | 48.8 deg | ff_hot (60 to 63 at the others) | met (schematic) |
| vcm_startup: VCM within 1 % after enable | 5 us | 3.64 us | ss_cold | met (schematic) |
| rail_good: EN to RGOOD with the logic's load on VDDS (project row) | 384 ns | 4.6 ns | ss_hot | met (schematic) |
| model_lin, model_sndr, model_agree | see the limits | not measured | | pending: the model is not built |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_route | see the limits | not measured | | pending: the logic's bench and flow are not built |

At tt the eight codes (1020, 3, 853, 200, 682, 341, 512, 511) all came out exact; at ff_hot 200 and
682 read one high. TOP stayed within -0.28 and 1.56 V over the runs. The whole CI run took 503 s
on 8 cores; each codes run took 434 to 458 s and each wake run 294 to 318 s of wall time, one
ngspice thread each, with another codes run beside them. Everything not yet built or not yet met is listed in `signoff/pending`.

## Setting up and running

The project needs `signoff` (the sign-off command, installed on the build machines), ngspice 45
with its XSPICE code models and `vlnggen`, Verilator, GNU make, a C++ compiler and Python 3.
`.ci/run` installs the Debian packages it uses and checks for the rest. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list
`signoff/pending`.

    make            # builds the logic for d_cosim and converts the eight inputs at typical
    make test       # builds everything, runs the script tests, runs signoff on each configuration

`make` prints the eight codes against their ideal values and the bench's figures. `make test`
is what CI runs; it ends with the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, and the top level |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `tb/` | ngspice benches (`codes`, `wake`, `sleep`, `vcm_loop`, `vcm_start`) and block checks |
| `scripts/` | measurement of the converter benches (`adcmeas.py`), the generators of the array and the drivers |
| `tests/` | tests of the scripts, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review of the plan, review table, error budget, design notes |
