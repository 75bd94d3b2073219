# Design notes

Each failure met while building the converter, with its symptom, cause and fix. Every figure
here is from the schematic. Block figures come from block decks run while designing, several of
which are scratch decks outside the project; converter figures come from `signoff sim
signoff/orgel_split.toml BENCH --corner CORNER --schematic` or from the CI run named in the README.

## Logic and top level

- **Output vector cut at 32 bits.** Symptom: a 33-bit output vector for d_cosim would have
  mapped its top bit onto bit 0. Cause: ngspice's Verilator shim tests output bits with `1 << i`
  on an int, which is only defined up to bit 31. Fix: `sar_cosim` carries 32 outputs and leaves
  out the strobe, which `adc_top` makes from DEN and the clock with a kit and2b cell; the RTL's
  `cclk` is the same function (`den & ~clk`).
- **vlnggen wrote `.so` with no name.** Symptom: the shared object came out as a hidden file.
  Cause: vlnggen names it after the first argument ending in `.v` and takes none for `.sv`.
  Fix: the Makefile copies the wrapper to `build/cosim/sar_cosim.v` and passes `-sv`.
- **Whole-converter runs over their CPU budget.** Symptom: codes took over 9 CPU-minutes and wake
  8.4 at tt, against 6 and 4. Cause: the 1 ns step (below) sets about 1,200 time points a
  microsecond, and each costs a load of about 750 BSIM4 devices, 389 of them in the drivers'
  gate logic. A 5 ns step was tried and rejected: it turned decisions at 1 LSB into numerical
  noise. Fix: the drivers' gate logic is a NAND and an OAI a bit instead of five gates (245
  devices in cdac_drv), the output buffers are buf_2, and the wake bench's off time is shorter.
- **WAKE_CYCLES.** The architecture sets it from vcm_start at its slowest corner with 30 % margin,
  at most 8. The first hold comes at least 3.5 + WAKE_CYCLES cycles after EN (one edge to catch
  RGOOD, two to release reset, phases 0 and 1). With 2 pF of VCM decap vcm_start took 2.44 us at
  ss_cold and 5 cycles served; with 10 pF it takes 3.64 us, which would need 9 for the full 30 %.
  WAKE_CYCLES is 8: the first hold comes at least 4.42 us after EN (21 % margin) and the first
  code at most 23 cycles (1.77 periods) after it. The wake bench judges the result at every
  corner.
- **Repeated time points.** Symptom: the measurement script rejected a wrdata table. Cause:
  ngspice writes some breakpoints twice at the same time. Fix: only a step back in time is an
  error.

## Sampler and DAC

- **Power-down current of 836 nA at ff_hot in cdac_drv.** Cause: pfet_01v8 at L 0.15 leaks about
  3.4 nA per 0.42 um there. Fix: HVT PMOS and L 0.5 in the driver logic (0.59 nA).
- **VIN leakage of 10 nA in power-down.** Cause: LVT NMOS of the TGs at L 0.15. Fix: L 0.25 with
  widths 1.5 times (1.67 nA).
- **10 LSB sampling error one cycle after SMP at ss_cold.** Cause: a 2 um reset NMOS limited the
  current when a full-scale plate step kicked TOP. Fix: 4 um reset and hold switches.
- **TOP and VH capacitances 12 % apart at the cap corners.** Cause: C_H was made of a few large
  MIM caps, which do not follow the unit caps' edge term. Fix: C_H is 1061 unit caps (within
  1.2 % of TOP at every corner).
- **tau(VIN) of 3.7 ns at ss_hot in the first sampler deck.** Cause: the deck stepped before the
  previous ramp's charge had settled. Fix: 380 ns of settling before each step.
- **Codes off by up to 3 LSB at tt (first converter run).** Symptom: TOP - VH at the hold edge
  reached 0.9 mV (0.6 LSB) after large input steps. Cause: the sampling charge C_tot dVIN kicks
  VCM by 0.2 to 0.4 V, and at the hold edge VCM is still moving by up to 0.4 mV/ns; TOP (through
  the array and the 500 ohm source) and VH (through C_H) lag it by different times. Fix: a
  TOP-VH equalising switch that opens about 1 ns after the reset switches.

