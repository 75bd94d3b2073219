# Converter model

`model/adc_model.py` is a behavioural model of the split-MSB conversion in NumPy, with one term
for each error that the block runs measure. `scripts/model_bench.py` is the command bench `model`
of `signoff/orgel_split.toml`: it runs the block decks at the corner and sample signoff gives it,
through signoff's header and netlist (so the array is the extracted one and every other block its
schematic), builds the model from their logs, and prints its figures. At nominal it also runs the
whole converter (`tb/codes.spice`) and compares the model's eight codes with the transistors'.

## Equations

All voltages are at TOP, as VH - TOP, and C_TOP is TOP's total capacitance with its parasitics.
With S the sum of the twenty plate capacitances and A the capacitance at VREF, the comparator
sees

    VH - TOP = (S VIN - VREF A) / C_TOP + e

and decides up when this is positive. A starts at the copy half with CD (copy plates at VREF,
main plates at VSS). After each up decision for bit j the main plate j-1 goes from VSS to VREF
(A += C_M(j-1)); after a down decision the copy plate j-1 goes from VREF to VSS
(A -= C_C(j-1)). Bit 0 is decided without a further step. Ideal plates give code = floor(VIN/LSB).
The static transfer is written directly: the transition into code c is decided by c's lowest
set bit, with A = CD + the copy plates below it + every decided pair above it, so

    T(c) = (VREF A - C_TOP e) / S

which is the level `scripts/dacmeas.py` uses (a test holds the two together, and another holds
the converter to flip at every T(c)). DNL of codes 1 to 1022 and INL of transitions 1 to 1023
are taken against the endpoint LSB.

The error e of decision i (i = 0 for bit 9, 9 for bit 0) is

    e = -a V_os + k1 dV + k2 dV^2 + r_i + D (i + 1) T_clk + n_kTC + n_cmp,i

| term | meaning |
|---|---|
| a = S / C_TOP | attenuation, which refers TOP voltages to the input |
| V_os | comparator flip referred to the input, less the array's own MSB error |
| dV | the held input less the one before it: its sampling charge moves VCM before the hold |
| r_i | settling residue of the last step, scaled by that step and lagging it |
| D | droop of VH - TOP in hold |
| n_kTC | kT/C of TOP and VH, one draw a sample |
| n_cmp | comparator noise, one draw a decision |

TOP and VH take the same VCM sample, so VCM's level drops out and only its movement between the
switch openings remains, as k1 and k2. The held input of a sine is

    VIN_held = VIN(t - tau_0) - (tau(VIN) - tau_0) dVIN/dt

with tau_0 the mean of the seven tau figures (a pure delay) and tau(VIN) interpolated between
them. The sine is 4096 samples at 200 kS/s with 2039 cycles (99.56 kHz) at -0.5 dBFS, and SNDR
is the coherent signal bin against every other bin but DC. Ideal plates give 61.45 dB. The noise
is drawn from the sample's seed (seed 0 at nominal). The eight DC inputs are converted in the
codes bench's order, noise-free, starting from plates parked at VSS.

## Parameters

| parameter | deck | figure |
|---|---|---|
| plate capacitances, C_TOP | `tb/array_weights.spice` (AC, plates loaded by their drivers and TGs) | c_ff_PLATE, c_top_ff |
| C_H for kT/C | `tb/hold_cap.spice` (AC into VH in hold, as loaded) | c_hold_ff |
| kT/C | k T (1/C_TOP + 1/C_H) at the corner's temperature | |
| V_os | `tb/comparator_offset.spice` (input search, with kickback, as loaded) | vin_offset_mv |
| comparator noise | `tb/comparator_noise.spice` (.noise estimate, integration window) | noise_uv |
| tau(VIN) | `tb/sampler_tau.spice` (seven levels) | tau_0 to tau_6 |
| r_i | `tb/dac_step.spice` (180 ns against 380 ns) | hold_err_lsb, m8_err_lsb, c8_err_lsb |
| k1, k2 | `tb/hold_kick.spice` (input steps of +VREF/2, -VREF/2 and none before the hold, real VCM generator) | d_up_uv, d_down_uv, d_still_uv |
| D | `tb/hold_droop.spice` (a conversion's length in hold) | droop_v_per_s |

The comparator noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The bench prints it as such.

A draw runs only what its seed moves and its figures need: `array_weights`, `comparator_noise`,
`sampler_tau`, `hold_cap` and `hold_kick`. The offset moves every transition alike, so it leaves
DNL, INL and SNDR unchanged (the sine keeps 29 LSB from either end, against an offset sigma of
about 3 LSB). The residues and the droop are taken at nominal only. The nominal run prints its
figures with those terms removed (dnl_max_draw_terms_lsb, inl_max_draw_terms_lsb,
sndr_draw_terms_db) to show what a draw leaves out.

## Runs

Runs of 2026-12-25, `signoff sim signoff/orgel_split.toml model`, extracted array, every other
block schematic, on this machine with other work beside it.

RESULTS_TABLE
