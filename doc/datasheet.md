# orgel-split datasheet

orgel-split is a 10-bit, 200 kS/s successive-approximation ADC with a single-ended input for the
sensor hub of a wearable ECG and PPG patch. The hub keeps it powered down between short bursts of
conversions. It converts from a 500 ohm source without a buffer, gives a right first code at most
1.77 conversion periods after EN rises, and draws about a nanoampere in power-down. Its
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
cycles after EN: 1.70 periods when the first rising edge after EN already sees RGOOD, 1.77
when it does not, and as right as every later code. EN may fall at any time: the converter
clamps TOP and the hold node before it parks the plates, so power-down from the middle of a
conversion leaves every node inside the rails.

EN is filtered. A low pulse shorter than 39 ns (39.8 ns at ff, -20 C, 1.89 V, the fastest case
run; 52 ns at tt) is ignored and the conversion in progress finishes with its own code. A longer one aborts the conversion: no
DRDY comes until a fresh conversion, which starts after the same wake as at power-up. Past a
further 18 to 35 ns the converter powers down as well.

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

Every figure below comes from one run, the CI run of 2026-12-25 on commit 95857c5:
`.ci/run` in a clean clone, which ran `signoff run` whole on each configuration (the
`spec/values.csv` of each and the logs of its benches). "min" and "max" are over the
corners at which the row is judged, "typ" is tt. A row judged at one corner gives its figure on
the side of its limit (max under an upper limit, min under a lower one); the logic's rows, which
have no process corner, give theirs under typ, and the flow's slacks are the worst of its slow
and fast Liberty corners. The source column says what was simulated:

- four blocks extracted: the transistor benches, with the capacitor array, comparator, sampler
  and drivers as the netlists extracted from their layouts, and the VCM generator and power
  switch as their SPICE netlists (signoff prints these rows as "met on the schematic", since
  those two are not drawn yet);
- extracted block: a drawn block's own bench, on its extracted netlist alone;
- schematic: transistor benches with no extracted layout in them;
- model: the converter model (`doc/model.md`), whose parameters come from block runs with the
  four blocks extracted at the same corner and sample;
- RTL: the logic's benches in Icarus; routed netlist: `sar_ctrl` through the stock flow.

| figure | min | typ | max | limit | judged at | source |
|---|---|---|---|---|---|---|
| code error at eight DC inputs (1020, 3, 853, 200, 682, 341, 512, 511), untrimmed | 0 | 0 | 0 LSB | 2 LSB at tt, 3 LSB at every corner | every corner | four blocks extracted |
| first code after enable, against the settled code | 0 | 0 | 0 LSB | 2 LSB | every corner | four blocks extracted |
| enable to first code, EN 10 ns before and 1 ns after a clock edge | 1.695 | 1.695; 1.769 | 1.770 periods | 2 periods | every corner | four blocks extracted |
| codes presented around EN-low pulses of 5, 15, 30 and 300 ns | 0 | 0 | 0 LSB | 2 LSB (project row) | every corner | four blocks extracted |
| supply plus reference power, converting | 17.22 (ss_cold) | 19.88 | 23.91 (ff_hot) uW | 45 uW at tt | every corner | four blocks extracted |
| supply plus reference current in power-down | | | 1.49 nA (ff_hot) | 100 nA, stretch 30 nA | ff_hot | four blocks extracted |
| the same at 1.71 V | | | 1.35 nA | 30 nA (project row) | ff_hot | four blocks extracted |
| input current in power-down, VIN at 1.5 V | 0.036 (ss_cold) | 0.049 | 1.06 (ff_hot) nA; 7.76 nA at ff_hot and 1.71 V | 10 nA (project rows) | every corner | four blocks extracted |
| VCM within 1 % after enable | 2.05 (ff_hot) | 2.77 | 3.77 (ss_cold) us | 5 us | every corner | four blocks extracted |
| VCM loop phase margin, both loads | 60.0 (ss_cold) | 62.6 | 64.4 (ff_hot) deg | 45 deg | every corner | four blocks extracted |
| EN to RGOOD, the power switch's own bench | 3.73 (ff_hot) | 4.11 | 5.42 (ss_hot) ns | 384 ns (project row) | every corner | schematic |
| EN low to ENB, the runt filter | 43.3 (ff_hot) | 52.1 | 84.9 (ss_hot) ns | at least 36 ns (project row) | every corner | schematic |
| lowest TOP while converting and waking | -15.6 (ff_hot) | -12.5 | -10.0 (ss_cold) mV | -50 mV (project rows) | every corner | four blocks extracted |
| lowest of TOP and VH after power-down mid-conversion | 21 (ss_cold) | 22 | 88 (ss_hot) nV | -50 mV (project rows) | every corner | four blocks extracted |
| VDD less the highest of TOP and VH after power-down mid-conversion | 0.899 (ss_hot) | 0.950 | 0.985 (ff_hot) V | -0.05 V (project row) | every corner | four blocks extracted |
| reset and hold injection difference | -0.028 (ff_hot) | 0.205 | 0.205 (tt) LSB | -0.3 to 0.3 LSB (project row) | every corner | four blocks extracted |
| sigma of the mid-code DNL, 30 draws | 0.084 (ss_hot) | 0.089 | 0.089 (tt) LSB | 0.12 LSB (project row) | tt, ss_hot | four blocks extracted |
| sigma of the comparator offset as loaded, 30 draws | 2.90 (tt) | 2.90 | 2.97 (ss_hot) mV | 5 mV (project row) | tt, ss_hot | four blocks extracted |
| worst off current per um, standard and HVT sizes | 0.007 (ss_cold) | 0.32 | 43.9 (ff_hot) nA/um | 100 nA/um (project row) | every corner | schematic |
| the same, LVT sizes | 0.004 (ss_cold) | 0.36 | 68.2 (ff_hot) nA/um | 1000 nA/um (project row) | every corner | schematic |
| model code against transistor code, eight DC inputs | 0 | 0 | 0 LSB | 1 LSB | every corner | model and four blocks extracted |
| draws with \|DNL\| <= 0.5 LSB and \|INL\| <= 1 LSB | 100 of 100 | | | 95 of 100 | ss_hot | model |
| draws with SNDR >= 58 dB; >= 60 dB | 101 and 100 of 101 | | | median draw (0.5), both | ss_hot | model |
| SNDR at -0.5 dBFS near Nyquist, nominal devices | 60.61 dB | | | 58 dB (project row) | ss_hot | model |
| worst systematic bit weight, the array alone | 0.016 (ss_cold) | 0.020 | 0.027 (ff_hot) LSB | 0.15 LSB | every corner | extracted block |
| comparator offset with nominal devices, the comparator alone | 0.027 (ff_hot) | 0.066 | 0.082 (ss_hot) mV | 0.73 mV | every corner | extracted block |
| main plate against its copy, the sampler alone | 0.0008 (ss_cold) | 0.0024 | 0.0038 (ff_hot) LSB | 0.1 LSB | every corner | extracted block |
| reset and hold injection difference, the drivers alone | -0.065 (ff_hot) | 0.034 | 0.056 (ss_cold) LSB | -0.3 to 0.3 LSB | every corner | extracted block |
| logic bench: failed checks; unknown outputs after reset; wrong starts | | 0; 0; 0 | | 0 | no corner | RTL |
| sar_ctrl routed at 2.6 MHz, 5 % derate: setup slack; hold slack | 9.00 ns (slow); 0.125 ns (fast) | | | 0 ns | slow and fast Liberty corners | routed netlist |
| sar_ctrl: DRC violations after routing | | 0 | | 0 | | routed netlist |

