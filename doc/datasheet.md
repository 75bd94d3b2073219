# orgel-split datasheet

orgel-split is a 10-bit, 200 kS/s successive-approximation ADC with a single-ended input for the
sensor hub of a wearable ECG and PPG patch. The hub keeps it powered down between short bursts of
conversions. It converts from a 500 ohm source without a buffer, gives a right first code 1.77
conversion periods after EN rises, and draws about a nanoampere in power-down. Its
capacitor DAC is split-MSB with charge recycling: the MSB capacitor is a copy of the rest of the
array, so no down decision draws charge from the reference. The scheme is the one set out in
"An energy-efficient charge recycling approach for a SAR converter with capacitive DAC"
(Ginsburg and Chandrakasan, 2005), as summarised in "Analysis of the architecture of
successive-approximation register ADC and approaches to its improvement" (2023, in Ukrainian),
section "Analysis of the features of the basic architecture".

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V; also the always-on enable buffers and the VCM generator |
| VSS | supply | ground |
| VREF | input | reference, 1.5 V from the hub; sets full scale, draws only the DAC's charge |
| VIN | analog input | 0 to VREF, from a source of at most 500 ohm |
| CLK | input | 2.6 MHz clock, 13 cycles a conversion |
| EN | input | high to convert; low powers the converter down from any state |
| D9..D0 | output | the code, D9 the MSB; 0 in power-down |
| DRDY | output | high for one clock period when a new code is on D9..D0; 0 in power-down |

D9..D0 and DRDY are driven by the kit's buf_2 from the gated rail VDDS, and were loaded with
50 fF each in every bench.

## Timing

A conversion takes 13 cycles of CLK (5.0 us at 2.6 MHz, 200 kS/s). Cycles are counted from a
rising edge of CLK.

| event | when |
|---|---|
| sampling starts (plates track VIN) | falling edge of cycle 12 of the previous conversion |
| sampling instant (TOP and VH held) | falling edge of cycle 1 |
| decisions, MSB first | falling edges of cycles 2 to 11 |
| D9..D0 change, DRDY rises | rising edge of cycle 12 |
| DRDY falls | rising edge of the next cycle 0 |

Read D9..D0 on the falling edge of DRDY, or at any time until the next DRDY. The input must be
settled at the sampling instant; it may move during the decisions. After EN rises, the power
switch raises the gated rail and RGOOD within a few nanoseconds, the logic leaves reset on the
second rising edge of CLK, and the first conversion samples for 8 more cycles (WAKE_CYCLES), long
enough for the VCM generator to settle. The first code then comes at most 1 + 2 + 8 + 13 = 24
cycles after EN, 1.77 conversion periods in every bench, and is as right as every later one. EN
may fall at any time: the converter clamps TOP and the hold node before it parks the plates, so
power-down from the middle of a conversion leaves every node inside the rails.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.71 V | 1.8 V | 1.89 V |
| temperature | -20 C | 27 C | 85 C |
| VREF | | 1.5 V | |
| CLK | | 2.6 MHz | |
| VIN | 0 | | VREF |
| source resistance | | | 500 ohm |

The corners judged are tt (27 C, 1.8 V), ss_cold (-20 C, 1.71 V), ss_hot (85 C, 1.71 V, resistors
and capacitors high) and ff_hot (85 C, 1.89 V, resistors and capacitors low).

## Figures

Every figure below comes from one run, the CI run of 2026-12-25 on commit 2d42e7d:
`.ci/run` in a clean clone, which ran `signoff run signoff/orgel_split.toml` whole (its
`spec/values.csv` and the logs of its benches). The CI run of commit 5c7e3f3, which changed only
documents, plots and the pending list, read the same figures. "min" and "max" are over the
corners at which the row is judged, "typ" is tt. A row judged at one corner gives its figure on
the side of its limit (max under an upper limit, min under a lower one); the logic's rows, which
have no process corner, give theirs under typ, and the flow's slacks are the worst of its slow
and fast Liberty corners. The source column says what was simulated:

- extracted array: the transistor benches, with the capacitor array as the netlist extracted
  from its layout and every other block as its SPICE netlist (signoff prints these rows as "met
  on the schematic", since no other block is drawn);
- schematic: transistor benches with no extracted layout in them;
- model: the converter model (`doc/model.md`), whose parameters come from block runs with the
  extracted array at the same corner and sample;
- RTL: the logic's benches in Icarus; routed netlist: `sar_ctrl` through the stock flow.

| figure | min | typ | max | limit | judged at | source |
|---|---|---|---|---|---|---|
| code error at eight DC inputs (1020, 3, 853, 200, 682, 341, 512, 511), untrimmed | 0 | 0 | 0 LSB | 2 LSB at tt, 3 LSB at every corner | every corner | extracted array |
| first code after enable, against the settled code | 0 | 0 | 0 LSB | 2 LSB | every corner | extracted array |
| enable to first code | 1.770 | 1.770 | 1.770 periods | 2 periods | every corner | extracted array |
| supply plus reference power, converting | 15.95 (ss_cold) | 18.48 | 22.32 (ff_hot) uW | 45 uW at tt | every corner | extracted array |
| supply plus reference current in power-down | | | 1.42 nA (ff_hot) | 100 nA, stretch 30 nA | ff_hot | extracted array |
| the same at 1.71 V | | | 1.27 nA | 30 nA (project row) | ff_hot | extracted array |
| VCM within 1 % after enable | 2.04 (ff_hot) | 2.77 | 3.76 (ss_cold) us | 5 us | every corner | extracted array |
| VCM loop phase margin, both loads | 60.0 (ss_cold) | 62.7 | 64.5 (ff_hot) deg | 45 deg | every corner | extracted array |
| EN to RGOOD | 3.71 (ff_hot) | 4.10 | 5.41 (ss_hot) ns | 384 ns (project row) | every corner | schematic |
| lowest TOP while converting and waking | -17.6 (ff_hot) | -13.9 | -11.0 (ss_cold) mV | -50 mV (project rows) | every corner | extracted array |
| lowest of TOP and VH after power-down mid-conversion | 22 (ss_cold) | 24 | 86 (ss_hot) nV | -50 mV (project rows) | every corner | extracted array |
| VDD less the highest of TOP and VH after power-down mid-conversion | 0.898 (ss_hot) | 0.949 | 0.984 (ff_hot) V | -0.05 V (project row) | every corner | extracted array |
| reset and hold injection difference | -0.140 (ss_hot) | 0.205 | 0.205 (tt) LSB | -0.3 to 0.3 LSB (project row) | every corner | extracted array |
| sigma of the mid-code DNL, 30 draws | 0.084 (ss_hot) | 0.089 | 0.089 (tt) LSB | 0.12 LSB (project row) | tt, ss_hot | extracted array |
| sigma of the comparator offset as loaded, 30 draws | 3.19 (tt) | 3.19 | 3.32 (ss_hot) mV | 5 mV (project row) | tt, ss_hot | extracted array |
| worst off current per um, standard and HVT sizes | 0.007 (ss_cold) | 0.32 | 43.9 (ff_hot) nA/um | 100 nA/um (project row) | every corner | schematic |
| the same, LVT sizes | 0.008 (ss_cold) | 8.3 | 850 (ff_hot) nA/um | 1000 nA/um (project row) | every corner | schematic |
| model code against transistor code, eight DC inputs | 0 | 0 | 0 LSB | 1 LSB | every corner | model and extracted array |
| draws with \|DNL\| <= 0.5 LSB and \|INL\| <= 1 LSB | 100 of 100 | | | 95 of 100 | ss_hot | model |
| draws with SNDR >= 58 dB; >= 60 dB | 101 and 100 of 101 | | | median draw (0.5), both | ss_hot | model |
| SNDR at -0.5 dBFS near Nyquist, nominal devices | 60.52 dB | | | 58 dB (project row) | ss_hot | model |
| logic bench: failed checks; unknown outputs after reset; wrong starts | | 0; 0; 0 | | 0 | no corner | RTL |
| sar_ctrl routed at 2.6 MHz, 5 % derate: setup slack; hold slack | 9.00 ns (slow); 0.125 ns (fast) | | | 0 ns | slow and fast Liberty corners | routed netlist |
| sar_ctrl: DRC violations after routing | | 0 | | 0 | | routed netlist |

The DC code rows are untrimmed and for nominal devices: offset and gain are included. The
corners are tt, ss_cold, ss_hot and ff_hot (Operating conditions). signoff judged every row above
and the run ended SIGNOFF PASS for both configurations.

## Power

Converting at 200 kS/s with the eight inputs of the codes bench, from VDD and VREF together:
18.48 uW at tt, 15.95 at ss_cold, 16.55 at ss_hot and 22.32 at ff_hot. At tt it divides as
follows.

| part | power at tt | from |
|---|---|---|
| reference: the DAC's charge from VREF | 1.15 uW | codes bench, p_ref_uw |
| standing current from VDD with the converter idle in sampling, mostly the VCM generator's bias | 8.64 uW (4.80 uA) | vcm_start bench, i_on_ua times VDD |
| switching from VDD: comparator, drivers and their gate logic, sampler gate drive, kit buffers and the stand-in for the logic's clock load | 8.69 uW | the rest of the codes bench's 18.48 uW |
| transistors in all | 18.48 uW | codes bench, p_total_uw (extracted array) |
| SAR logic, routed `sar_ctrl` | 9.83 uW: flops 5.11, clock tree 2.95, data logic and port buffers 1.77 | flow bench, OpenSTA at tt_025C_1v80 with the activity of 64 conversions at 200 kS/s (routed netlist) |
| whole IP | at most 28.3 uW | the sum |

The sum counts the logic's clock load twice: the transistor benches carry a stand-in for it on
VDDS (a kit clkbuf_4 driving 0.2 pF and the rail's capacitance), whose C V^2 f at 2.6 MHz is
about 1.7 uW, because the d_cosim logic draws no current of its own. The standing current above
was read in vcm_start (the generator with the converter's reset path and front end, 9 to 10 us
after enable), not during a conversion.

## Wake-up

From the wake bench at tt (`doc/wake.png`, extracted array), with EN rising 1 ns before a clock
edge: the header raises VDDS and the rail-good detector raises RGOOD 5.2 ns after EN (4.10 ns in
the rail_good row's own bench, 3.71 to 5.41 ns over the corners); the rising edges at 0.386 and
0.771 us pass RGOOD through the reset synchroniser; on the next, at 1.155 us, TPR rises and
resets TOP and VH to VCM, which draws VCM from 0.81 V down to 0.58 V, and SMP follows on the
falling edge; the first conversion samples for WAKE_CYCLES = 8 more cycles while VCM settles
(within 1 % 2.77 us after EN in vcm_start, 2.04 to 3.76 us over the corners); the first DRDY
rises 8.85 us after EN. That is 1.770 periods at every corner, for EN 1 ns before and 1 ns after
a clock edge, and the first code equalled the settled code at every corner (inputs 3 and 1020
LSB).

## Offset

The converter is untrimmed; its offset shifts every code alike.

- Nominal devices: the comparator's offset as loaded in the converter (TOP's impedance, C_H, the
  kit strobe gate and the converter's VCM generator, with kickback), referred to VIN, is
  -0.068 / -0.303 / -0.439 / -0.420 mV at tt / ss_cold / ss_hot / ff_hot, at most 0.30 LSB
  (comparator_offset block run of the model bench, input search with 20 uV steps). Of that,
  the comparator's own threshold, VH - TOP at the flip, is -0.185 / -0.172 / -0.201 /
  -0.142 mV; the rest is the hold's static VH - TOP, which the VCM generator sets. The DC code
  rows include it.
- Under mismatch: the sigma of VH - TOP at the flip over 30 fixed-seed draws is 3.19 mV at tt
  and 3.32 mV at ss_hot, 2.3 and 2.4 LSB (rows comparator_offset, extracted array). Capacitor
  mismatch moves single transitions: the sigma of the mid-code DNL is 0.089 LSB at tt and 0.084
  at ss_hot (rows dac_mismatch).

## Linearity and SNDR

From the converter model (`doc/model.md`), with parameters from block runs with the extracted
array at each corner; SNDR at -0.5 dBFS, 99.56 kHz, 4096 samples, with every noise term seeded.

| corner | DNL max | INL max | SNDR | run |
|---|---|---|---|---|
| tt, nominal devices | 0.066 LSB | 0.074 LSB | 61.05 dB | model bench |
| ss_cold, nominal devices | 0.077 LSB | 0.070 LSB | 58.86 dB | model bench |
| ss_hot, nominal devices | 0.100 LSB | 0.089 LSB | 60.52 dB | model bench, model_nominal bench |
| ff_hot, nominal devices | 0.075 LSB | 0.089 LSB | 60.86 dB | model bench |
| ss_hot, 101 mismatch draws | 0.043 to 0.327, median 0.149 LSB | 0.051 to 0.257, median 0.124 LSB | 59.97 to 60.67, median 60.44 dB | model bench, seeds 1 to 101 |

DNL and INL are magnitudes over all 1024 code transitions. Every draw met |DNL| <= 0.5 LSB and
|INL| <= 1 LSB, and 100 of 101 met 60 dB. The quantiser alone gives 61.5 dB at -0.5 dBFS; the
rest is comparator noise (95 to 122 uV rms, a .noise estimate, as ngspice has no periodic noise
analysis), kT/C (42 to 65 uV rms) and sampling distortion. At ss_cold the sampling delay at the
hold moves by 3.9 ns over the input range (from -1.2 ns at 0.15 V to 2.7 ns at 1.35 V), against
1.8 ns at ss_hot, and SNDR is 1.7 dB below ss_hot although the noise is lower there; the
specification's SNDR rows are judged at ss_hot. `doc/linearity.png` and `doc/spectrum.png` are
the draw of median SNDR (draw 61, 60.44 dB); its second harmonic folds to 0.88 kHz at
-69.7 dBFS.

## Power-down current

Supply plus reference current with EN low, entered from a conversion (sleep bench, extracted
array): 0.72 nA at tt, 0.66 at ss_cold, 0.86 at ss_hot and 1.42 nA at ff_hot; 1.27 nA at ff_hot
and 1.71 V. In power-down VDDS sits at about 0.1 mV, D9..D0 and DRDY are low, TOP and VH are
clamped to VSS and the plates parked.

## Plots

![Wake-up](wake.png)

![Linearity of the median draw](linearity.png)

![Spectrum of the median draw](spectrum.png)

![The drawn capacitor array](cdac_array.png)

`scripts/plots.py` makes the first three from the CI run's folder (`make plots` for a local run);
`make png` draws the last from the layout.
