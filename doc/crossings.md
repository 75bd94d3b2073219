# Crossings

The locked corners pair the slow process with the low supply and the fast process with the high
supply. The crossings below pair them the other way, and set the resistors and capacitors against
the transistors. `make crossings` runs each block's shortest bench once at each of them, from
`offline/crossings.toml`, which lives outside `signoff/` so that CI does not run it; its logs go
to `build/crossings/`.

| crossing | process | temperature | supply | res, cap |
|---|---|---|---|---|
| ss_cold_hv | ss | -20 C | 1.89 V | nominal |
| ff_hot_lv | ff | 85 C | 1.71 V | nominal |
| ss_hot_rclow | ss | 85 C | 1.71 V | low |
| ff_cold_rchigh | ff | -20 C | 1.89 V | high |

## Results

`make crossings` of 2026-12-25 on the design as committed with this table (schematic blocks; the
benches that load the array simulate the extracted array). The run with the other blocks drawn
follows in the next section. Each figure is judged against the row
that reads it at the locked corners, or against the budget named beside it where no row reads it.

| block | bench | crossing | figure | judged against | met |
|---|---|---|---|---|---|
| sampler | sampler_tau | ss_cold_hv | tau(VIN) moves 0.79 ns | 1.5 ns (sampler sizing, finding O1) | yes |
| sampler | sampler_tau | ff_hot_lv | 0.61 ns | 1.5 ns | yes |
| sampler | sampler_tau | ss_hot_rclow | 0.90 ns | 1.5 ns | yes |
| sampler | sampler_tau | ff_cold_rchigh | 0.63 ns | 1.5 ns | yes |
| cdac_drv | dac_step | ss_cold_hv | injection difference 0.117 LSB | row injection, 0.3 LSB | yes |
| cdac_drv | dac_step | ff_hot_lv | 0.049 LSB | 0.3 LSB | yes |
| cdac_drv | dac_step | ss_hot_rclow | 0.060 LSB | 0.3 LSB | yes |
| cdac_drv | dac_step | ff_cold_rchigh | 0.128 LSB | 0.3 LSB | yes |
| comparator | comparator_noise | ss_cold_hv | 84.6 uV rms | 150 uV (error budget) | yes |
| comparator | comparator_noise | ff_hot_lv | 120.7 uV rms | 150 uV | yes |
| comparator | comparator_noise | ss_hot_rclow | 123.9 uV rms | 150 uV | yes |
| comparator | comparator_noise | ff_cold_rchigh | 83.1 uV rms | 150 uV | yes |
| comparator | comparator_offset | ss_cold_hv | offset -0.075 mV (no mismatch) | 5 mV sigma budget | yes |
| comparator | comparator_offset | ff_hot_lv | -0.102 mV | 5 mV | yes |
| comparator | comparator_offset | ss_hot_rclow | -0.015 mV | 5 mV | yes |
| comparator | comparator_offset | ff_cold_rchigh | -0.116 mV | 5 mV | yes |
| vcm_gen | vcm_start | ss_cold_hv | 1.97 us, VCM 0.890 V | row vcm_startup 5 us; window 0.70 to 0.95 V | yes |
| vcm_gen | vcm_start | ff_hot_lv | 3.09 us, VCM 0.815 V | 5 us; window | yes |
| vcm_gen | vcm_start | ss_hot_rclow | 2.21 us, VCM 0.810 V | 5 us; window | yes |
| vcm_gen | vcm_start | ff_cold_rchigh | 2.84 us, VCM 0.894 V | 5 us; window | yes |
| vcm_gen | vcm_loop | ss_cold_hv | phase margin 63.7 deg | row vcm_stability, 45 deg | yes |
| vcm_gen | vcm_loop | ff_hot_lv | 61.9 deg | 45 deg | yes |
| vcm_gen | vcm_loop | ss_hot_rclow | 61.0 deg | 45 deg | yes |
| vcm_gen | vcm_loop | ff_cold_rchigh | 64.6 deg | 45 deg | yes |
| pwr_switch | pwr_wake | ss_cold_hv | EN to RGOOD 3.7 ns | row rail_good, 384 ns | yes |
| pwr_switch | pwr_wake | ff_hot_lv | 4.6 ns | 384 ns | yes |
| pwr_switch | pwr_wake | ss_hot_rclow | 5.0 ns | 384 ns | yes |
| pwr_switch | pwr_wake | ff_cold_rchigh | 3.4 ns | 384 ns | yes |

## With the comparator, sampler and drivers drawn

`make crossings` of 2026-12-25 on the circuits of commit 95857c5, with the comparator, sampler
and drivers extracted as well as the array (`offline/crossings.toml` now carries their layout
keys). The
sampler is the repaired one (LVT PMOS at L 0.5), `sampler_tau` and `dac_step` hold through the
VCM generator with the comparator on TOP, and `pwr_wake` also reads the runt filter.

