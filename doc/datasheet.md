# orgel-split datasheet

orgel-split is a 10-bit, 200 kS/s successive-approximation ADC with a single-ended input for the
sensor hub of a wearable ECG and PPG patch. The hub keeps it powered down between short bursts of
conversions. It converts from a 500 ohm source without a buffer, gives a right first code at most
1.39 conversion periods after EN rises, and draws about a nanoampere in power-down. Its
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
switch raises the gated rail and RGOOD within 11 to 18 ns (pwr_wake in the CI run of 00b4d74,
six blocks extracted), the logic leaves reset through a synchroniser on the rising edges of CLK
that follow, and the first conversion samples for 3 more cycles (WAKE_CYCLES) while the VCM
generator, pre-charged from EN, settles. The first code comes 17 cycles after the first rising
edge that sees RGOOD. In the wake bench of that CI run it came 1.316 periods after EN when EN
rose 40 ns before an edge and 1.385 when it rose 1 ns after one; when EN rises just too late for
an edge it comes at most 18 cycles plus RGOOD's delay after EN, 1.389 periods with the 18.1 ns of
ss_hot (by that count, not a run). It is as right as every later code. EN may fall at any time:
the converter clamps TOP and the hold node before it parks the plates, so power-down from the
middle of a conversion leaves every node inside the rails.

EN is filtered. A low pulse shorter than the filter's delay is ignored and the conversion in
progress finishes with its own code: 43.2 ns at ff_hot, 51.5 ns at tt and 82.9 ns at ss_hot
(runt_filter in the CI run of 00b4d74, six blocks extracted), and 39.5 ns at the fast, cold
crossing, the shortest run (`signoff sim offline/crossings.toml pwr_wake` on commit 4005c06, the
switch as its schematic). A longer one aborts the conversion: no DRDY comes until a fresh
conversion, which starts after the same wake as at power-up. Past the parking delay, about a
further 22 ns at tt and 35 ns at ss_hot (a scratch sweep of the drawn switch, design notes), the
converter powers down as well, and once begun the power-down always completes, however soon EN
returns.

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

Every figure below comes from one run, the CI run of 2026-12-26 on commit 00b4d74: `.ci/run` in
a clean clone, which ran `signoff run` whole on each configuration (the `spec/values.csv` of each
and the logs of its benches), unless its row names another run. "min" and "max" are over the
corners at which the row is judged, "typ" is tt. A row judged at one corner gives its figure on
the side of its limit (max under an upper limit, min under a lower one); the logic's rows, which
have no process corner, give theirs under typ, and the flow's slacks are the worst of its slow
and fast Liberty corners. The source column says what was simulated:

- six blocks extracted: the transistor benches, with the capacitor array, drivers, sampler,
  comparator, VCM generator and power switch as the netlists extracted from their layouts, and
  the kit's standard cells (clock input, strobe gate, buffers, the logic's stand-in) as their
  SPICE netlists (signoff prints these rows as "met on the schematic", since the kit cells carry
  no extracted layout);
- extracted block: a drawn block's own bench, on its extracted netlist alone;
- schematic: transistor benches with no extracted layout in them;
- model: the converter model (`doc/model.md`), whose parameters come from block runs with the
  six blocks extracted at the same corner and sample;
- RTL: the logic's benches in Icarus; routed netlist: `sar_ctrl` through the stock flow.