The DC code rows are untrimmed and for nominal devices: offset and gain are included. The
corners are tt, ss_cold, ss_hot and ff_hot (Operating conditions). signoff judged every row above
and the run ended SIGNOFF PASS for all five configurations.

## Power

Converting at 200 kS/s with the eight inputs of the codes bench, from VDD and VREF together:
19.88 uW at tt, 17.22 at ss_cold, 17.82 at ss_hot and 23.91 at ff_hot. At tt it divides as
follows.

| part | power at tt | from |
|---|---|---|
| reference: the DAC's charge from VREF | 1.21 uW | codes bench, p_ref_uw |
| standing current from VDD with the converter idle in sampling, mostly the VCM generator's bias | 2.97 uW (1.65 uA) | vcm_start bench on commit 2960dd6, extracted generator, i_on_ua times VDD |
| switching from VDD: comparator, drivers and their gate logic, sampler gate drive, kit buffers and the stand-in for the logic's clock load | 10.03 uW | the rest of the codes bench's 19.88 uW |
| transistors in all | 19.88 uW | codes bench, p_total_uw (four blocks extracted) |
| SAR logic, routed `sar_ctrl` | 9.83 uW: flops 5.11, clock tree 2.95, data logic and port buffers 1.77 | flow bench, OpenSTA at tt_025C_1v80 with the activity of 64 conversions at 200 kS/s (routed netlist) |
| whole IP | at most 29.7 uW | the sum |

