# Error budget

We split the LSB (1.465 mV) among the random terms that set the converter's noise and the static
terms that set its DC error. Every figure below is from the schematic at tt (27 C, 1.8 V), from
the run named beside it. A row of the table that no run has measured yet says so.

## Random terms

| term | figure | LSB rms | budget | run |
|---|---|---|---|---|
| kT/C, TOP and VH sampled | 38 uV rms on each node of 2.82 pF | 0.037 | 0.04 | C_TOP from the array's netlist (1024 units of 2.645 fF and 108 fF of estimated wiring), checked by the bit-8 step of 357.5 mV in `dac_step` at tt |
| capacitor mismatch, mid-code transition | sigma_u 0.38 % at 1 x 1 um | 0.12 (sigma_DNL) | 0.12 | the kit's mismatch formula for cap_mim_m3_1; no mismatch run has been made |
| comparator noise (.noise estimate) | 137 uV rms | 0.093 | 0.10 | `comparator_noise` at tt: input-referred density in the integration phase weighted by the integration window (5.4 ns); regeneration noise is left out. 149 uV at ss_hot |
| reference settling, bit 8 step at 180 ns | below 0.0002 LSB | 0.0002 | 0.05 | `dac_step` at tt (m8_err_lsb and c8_err_lsb; VREF through 10 ohm) |

The comparator figure is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The three measured random terms add (RSS) to 0.10 LSB
rms beside the 0.289 LSB of quantisation.

## Static terms

| term | figure | budget (LSB) | run |
|---|---|---|---|
| comparator offset with kickback | stand-alone offset 0.03 to 0.04 mV with hysteresis of 0.01 mV; against the DAC's 300 ohm top-plate impedance about 0.12 mV (0.08 LSB) | 0.5 | the comparator's offset and kickback decks at tt (block decks outside the project's benches, not rerun by CI) |
| reset and hold injection difference | 0.07 LSB (TOP -0.84 mV, VH -0.95 mV) | 0.3 | `dac_step` at tt (inj_diff_lsb), with the equaliser and transmission-gate switches |
| sampling and settling gain | 5e-6 LSB after 2 cycles; tau(VIN) moves 0.65 ns over 0 to 1.5 V | 0.3 | `sampler_tau` at tt and the sampler's settling deck |
| DAC weights, extracted | not run; the schematic array has exact weights | 0.15 | needs the drawn array |
| VH droop by leakage over a conversion | not run | 0.1 | none yet |

The DAC's attenuation by TOP's parasitic capacitance (the bit-8 step is 357.5 mV against 375 mV
ideal) scales the input and the reference alike, so it is no gain error.
