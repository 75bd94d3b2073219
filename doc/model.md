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
`hold_cap` and `hold_delay`. The offset moves every transition alike, so it leaves DNL, INL and
SNDR unchanged (the sine keeps 29 LSB from either end, against an offset sigma of about 2 LSB).
The residues, the droop and the sampling kick are taken at nominal only. The nominal run prints
its figures with those terms removed (dnl_max_draw_terms_lsb, inl_max_draw_terms_lsb,
sndr_draw_terms_db) to show what a draw leaves out.

## Runs

From the CI run of 2026-12-25 on commit 95857c5 (`.ci/run` in a clean clone, `signoff run
signoff/orgel_split.toml`), with the array, comparator, sampler and drivers extracted and the
VCM generator and power switch schematic, eight runs side by side on 8 cores.

| run | corner | samples | agree_lsb | dnl_max_lsb | inl_max_lsb | sndr_db | wall time |
|---|---|---|---|---|---|---|---|
| model | tt | nominal | 0 | 0.078 | 0.108 | 61.05 | 542 s |
| model | ss_cold | nominal | 0 | 0.085 | 0.073 | 58.40 | 519 s |
| model | ss_hot | nominal | 0 | 0.090 | 0.121 | 60.61 | 507 s |
| model | ff_hot | nominal | 0 | 0.106 | 0.138 | 60.94 | 528 s |
| model_nominal (no transistor codes) | ss_hot | nominal | | 0.090 | 0.121 | 60.61 | 154 s |
| model | ss_hot | 101 draws | | 0.039 to 0.332 (median 0.155) | 0.051 to 0.262 (median 0.130) | 59.99 to 60.71 (median 60.57) | 22 to 40 s a draw (median 26.5) |

At every corner the model and the transistors read the same eight codes, each the ideal one.
All 100 draws of row model_lin have |DNL| <= 0.5 and |INL| <= 1 LSB; all 101 draws reach 58 dB
and 100 of them 60 dB, so rows model_lin, model_sndr and model_sndr_stretch are met. The nominal
run's wall time is mostly the transistor converter. A draw is mostly `hold_delay` (about 24 s
with the machine shared), against the architecture's 20 s for the whole draw (`signoff/pending`,
row sim-time).

Nominal parameters (tt / ss_cold / ss_hot / ff_hot):

| parameter | figure |
|---|---|
| sampling delay at the hold, 0.15 / 0.75 / 1.35 V (hold_delay) | -2.66, -2.28, -1.91 / -4.03, -3.24, 0.31 / -3.31, -2.55, -1.60 / -1.95, -1.64, -1.45 ns |
| its spread | 0.75 / 4.34 / 1.71 / 0.50 ns |
| tau(VIN) spread of the sampler alone, printed only | 0.74 / 1.69 / 1.23 / 0.52 ns |
| comparator noise (.noise estimate) | 91 / 72 / 99 / 115 uV rms |
| kT/C of VH - TOP | 52 / 42 / 50 / 64 uV rms |
| C_TOP | 3085 / 3917 / 3921 / 2406 fF |
| V_os referred to VIN, with the converter's VCM generator | within 0.08 mV of zero at every corner (the search's resolution) |
| k1, k2 | -14.2, -2.9 / -1.0, +4.3 / -10.9, -2.4 / -14.7, -5.0 uV/V, uV/V^2 |
| D | +2.1 / +9.3 / -0.7 / +2.3 V/s (at most 0.025 LSB over a conversion) |
| residues: hold, bit-8 main, bit-8 copy | 92, 114, 2.5 / 74, 81, 5.8 / 68, 105, 4.9 / 128, 149, 3.3 uV |

The residues are read in `dac_step`, which now holds TOP through the VCM generator with the
comparator on it. They reach 0.1 LSB at 180 ns, where the deck with an ideal VCM and 20 fF for
the comparator read at most 1.1 uV. The cause was not traced; the comparator's input device,
whose tail floats between strobes, is the likely path of a slow tail on TOP. The budget for a
step is 0.25 LSB at 180 ns. Without the terms a draw leaves out, the
nominal figures move by at most 0.03 LSB of DNL and 0.04 dB of SNDR (tt: 61.05 with, 61.08 dB
without; ss_cold 58.40 and 58.44).

At ss_cold the hold's delay moves by 4.3 ns over the input range and the nominal SNDR is
58.40 dB, inside the specification's 58 dB but below the 60 dB stretch; the SNDR rows are judged
at ss_hot only, and no draws were run at other corners.

Near Nyquist (`make nyquist`, outside CI): the whole converter at ss_hot converts 24 samples of
a -0.5 dBFS sine at 11/24 of the sample rate after one wake, and `scripts/nyquist_model.py`
compares each code with the model's at the same input (design notes, "Near Nyquist").
Run of 2026-12-25 on the circuits of commit 2d42e7d (`make nyquist`; the transistor run, which
the offset deck does not enter, was made just before that commit and took 1159 s): the transistors' codes spread 0.295 LSB rms about a fitted delay of 0.17 ns,
where the quantiser alone gives 0.317 LSB for these 25 inputs, so no sampling error shows. The
model first agreed at only 19 of the 25 holds, 1 LSB low at the other six: its offset came from
a comparator_offset deck with an ideal VCM source, which read 0.35 mV less offset at the input
than the converter has (design notes, "Near Nyquist"). With that deck on the converter's own
VCM generator (`signoff sim signoff/orgel_split.toml model --corner ss_hot --samples 0`, offset
-0.439 mV at the input) the model reads the transistors' code at 24 of 25 holds and 1 LSB above
it at the last (0.0525 V, 0.16 LSB from a transition), with a spread of 0.272 LSB rms. The
nominal figures at ss_hot in that run: DNL 0.100 LSB, INL 0.089 LSB, SNDR 60.52 dB, agree_lsb 0.