| block | bench | ss_cold_hv | ff_hot_lv | ss_hot_rclow | ff_cold_rchigh | judged against | met |
|---|---|---|---|---|---|---|---|
| sampler | sampler_tau: tau(VIN) spread | 0.76 ns | 0.70 ns | 0.94 ns | 0.61 ns | 1.5 ns | yes |
| sampler | sampler_tau: settling error after 770 ns | 0.113 LSB | 0.112 LSB | 0.105 LSB | 0.121 LSB | 0.25 LSB | yes |
| cdac_drv | dac_step: injection difference | 0.124 LSB | 0.084 LSB | 0.146 LSB | 0.276 LSB | row injection, 0.3 LSB | yes |
| cdac_drv | dac_step: bit-8 residue at 180 ns | 0.065 LSB | 0.091 LSB | 0.102 LSB | 0.055 LSB | 0.25 LSB | yes |
| comparator | comparator_noise | 76.5 uV | 107.7 uV | 109.8 uV | 75.7 uV | 150 uV | yes |
| comparator | comparator_offset, VH - TOP at the flip, no mismatch | -0.078 mV | -0.079 mV | -0.148 mV | -0.155 mV | 5 mV sigma budget | yes |
| vcm_gen | vcm_start | 1.98 us, 0.890 V | 3.11 us, 0.815 V | 2.23 us, 0.810 V | 2.85 us, 0.894 V | 5 us; window 0.70 to 0.95 V | yes |
| vcm_gen | vcm_loop | 63.6 deg | 61.8 deg | 60.8 deg | 64.5 deg | 45 deg | yes |
| pwr_switch | pwr_wake: EN to RGOOD | 3.7 ns | 4.5 ns | 5.0 ns | 3.4 ns | 384 ns | yes |
| pwr_switch | pwr_wake: runt filter | 48.8 ns | 56.7 ns | 67.5 ns | 39.8 ns | row runt_filter, 36 ns | yes |

`signoff sim offline/crossings.toml vcm_start vcm_loop` on commit 2960dd6, with the VCM generator
drawn at a third of its former current and every block but the power switch extracted:

| block | bench | ss_cold_hv | ff_hot_lv | ss_hot_rclow | ff_cold_rchigh | judged against | met |
|---|---|---|---|---|---|---|---|
| vcm_gen | vcm_start | 0.99 us, 0.849 V | 1.18 us, 0.774 V | 1.57 us, 0.760 V | 1.36 us, 0.862 V | row vcm_startup_fast, 3.5 us; window 0.70 to 0.95 V | yes |
| vcm_gen | vcm_loop | 72.4 deg | 69.9 deg | 70.0 deg | 72.4 deg | 45 deg | yes |

The injection difference at ff_cold_rchigh, 0.276 LSB, is the closest to its limit; the filter
there, 39.8 ns, is the shortest, still over the 30 ns runts it must ignore.

## With the power switch drawn

`signoff sim offline/crossings.toml pwr_wake` of 2026-12-25 on the circuits of commit 4005c06, with the power
switch extracted and its bench loading ENI and ENB as the converter does (the other blocks'
enable gates and drawn wiring), which the section above did not.

| block | bench | ss_cold_hv | ff_hot_lv | ss_hot_rclow | ff_cold_rchigh | judged against | met |
|---|---|---|---|---|---|---|---|
| pwr_switch | pwr_wake: EN to RGOOD | 6.1 ns | 6.9 ns | 7.9 ns | 5.3 ns | 384 ns | yes |
| pwr_switch | pwr_wake: runt filter | 48.9 ns | 56.6 ns | 68.4 ns | 39.5 ns | row runt_filter, 36 ns | yes |
| pwr_switch | pwr_wake: parking delay | 21.3 ns | 24.5 ns | 29.8 ns | 17.1 ns | | |

The filter at ff_cold_rchigh, 39.5 ns, is still the shortest, over the 30 ns runts it must
ignore.

The converter's own benches (codes, wake, sleep) are not part of `make crossings`: each takes
several CPU-minutes. The one crossing result that showed a converter-level fault was carried
into a row (below).

## What the first run found

The first `make crossings` ran on the design before the three fixes below (same day). Each fix
is in the design notes.

- **Sleep current at ff_hot_lv, 46.1 nA** (against the specification's 30 nA stretch figure).
  The first sampler_tau run at ff_hot_lv gave negative delays (tau at 0 V of -61 ns), which led
  to it: the plate drivers' standard-threshold output PMOS, gate at VDD and source at VREF, are
  only 0.21 V off at 1.71 V and conduct 1.4 nA/um at 85 C. A sleep run at that crossing
  (scratch configuration including `offline/crossings.toml`) read 46.1 nA. Fix: HVT output
  PMOS; the same run reads 1.26 nA. The case is kept as the project row `sleep_low_supply`
  (corner ff_hot at 1.71 V), with a planted fault that puts the standard PMOS back.
- **Comparator noise 163.5 uV at ff_hot_lv and 167.5 uV at ss_hot_rclow**, over the error
  budget's 150 uV (the locked ff_hot read 175 uV). Fix: integration caps of 10 x 10 um.
- **sampler_tau read wrong wherever leakage flows into the plates.** The bench took the first
  moment of the input current without removing the settled current, which biases it by
  I T^2 / 2q. Fix: the bench subtracts the current of the 50 ns before each step.