The sum counts the logic's clock load twice: the transistor benches carry a stand-in for it on
VDDS (a kit clkbuf_4 driving 0.2 pF and the rail's capacitance), whose C V^2 f at 2.6 MHz is
about 1.7 uW, because the d_cosim logic draws no current of its own. The standing current above
was read in vcm_start (the generator with the converter's reset path and front end, 9 to 10 us
after enable), not during a conversion. With the drivers drawn, their enable lines carry their
wiring and converting power at tt rose from 18.48 uW (array alone extracted) to 19.88 uW.

## Wake-up

From the wake bench at tt (`doc/wake.png`, four blocks extracted), with EN rising 10 ns before a
clock edge: the header raises VDDS and the rail-good detector raises RGOOD 7.4 ns after EN (6.5
to 9.4 ns over the corners in the converter; 4.11 ns in the rail_good row's own bench, whose
rail is lighter), so that edge already sees it; the next rising edge, 0.385 us later, releases
the reset synchroniser; on the one after, 0.78 us after EN, TPR rises and resets TOP and VH to
VCM, which draws VCM from 0.75 V down to 0.54 V, and SMP follows on the falling edge; the first
conversion samples for WAKE_CYCLES = 8 more cycles while VCM settles (within 1 % 2.77 us after
EN in vcm_start, 2.05 to 3.77 us over the corners); the first DRDY rises 8.47 us after EN, 1.695
periods. With EN 1 ns after a clock edge that edge misses RGOOD and everything comes one cycle
later: 1.769 periods. At every corner the first code equalled the settled code (inputs 3 and
1020 LSB).

## Offset

The converter is untrimmed; its offset shifts every code alike.

- Nominal devices: the comparator's offset as loaded in the converter (TOP's impedance, C_H, the
  kit strobe gate and the converter's VCM generator, with kickback), referred to VIN, lies within
  0.08 mV of zero at every corner, the search's resolution (comparator_offset block run of the
  model bench, whose search halves a 40 mV bracket eight times). The comparator's own threshold,
  VH - TOP at the flip, is -0.034 / -0.101 / -0.039 / -0.258 mV at tt / ss_cold / ss_hot /
  ff_hot. The comparator alone, drawn and extracted, reads 0.066 / 0.074 / 0.082 / 0.027 mV
  (row offset_nominal). The DC code rows include it.
- Under mismatch: the sigma of VH - TOP at the flip over 30 fixed-seed draws is 2.90 mV at tt
  and 2.97 mV at ss_hot, 2.0 LSB (rows comparator_offset). Capacitor mismatch moves single
  transitions: the sigma of the mid-code DNL is 0.089 LSB at tt and 0.084 at ss_hot (rows
  dac_mismatch).

## Linearity and SNDR

From the converter model (`doc/model.md`), with parameters from block runs with the four blocks
extracted at each corner; SNDR at -0.5 dBFS, 99.56 kHz, 4096 samples, with every noise term
seeded.

| corner | DNL max | INL max | SNDR | run |
|---|---|---|---|---|
| tt, nominal devices | 0.078 LSB | 0.108 LSB | 61.05 dB | model bench |
| ss_cold, nominal devices | 0.085 LSB | 0.073 LSB | 58.40 dB | model bench |
| ss_hot, nominal devices | 0.090 LSB | 0.121 LSB | 60.61 dB | model bench, model_nominal bench |
| ff_hot, nominal devices | 0.106 LSB | 0.138 LSB | 60.94 dB | model bench |
| ss_hot, 101 mismatch draws | 0.039 to 0.332, median 0.155 LSB | 0.051 to 0.262, median 0.130 LSB | 59.99 to 60.71, median 60.57 dB | model bench, seeds 1 to 101 |

DNL and INL are magnitudes over all 1024 code transitions. Every draw met |DNL| <= 0.5 LSB and
|INL| <= 1 LSB, and 100 of 101 met 60 dB. The quantiser alone gives 61.5 dB at -0.5 dBFS; the
rest is comparator noise (72 to 115 uV rms, a .noise estimate, as ngspice has no periodic noise
analysis), kT/C (42 to 64 uV rms) and sampling distortion. At ss_cold the sampling delay at the
hold moves by 4.3 ns over the input range (from -4.0 ns at 0.15 V to 0.3 ns at 1.35 V), against
1.7 ns at ss_hot, and SNDR is 2.2 dB below ss_hot although the noise is lower there; the
specification's SNDR rows are judged at ss_hot. `doc/linearity.png` and `doc/spectrum.png` are
the draw of median SNDR (draw 82, 60.57 dB); its second harmonic folds to 0.88 kHz at
-72.1 dBFS.

## Power-down current

Supply plus reference current with EN low, entered from a conversion (sleep bench, four blocks
extracted): 0.76 nA at tt, 0.71 at ss_cold, 0.95 at ss_hot and 1.49 nA at ff_hot; 1.35 nA at
ff_hot and 1.71 V. The input draws 0.036 to 1.06 nA with VIN at 1.5 V, and 7.76 nA at ff_hot and
1.71 V, where the sampler's PMOS gates sit only 0.21 V above the input. In power-down VDDS sits
at about 0.1 mV, D9..D0 and DRDY are low, TOP and VH are clamped to VSS and the plates parked.

## Plots

![Wake-up](wake.png)

![Linearity of the median draw](linearity.png)

![Spectrum of the median draw](spectrum.png)

![The drawn capacitor array](cdac_array.png)

![The drawn comparator](comparator.png)

![The drawn sampler](sampler.png)

![The drawn drivers, resets and C_H](cdac_drv.png)

`scripts/plots.py` makes the first three from the CI run's folder (`make plots` for a local run);
`make png` draws the layouts.