- **Codes off by 254 LSB at ss_cold and 30 LSB at ss_hot (first whole run).** Symptom: the 853
  input after the 3 input converted to 599 at ss_cold. Cause: the plate step of 1.25 V kicked
  VCM, which had only 2 pF of decap, up to 1.4 V, and its sink recovers about 0.6 mV/ns at
  ss_cold, so VCM was still at 1.04 V at the hold edge. There the NMOS-only reset switches and
  equaliser barely conduct at ss_cold (V_GS about 0.67 V with body effect), so TOP and VH left
  the sampling phase apart. Fix: 10 pF of decap on VCM (phase margin 48.8 deg at ff_hot, start-up
  3.64 us at ss_cold) and PMOS halves on the reset switches and the equaliser. The first step
  alone left 97 LSB at ss_cold and fixed ss_hot.

## Comparator

- **Stuck decision at 0.14 mV.** Cause: the SR latch's NAND gates loaded the StrongARM outputs
  with a state-dependent capacitance (hysteresis). Fix: two inverters on each side first.
- **Noise of 243 uV rms.** Cause: 4/0.5 um input pair with 53 fF integration caps. Fix: 12/0.35 um
  LVT pair, 102 fF caps, 1/1 um tail (134 uV at tt, .noise estimate).
- **Off current of 138 nA at ff_hot.** Cause: minimum-length PMOS across the supply. Fix: L 0.5.
- **Wrong decisions inside the converter at up to 0.9 mV.** Symptom: decisions both ways at
  residues of -0.46 to +0.62 LSB in the first converter run, far beyond the stand-alone offset of
  0.13 mV. Cause: two parts. At tail turn-on the 12 um input pair pulls channel charge from both
  gates and its drain swing couples through Cgd; the same charge moves VH (a plain 2.8 pF) less
  than TOP (about 300 ohm in series with 2.8 pF), so VH - TOP jumped by 1.5 LSB for 0.5 ns and
  stayed 0.3 LSB off through the integration. And with 1 ns time steps the latch regenerated
  within one or two steps, so small-input decisions depended on the step. Fix: input pair 8/0.35 um
  and tail 0.5/1 um; the longer integration (5.4 ns) made the decisions the same at 1 ns and
  0.1 ns steps. The kick is now +0.75 LSB for 0.5 ns and about 0.12 LSB through the integration.
  Noise at ss_hot rose to 149.3 uV rms against the 150 uV budget (.noise estimate).

## VCM generator and power switch

- **vcm_start of 4.57 us at tt.** Cause: the FVF sources only its bias current into about 10 pF.
  Fix: a standard-Vt follower beside it, gate on the FVF's gate node (1.8 us).
- **VCM overshoot to 1.77 V at start-up.** Cause: an HVT PMOS boost driven from a node that starts
  at VSS. Fix: the NMOS follower above.
- **VCM 145 mV high 770 ns after a top-plate step up.** Cause: the degenerated shunt sinks only
  about 3.8 uA. Fix: a sink transistor on a tap of the degeneration resistor.
- **Phase margin of 48.5 deg at ff_hot.** Cause: that sink conducting when settled. Fix: tap moved
  from 0.7 to 0.6 of the resistor (59.4 deg).
- **RGOOD at 69 % of VDD at ss_cold.** Cause: a weak LVT PMOS sensor against its pull-down. Fix:
  2 um sensor and an 8 um long pull-down (90 %).
- **vcm_loop printed no phase margin.** Cause: results read from an AC plot no longer current.
  Fix: read as `ac2.*`; a missing crossing leaves the figure undefined, which voids the run.

## Seen and not yet explained

- **Power at ss_hot.** The codes run drew 45.5 uW at ss_hot against 16.3 uW at tt, 19.0 uW at
  ss_cold and 20.2 uW at ff_hot (CI run). The power row is judged at tt alone, so nothing fails,
  but the cause is not known yet; leakage is ruled out by ff_hot's lower figure.
- **TOP at -0.28 V.** At ss_cold the first conversion after wake takes TOP to -0.28 V for a few ns
  when the drivers take the plates (CI run, top_min_v). It sits outside the plan's -0.05 V.
