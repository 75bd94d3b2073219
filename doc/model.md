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

    VIN_held = VIN(t - d_0) - (d(VIN) - d_0) dVIN/dt

with d(VIN) the sampling delay at the hold, interpolated between its three levels, and d_0 their
mean (a pure delay). The delay is the hold's own, after the mirror level as a sine near Nyquist
gives it: the sampler's lag and the share of TOP's current that the TOP-VH equaliser carries as
it opens, whose on-resistance follows VCM at the hold and so the previous code (design notes,
"Near Nyquist"). The sampler's own tau(VIN) is printed beside it at nominal; it holds only the
first part. The sine is 4096 samples at 200 kS/s with 2039 cycles (99.56 kHz) at -0.5 dBFS, and SNDR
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
| d(VIN) | `tb/hold_delay.spice` (the front end with the VCM generator, the mirror code on the plates, ramps of 0.41 V/us up and down through the hold at 0.15, 0.75 and 1.35 V) | delay_0_ns to delay_2_ns |
| tau(VIN), printed only | `tb/sampler_tau.spice` (seven levels) | tau_0 to tau_6 |
| r_i | `tb/dac_step.spice` (180 ns against 380 ns) | hold_err_lsb, m8_err_lsb, c8_err_lsb |
| k1, k2 | `tb/hold_kick.spice` (input steps of +VREF/2, -VREF/2 and none before the hold, real VCM generator) | d_up_uv, d_down_uv, d_still_uv |
| D | `tb/hold_droop.spice` (a conversion's length in hold) | droop_v_per_s |

The comparator noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The bench prints it as such.

A draw runs only what its seed moves and its figures need: `array_weights`, `comparator_noise`,
`hold_cap`, `hold_kick` and `hold_delay`. The offset moves every transition alike, so it leaves
DNL, INL and SNDR unchanged (the sine keeps 29 LSB from either end, against an offset sigma of
about 3 LSB). The residues and the droop are taken at nominal only. The nominal run prints its
figures with those terms removed (dnl_max_draw_terms_lsb, inl_max_draw_terms_lsb,
sndr_draw_terms_db) to show what a draw leaves out.

## Runs

Runs of 2026-12-25, `signoff sim signoff/orgel_split.toml model`, extracted array, every other
block schematic, on this machine with other work beside it. The tt, ss_cold and ff_hot runs
integrated `comparator_noise`'s transient with Gear, an intermediate form of that deck (see the
design notes); at ss_hot nominal that form and the final one read 110.012 and 110.003 uV.

| run | corner | samples | agree_lsb | dnl_max_lsb | inl_max_lsb | sndr_db | wall time |
|---|---|---|---|---|---|---|---|
| `--corner tt --samples 0` | tt | nominal | 0 | 0.061 | 0.074 | 60.97 | 690 s |
| `--corner ss_cold --samples 0` | ss_cold | nominal | 0 | 0.079 | 0.071 | 60.61 | 550 s |
| `--corner ss_hot --samples 101 -j 3` | ss_hot | nominal | 0 | 0.098 | 0.088 | 60.70 | 337 s |
| same run | ss_hot | 101 draws | | 0.035 to 0.375 (median 0.130) | 0.053 to 0.287 (median 0.127) | 60.17 to 60.79 (median 60.62) | 19 to 38 s a draw (median 22.7) |
| `--corner ff_hot --samples 0` | ff_hot | nominal | 0 | 0.076 | 0.090 | 60.81 | 450 s |

At every corner the model and the transistors read the same eight codes, each the ideal one.
All 101 draws at ss_hot have |DNL| <= 0.5 and |INL| <= 1 LSB and an SNDR of at least 60 dB, so
rows model_lin (100 draws), model_sndr and model_sndr_stretch are met. With `--samples 101` every
sampled row read all 101 draws. The nominal run's wall time is mostly the transistor converter
(codes 277 s at ss_hot); a draw alone took about 26 s at ss_hot before the machine was shared
(sampler_tau 10.7 s, hold_kick 11.3 s), against the architecture's 20 s.

Nominal parameters (tt / ss_cold / ss_hot / ff_hot):

| parameter | figure |
|---|---|
| tau(VIN) spread over 0 to 1.5 V | 0.65 / 1.60 / 1.27 / 0.47 ns |
| comparator noise (.noise estimate) | 101 / 79 / 110 / 130 uV rms |
| kT/C of VH - TOP | 52 / 42 / 50 / 65 uV rms |
| C_TOP | 3060 / 3891 / 3892 / 2381 fF |
| V_os | 0.089 / 0.401 / 0.050 / 0.205 mV |
| k1, k2 | -38.9, -26.7 / -59.8, -38.5 / -67.2, -38.5 / -7.7, -8.4 uV/V, uV/V^2 |
| D | -0.7 / +8.2 / -6.1 / -2.8 V/s |
| residues | at most 1 uV |

Without the terms a draw leaves out, the nominal figures move by at most 0.017 LSB of DNL and
0.11 dB of SNDR (ff_hot: 60.81 with, 60.92 dB without). Most of that SNDR difference is the
offset, which moves the input against the quantiser's levels and so changes the pattern of the
quantisation error in a 4096-sample record; a draw's own offset, which it does not simulate,
does the same. The sampler tau's mean moves by up to 1.4 ns between draws and its spread by
0.07 ns.

Not run: the model's sine against transistors near Nyquist (a make target outside CI in the
plan), and draws at corners other than ss_hot.