| figure | min | typ | max | limit | judged at | source |
|---|---|---|---|---|---|---|
| code error at eight DC inputs (1020, 3, 853, 200, 682, 341, 512, 511), untrimmed | 0 | 0 | 0 LSB | 2 LSB at tt, 3 LSB at every corner | every corner | six blocks extracted |
| first code after enable, against the settled code | 0 | 0 | 0 LSB | 2 LSB | every corner | six blocks extracted |
| enable to first code, EN 40 ns before and 1 ns after a clock edge | 1.316 | 1.316; 1.385 | 1.385 periods | 2 periods; 1.4 (project row) | every corner | six blocks extracted |
| energy from EN to the first code, VDD and VREF, EN 40 ns before an edge | 0.0917 (ss_cold) | 0.0958 | 0.1042 (ff_hot) nJ | | every corner | six blocks extracted |
| codes presented around EN-low pulses of 5, 15, 30 and 300 ns | 0 | 0 | 0 LSB | 2 LSB (project row) | every corner | six blocks extracted |
| EN-low widths across the filter's delay, in 0.2 ns steps, at which the resets or ENI disagree | 0 | 0 | 0 | 0 (project row) | every corner | six blocks extracted |
| supply plus reference power, converting | 10.36 (ss_cold) | 11.17 | 12.75 (ff_hot) uW | 45 uW at tt | every corner | six blocks extracted |
| reference power, converting | 0.619 (ff_hot) | 0.753 | 0.915 (ss_cold) uW | 0.774 uW at tt (project row) | tt | six blocks extracted |
| the whole IP: transistors less the logic's stand-in plus the routed logic | | 13.74 uW | | 20 uW (goal) | tt | six blocks extracted, routed netlist |
| supply plus reference current in power-down | 0.98 (ss_cold) | 1.04 | 2.06 (ff_hot) nA | 100 nA, stretch 30 nA, at ff_hot | ff_hot | six blocks extracted |
| the same at 1.71 V | | | 1.96 nA | 30 nA (project row) | ff_hot | six blocks extracted |
| input current in power-down, VIN at 1.5 V | 0.036 (ss_cold) | 0.049 | 1.06 (ff_hot) nA; 7.77 nA at ff_hot and 1.71 V | 10 nA (project rows) | every corner | six blocks extracted |
| VCM within 1 % after enable | 0.90 (ff_hot) | 1.06 | 1.33 (ss_hot) us | 5 us; 3.5 us (project row) | every corner | six blocks extracted |
| settled VCM | 0.761 (ss_hot) | 0.812 | 0.860 (ff_hot) V | 0.70 to 0.95 V (project row) | every corner | six blocks extracted |
| VCM just before the earliest first hold, against its settled value | 0.043 (ff_hot) | 0.31 | 0.41 (ss_cold) % | 1 % (project row) | every corner | six blocks extracted |
| VCM loop phase margin, both loads and the kicked states | 70.6 (ss_hot) | 71.1 | 73.0 (ss_cold) deg | 45 deg | every corner | six blocks extracted |
| VCM generator's standing current | 1.32 (ss_cold) | 1.65 | 2.13 (ff_hot) uA | | every corner | six blocks extracted (vcm_start) |
| VCM's overshoot at start-up, the generator alone | 0.415 (ff_hot) | 0.498 | 0.942 (ss_cold) % | 1 % (project row) | every corner | extracted block |
| EN to RGOOD, the power switch's bench | 11.2 (ff_hot) | 13.6 | 18.1 (ss_hot) ns | 384 ns (project row) | every corner | six blocks extracted |
| EN low to ENB, the runt filter | 43.2 (ff_hot) | 51.5 | 82.9 (ss_hot) ns | at least 36 ns (project rows, converter and switch alone) | every corner | six blocks extracted; extracted block |
| lowest TOP while converting and waking | -22.7 (ff_hot) | -22.1 | -20.0 (ss_cold) mV | -50 mV (project rows) | every corner | six blocks extracted |
| lowest of TOP and VH after power-down mid-conversion | -6.6 (ff_hot) | -6.6 | -3.8 (ss_hot) uV | -50 mV (project rows) | every corner | six blocks extracted |
| VDD less the highest of TOP and VH after power-down mid-conversion | 0.943 (ss_cold) | 0.980 | 1.022 (ff_hot) V | -0.05 V (project row) | every corner | six blocks extracted |
| reset and hold injection difference | -0.100 (ff_hot) | 0.173 | 0.253 (ss_hot) LSB | -0.3 to 0.3 LSB (project row) | every corner | six blocks extracted |
| sigma of the mid-code DNL, 30 draws | 0.099 (ss_hot) | 0.105 | 0.105 (tt) LSB | 0.12 LSB (project row) | tt, ss_hot | six blocks extracted |
| sigma of the comparator offset as loaded, 30 draws | 3.26 (tt) | 3.26 | 3.32 (ss_hot) mV | 5 mV (project row) | tt, ss_hot | six blocks extracted |
| worst off current per um, standard and HVT sizes | 0.007 (ss_cold) | 0.32 | 43.9 (ff_hot) nA/um | 100 nA/um (project row) | every corner | schematic and drawn sizes |
| the same, LVT sizes | 0.004 (ss_cold) | 0.36 | 68.2 (ff_hot) nA/um | 1000 nA/um (project row) | every corner | schematic and drawn sizes |
| model code against transistor code, eight DC inputs | 0 | 0 | 0 LSB | 1 LSB | every corner | model and six blocks extracted |
| draws with \|DNL\| <= 0.5 LSB and \|INL\| <= 1 LSB | 100 of 100 | | | 95 of 100 | ss_hot | model |
| draws with SNDR >= 58 dB; >= 60 dB | 101 and 101 of 101 | | | median draw (0.5), both | ss_hot | model |
| SNDR at -0.5 dBFS near Nyquist, nominal devices | 60.90 dB | | | 58 dB (project row) | ss_hot | model |
| worst systematic bit weight, the array alone | 0.033 (ss_cold) | 0.043 | 0.056 (ff_hot) LSB | 0.15 LSB | every corner | extracted block |
| reset and hold injection difference, the drivers alone | -0.260 (ff_hot) | -0.166 | -0.110 (ss_cold) LSB | -0.3 to 0.3 LSB | every corner | extracted block |
| comparator offset with nominal devices, the comparator alone | 0.027 (ff_hot) | 0.066 | 0.082 (ss_hot) mV | 0.73 mV | every corner | extracted block |
| comparator decision time at 0.1 LSB, the comparator alone | 21.8 (ff_hot) | 26.3 | 38.2 (ss_hot) ns | 40 ns (project row) | every corner | extracted block |
| main plate against its copy, the sampler alone | 0.0008 (ss_cold) | 0.0024 | 0.0038 (ff_hot) LSB | 0.1 LSB | every corner | extracted block |
| logic bench: failed checks; unknown outputs after reset; wrong starts | | 0; 0; 0 | | 0 | no corner | RTL |
| sar_ctrl routed at 2.6 MHz, 5 % derate: setup slack; hold slack | 8.47 ns (slow); 0.095 ns (fast) | | | 0 ns | slow and fast Liberty corners | routed netlist |
| sar_ctrl: DRC violations after routing | | 0 | | 0 | | routed netlist |

