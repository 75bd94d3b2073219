# Error budget

We split the LSB (1.465 mV at the input; about 1.39 mV at TOP, where TOP's parasitic capacitance
attenuates the DAC's steps) among the random terms that set the converter's noise and the static
terms that set its DC error. Unless a row names another run, the figures are from the CI run of
2026-12-26 on commit 00b4d74 (`.ci/run` in a clean clone), whose model bench runs the block decks
at each corner with all six blocks extracted (array, drivers, sampler, comparator, VCM generator,
power switch); four figures are given in the order tt / ss_cold -20 C 1.71 V / ss_hot 85 C 1.71
V / ff_hot 85 C 1.89 V. C_H is 1131 units of the array's unit capacitor. A term that no run has
measured says so. Every term stays inside its budget at ss_hot, where the architecture sets the
noise budget; at ff_hot kT/C and the bit-8 residue are over theirs, and the model, which carries
both at every corner, gives ff_hot an SNDR of 60.79 dB.

## Random terms

| term | figure | LSB rms | budget | run |
|---|---|---|---|---|
| kT/C, TOP and VH sampled | 50.8 / 41.4 / 49.2 / 62.9 uV rms; C_TOP 3051 / 3883 / 3888 / 2373 fF as the model reads it | 0.036 / 0.029 / 0.035 / 0.045 | 0.04 at ss_hot, where the SNDR rows are judged; over it at ff_hot | model bench: `hold_cap` (C_H as loaded) and `array_weights` (C_TOP), k T (1/C_TOP + 1/C_H) |
| capacitor mismatch, mid-code transition | sigma of the mid-code DNL 0.105 (tt), 0.099 (ss_hot) | 0.105 | 0.12 | `dac_mismatch`, 30 fixed-seed samples, extracted array (row dac_mismatch) |
| comparator noise (.noise estimate) | 90.6 / 71.6 / 99.4 / 114.8 uV rms | 0.065 / 0.051 / 0.070 / 0.083 | 0.10 | `comparator_noise`: input-referred density in the integration phase weighted by the integration window; regeneration noise left out |
| reference settling, bit-8 residue at 180 ns, on TOP - VH as the comparator sees it | 66.8 / 47.2 / 61.6 / 99.7 uV; the copy step's 1.0 / 1.3 / 1.3 / 0.5 uV | 0.046 / 0.032 / 0.042 / 0.068 (static for a given decision) | 0.05 at ss_hot; over it at ff_hot | `dac_step` (main_residue_uv and copy_residue_uv in the model bench; m8_err_lsb and c8_err_lsb in `signoff sim signoff/orgel_split.toml dac_step --corner C --samples 0` on the same circuits read the same). M8 reaches VREF within 10 uV in 20 ns; the residue is the comparator's idle tail recharging after TOP has moved 355 mV, which VH follows too (design notes) |

The comparator figure is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The measured random terms add (RSS) to 0.13 LSB rms
at tt and 0.14 at ff_hot beside the 0.289 LSB of quantisation. The model (`doc/model.md`) takes
these terms from the same decks and adds the sampling kick on VH - TOP and the sampling delay at
the hold against the input level; its nominal SNDR at -0.5 dBFS near Nyquist is 61.01 / 60.43 /
60.90 / 60.79 dB.

## Static terms, nominal devices

| term | figure | budget (LSB) | run |
|---|---|---|---|
| comparator offset with kickback and the hold's static offset, referred to VIN | -0.375 / -0.125 / -0.375 / -0.375 mV, the midpoints of the search's last 0.25 mV bracket (at most 0.34 LSB) | 0.5 | `comparator_offset` without mismatch: the comparator as loaded in the converter (TOP's impedance, C_H, the kit strobe gate, the VCM generator), found by an input search |
| decision error of the 1 ns time step | none since the integration caps are 10 x 10 um; before, up to 0.55 LSB at ff_hot, wrong both ways (finding D5) | none: numerical | residues written before each strobe by a probe copy of the codes deck at ff_hot, 1 ns and 0.5 ns steps (design notes, D5) |
| reset and hold injection difference | 0.173 / 0.063 / 0.253 / -0.100 LSB | 0.3 | `dac_step` (inj_diff_lsb), row injection |
| sampling and settling gain | 5e-6 LSB after 2 cycles; tau(VIN) moves 0.58 / 1.37 / 0.98 / 0.47 ns over 0 to 1.5 V | 0.3 | `sampler_tau` in the model bench; the settling figure is from the sampler's settling deck at tt (a block deck outside the project's benches, an earlier run) |
| DAC weights, extracted | worst systematic weight error 0.043 / 0.033 / 0.033 / 0.056 LSB | 0.15 | `array_weights` in `signoff run signoff/cdac_array.toml` (row weight_error) |
| VH droop by leakage over a conversion | d(VH - TOP)/dt -0.30 / -0.17 / -1.11 / +0.32 V/s, first decision to last -0.0008 / -0.0005 / -0.0030 / +0.0009 LSB | 0.1 | `hold_droop` in the model bench |

The DAC's attenuation by TOP's parasitic capacitance scales the input and the reference alike, so
it is no gain error.

## Under mismatch

The DC rows are for nominal devices; mismatch moves the comparator's offset far more than any
nominal term:

- `comparator_offset`, 30 fixed-seed samples: sigma 3.26 mV (tt) and 3.32 mV (ss_hot) of
  VH - TOP at the flip, 2.3 LSB, against the project's own budget of 5 mV (row
  comparator_offset). It shifts every code alike. With the earlier 8 x 0.35 um input pair and an
  ideal VCM source in the deck, another set of draws read 5.74 and 5.86 mV, and 3.81 and 3.92 mV
  with the present pair (design notes).
- `make codes-mc` (the whole converter at tt for three fixed seeds, extracted array, outside
  CI), 2026-12-25, before the equaliser and the comparator's input pair were resized and before
  the other blocks were drawn: draw 1 read every code 3 LSB high, draw 2 every code 2 LSB high,
  draw 3 read 2 to 3 LSB low (mean -2.5 LSB); so the draws' offsets are +3, +2 and -2.5 LSB,
  and the codes are otherwise exact. It has not been run since.