The DC code rows are untrimmed and for nominal devices: offset and gain are included. The
corners are tt, ss_cold, ss_hot and ff_hot (Operating conditions). In that run signoff judged
every row above and ended SIGNOFF PASS for the array, the drivers, the comparator, the sampler,
the power switch and the VCM generator; the converter's configuration ended SIGNOFF FAIL, with
all 45 rows and the goal met, because its planted minimum-length header was not caught (the
fault's entry did not rebuild the layouts; `doc/design-notes.md`). The CI run of commit 862a925,
with the entry repaired, read every figure above the same and ended SIGNOFF PASS on all seven
configurations.

## Power

Converting at 200 kS/s with the eight inputs of the codes bench, from VDD and VREF together:
11.17 uW at tt, 10.36 at ss_cold, 10.65 at ss_hot and 12.75 at ff_hot (transistors, with the
kit-cell stand-in for the logic). The split by block at tt comes from a scratch copy of the codes
deck at tt with a 0 V source in each block's supply, run on the merged tree just before commit
00b4d74 with C_H at 1073 units (C_H draws no supply current), averaged over the same seven
conversions; its parts add to 11.11 uW against the bench's 11.17 uW, whose window starts at the
first DRDY instead of the first code read.

| part | power at tt | from |
|---|---|---|
| reference: the DAC's charge from VREF | 0.753 uW | codes bench, p_ref_uw (CI run) |
| comparator (StrongARM with 10 x 10 um integration capacitors, SR latch) | 3.80 uW (2.11 uA) | scratch split |
| VCM generator, standing bias and loop | 2.98 uW (1.65 uA) | scratch split; 1.65 uA in vcm_start (CI run) |
| drivers from VDD: gate logic, interlock, resets' drive | 0.77 uW (0.43 uA) | scratch split |
| sampler's gate drive | 0.18 uW (0.10 uA) | scratch split |
| kit cells on VDDS: clock input and strobe gate; control buffers; output buffers into 50 fF | 0.30; 0.30; 0.18 uW | scratch split |
| power switch's own (enable buffers, runt filter, rail-good) | under 0.01 uW | scratch split, VDD in less VDDS out |
| the logic's stand-in on VDDS | 1.87 uW | scratch split; logic_load bench, 1.867 uW (CI run) |
| transistors in all | 11.17 uW | codes bench, p_total_uw (CI run, six blocks extracted) |
| SAR logic, routed `sar_ctrl` | 4.43 uW: flops 1.81, clock tree and gates 1.87, data logic and port buffers 0.76 | flow bench, OpenSTA at tt_025C_1v80 with the activity of 64 conversions at 200 kS/s (CI run, routed netlist) |
| whole IP | 13.74 uW | transistors less the stand-in plus the logic (goal ip_power_uw, CI run) |

The strobe gate is counted twice at about 0.19 uW: `adc_top` makes it from the kit's and2b,
since d_cosim carries 32 outputs, and the routed `sar_ctrl` makes `cclk` too.

### The reference's energy

The split-MSB array with charge recycling draws from VREF only when a bit goes up; a down
decision grounds the matching copy plate and recycles the main plate's charge. The bookkeeping
of the extracted capacitances (`make ref-energy`, `scripts/ref_energy.py`, run on commit 00b4d74
on 2026-12-26) steps the twenty plates through the codes bench's conversions at 200 kS/s and
VREF 1.5 V and adds the terms one by one:

| term | reference power at tt | added |
|---|---|---|
| ideal conventional binary array, same unit and codes | 0.924 uW | |
| ideal split-MSB array | 0.553 uW | the scheme's saving: 40 % |
| with TOP's parasitic capacitance | 0.556 uW | 0.003 |
| with the array's plates to VSS | 0.608 uW | 0.052 |
| with the array's plates to each other | 0.665 uW | 0.057 |
| with the drivers' and sampler's wiring on the plates | 0.718 uW | 0.053 |
| measured, codes bench (CI run) | 0.753 uW | 0.035 not booked: the bookkeeping counts capacitances only, not the drivers' own currents from VREF |

The measured figure is 1.36 times the ideal split-MSB array (row reference_energy, at most 1.4)
and 18 % below the ideal conventional array.

### Power in bursts

The hub wakes the converter for short bursts. One code per wake costs the energy from EN to the
first code, read by the wake bench with EN 40 ns before a clock edge (0.0958 nJ at tt over 6.58
us, transistors with the stand-in), less the stand-in's 1.87 uW and plus the logic's 4.43 uW
over those 6.58 us, which takes the logic's power while converting for the wake as well: about
0.113 nJ. Between wakes it draws its power-down current, 1.04 nA at tt (about 1.9 nW). The
energy to enter power-down after the code was not measured.

| use | average power at tt |
|---|---|
| one code per wake, 250 S/s | 250 x 0.113 nJ + 1.9 nW = 30 nW |
| one code per wake, 1000 S/s | 1000 x 0.113 nJ + 1.9 nW = 115 nW |
| continuous conversion, 200 kS/s (0.069 nJ a code) | 13.74 uW |

A wake costs about 1.6 continuous codes: it lasts 17 cycles against a code's 13, and it charges
VCM, TOP and VH from ground. At 1000 S/s it still draws 120 times less than staying on. At
ff_hot the wake reads 0.104 nJ of transistors and power-down 2.06 nA.

## Wake-up

From the wake bench at tt (`doc/wake.png`, six blocks extracted, CI run), with EN rising 40 ns
before a clock edge: the header raises VDDS and RGOOD (13.6 ns after EN in pwr_wake, whose
switch is loaded as in the converter; 11.2 to 18.1 ns over the corners), so that edge already
sees RGOOD; ENI starts the VCM generator's pre-charge, which drives VCM, TOP and VH together
(the logic holds TPR high while in reset, so TOP and VH sit on VCM from the wake on); the next
rising edge releases the reset synchroniser; the first conversion samples for WAKE_CYCLES = 3
more cycles, and VCM is within 1 % 1.06 us after EN (0.90 to 1.33 us over the corners), within
0.043 to 0.41 % of its settled value at the earliest first hold, 6.5 cycles after EN
(vcm_first_hold, with the input at VSS and at full scale); the first DRDY rises 6.58 us after
EN, 1.316 periods. With EN 1 ns after a clock edge, that edge comes before RGOOD and everything
comes one cycle later: 1.385 periods. At every corner the first code equalled the settled code
(inputs 3 and 1020 LSB), and the wake drew 0.092 to 0.104 nJ.

## Offset

The converter is untrimmed; its offset shifts every code alike.

- Nominal devices: the comparator's offset as loaded in the converter (TOP's impedance, C_H, the
  kit strobe gate and the converter's VCM generator, with kickback), referred to VIN, is -0.375
  mV at tt, ss_hot and ff_hot and -0.125 mV at ss_cold, the midpoints of the search's last
  bracket of 0.25 mV (comparator_offset block run of the model bench, CI run), at most 0.34
  LSB. The comparator alone, drawn and extracted, reads 0.066 / 0.074 / 0.082 / 0.027 mV at tt
  / ss_cold / ss_hot / ff_hot (row offset_nominal). The DC code rows include it.
- Under mismatch: the sigma of VH - TOP at the flip over 30 fixed-seed draws is 3.26 mV at tt
  and 3.32 mV at ss_hot, 2.3 LSB (rows comparator_offset). Capacitor mismatch moves single
  transitions: the sigma of the mid-code DNL is 0.105 LSB at tt and 0.099 at ss_hot (rows
  dac_mismatch).

## Linearity and SNDR

From the converter model (`doc/model.md`), with parameters from block runs with the six blocks
extracted at each corner (CI run); SNDR at -0.5 dBFS, 99.56 kHz, 4096 samples, with every noise
term seeded.

| corner | DNL max | INL max | SNDR | run |
|---|---|---|---|---|
| tt, nominal devices | 0.078 LSB | 0.107 LSB | 61.01 dB | model bench |
| ss_cold, nominal devices | 0.058 LSB | 0.092 LSB | 60.43 dB | model bench |
| ss_hot, nominal devices | 0.077 LSB | 0.108 LSB | 60.90 dB | model bench, model_nominal bench |
| ff_hot, nominal devices | 0.109 LSB | 0.135 LSB | 60.79 dB | model bench |
| ss_hot, 101 mismatch draws | 0.051 to 0.263, median 0.112 LSB | 0.064 to 0.239, median 0.135 LSB | 60.52 to 61.03, median 60.84 dB | model bench, seeds 1 to 101 |

DNL and INL are magnitudes over all 1024 code transitions. Every draw met |DNL| <= 0.5 LSB and
|INL| <= 1 LSB, and every draw met 60 dB. The quantiser alone gives 61.5 dB at -0.5 dBFS; the
rest is comparator noise (72 to 115 uV rms, a .noise estimate, as ngspice has no periodic noise
analysis), kT/C (41 to 63 uV rms) and sampling distortion. `doc/linearity.png` and
`doc/spectrum.png` are the draw of median SNDR (draw 64, 60.84 dB).

## Power-down current

Supply plus reference current with EN low, entered from a conversion (sleep bench, six blocks
extracted, CI run): 1.04 nA at tt, 0.98 at ss_cold, 1.30 at ss_hot and 2.06 nA at ff_hot; 1.96
nA at ff_hot and 1.71 V. The input draws 0.036 to 1.06 nA with VIN at 1.5 V, and 7.77 nA at
ff_hot and 1.71 V, where the sampler's PMOS gates sit only 0.21 V above the input. In power-down
VDDS sits under 0.1 mV, D9..D0 and DRDY are low, TOP and VH are clamped to VSS and the plates
parked.

## Plots

![Wake-up](wake.png)

![Linearity of the median draw](linearity.png)

![Spectrum of the median draw](spectrum.png)

![The drawn capacitor array](cdac_array.png)

![The drawn comparator](comparator.png)

![The drawn sampler](sampler.png)

![The drawn drivers, resets and C_H](cdac_drv.png)

![The drawn power switch](pwr_switch.png)

![The drawn VCM generator](vcm_gen.png)

`scripts/plots.py` made the first three from the CI run's folder (`make plots` for a local run);
`make png` draws the layouts.
