# Design notes

Each failure met while building the converter, with its symptom, cause and fix. Figures in the
first five sections are from the schematic, with the array's wiring estimated; figures in
"Corners, mismatch and the drawn array" are from converter benches that simulate the extracted
array (every other block is its schematic), unless a note says otherwise. Block figures come from
block decks run while designing, several of which are scratch decks outside the project;
converter figures come from `signoff sim signoff/orgel_split.toml BENCH --corner CORNER` or
from the CI run named in the README.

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
  WAKE_CYCLES is 8: the first hold comes at least 4.42 us after EN (21 % margin; 17 % against
  vcm_start's 3.76 us since the VCM loop lost its sink boost, D6 below) and the first
  code at most 23 cycles (1.77 periods) after it. The wake bench judges the result at every
  corner.
- **Repeated time points.** Symptom: the measurement script rejected a wrdata table. Cause:
  ngspice writes some breakpoints twice at the same time. Fix: only a step back in time is an
  error.

## Sampler and DAC

- **Power-down current of 836 nA at ff_hot in cdac_drv.** Cause: pfet_01v8 at L 0.15 leaks about
  3.4 nA per 0.42 um there. Fix: HVT PMOS and L 0.5 in the driver logic (0.59 nA). At 0.42 um that size is a kit bin
  with invalid slow-corner parameters; see D1 below.
- **VIN leakage of 10 nA in power-down.** Cause: LVT NMOS of the TGs at L 0.15. Fix: L 0.25 with
  widths 1.5 times (1.67 nA).
- **10 LSB sampling error one cycle after SMP at ss_cold.** Cause: a 2 um reset NMOS limited the
  current when a full-scale plate step kicked TOP. Fix: 4 um reset and hold switches.
- **TOP and VH capacitances 12 % apart at the cap corners.** Cause: C_H was made of a few large
  MIM caps, which do not follow the unit caps' edge term. Fix: C_H is 1061 unit caps (within
  1.2 % of TOP at every corner); 1147 since the array was drawn (D7 below).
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


## VCM generator at a third of the current, with a pre-charge, drawn

The generator now draws 1.64 uA at tt (1.32 / 1.40 / 2.05 uA at ss_cold / ss_hot / ff_hot, the
extracted block alone in `vcm_gen_block`) where it drew 4.80 uA. One resistor chain of about
0.2 uA carries the replica, so it sets both VCM's level and the V_GS that the follower repeats;
a copy of the replica over 6.8 Mohm biases the mirror; the follower's source is 1.3 uA. A
pre-charge from an always-on ramp (D into a small MIM) drives VCM, TOP and VH through a follower
on G and lifts X with eight extra mirror units until D passes its threshold. Unless a note says
otherwise, figures are from scratch decks on the schematic at tt, ss_cold, ss_hot and ff_hot;
"extracted" ones are from `signoff sim signoff/orgel_split.toml BENCH` with every block drawn
but the power switch.

- **Loop gain gone at a third of the current.** Symptom: with 1.1 uA in the follower and 300 k
  of degeneration, vcm_loop read 2.5 dB with 1 uA drawn from VCM. Cause: X fell to 6 mV over VCM,
  so the follower sat in triode. Fix: an LVT diode (4 x 4/0.5) under the shunt with 100 k: X
  stays at least 0.1 V over VCM with 1 uA drawn and S1 0.08 V under it with 0.5 uA pushed in,
  at every corner and crossing; loop gain 17 to 30 dB.
- **A standard diode under the shunt left no drain voltage.** Symptom: X at 1.65 V, no unity
  crossing with no kick. Cause: the stacked diode's V_GS put S1 at VCM. Fix: the LVT diode above.
- **The follower's source at 0.73 of tt at ss_cold.** Cause: a PMOS diode over a resistor gives
  (VDD - V_SG)/R, low at the low supply and high V_T. Fix: the bias copy of the replica over a
  resistor, VCM/R, at 0.80 to 0.83 of tt on the slow corners; 11 units leave 0.12 uA in the
  shunt at ss_cold with 1 uA drawn.
- **VCM from 0.72 to 0.91 V with the replica in the chain.** Cause: the chain gives
  b (VDD - V_GS). Fix: an LVT diode (XDB) under the bottom half, whose V_GS moves with the
  replica's: 0.76 to 0.86 V over the corners and crossings.
- **VCM 2.9 to 4.4 % high at start-up.** Cause: X must rise about 0.5 V once VCM arrives, and
  with 1.8 pF on X the follower kept charging VCM meanwhile. Fix: 0.1 pF behind 2.4 Mohm, whose zero
  sits near the pole at VCM (phase margin 70.7 to 73.0 deg extracted, unity gain at 0.19 to 1.4 MHz,
  where 1.8 pF without the resistor gave at most 0.44 MHz on the schematic), and the extra units into X during the pre-charge.
- **The pre-charge follower kicked G when it turned off.** Symptom: VCM 0.7 % low after the
  pre-charge ended. Cause: the switch in its drain swung the drain by 1 V, coupled into G
  through Cgd. Fix: the switch (XNS) sits in its source, so the drain stays at VDD.
- **0.7 nA more in power-down at ff_hot.** Cause: the LVT bias diode, its source moved behind
  the mirror's switch, fed that switch's node from PB and every LVT unit leaked on into X. Fix:
  the diode's source back on VDD and an HVT switch (XPS): 0.094 nA for the block alone; sleep at
  ff_hot, 1.71 V reads 1.87 nA (extracted).
- **vcm_loop skipped a state with no crossing.** Symptom: pm_deg printed from the states that
  had one. Cause: the failed .meas was only reported. Fix: every state is counted, and pm_deg is
  left out when one has no crossing.
- **vcm_loop could not open the drawn loop.** Cause: the extracted vcm_gen has X and XG as one
  net and no vcm_gen_core. Fix: `scripts/vcm_loop_bench.py` rebuilds the core from the extracted
  netlist, moving the gate of every MOS on X (the shunt) to XG.
- **Drawn block slow and 2.8 % off at the first hold.** Symptom: vcm_start 2.97 us at tt and
  vcm_first_hold 2.8 % (extracted, first drawing), where the schematic read 0.83 us. Cause: G ran
  beside X on adjacent tracks (8 fF) and X rose 0.8 V at start-up, lifting G; X carried 93 fF of
  wiring; the ramp node D 76 fF, so the pre-charge ran 1 us long. Fix: tracks reordered with VSS
  between the divider's nodes and X, D and the enables; X's lane among its own devices (44 fF);
  the ramp capacitor from 10 x 10 to 5 x 5 um.
- **A short pre-charge follower too weak at ss_cold.** Symptom: with 4 x 1/0.15 in place of
  4 x 2.5/0.5, VCM crept at 0.1 V/us at ss_cold (extracted). Cause: the short LVT device's higher
  V_T and body effect. Fix: back to 2.5/0.5.
- **A clamp stack on X made it worse.** A copy of the shunt on X during the pre-charge, to hold
  X at its working level, read 2.5 to 3.9 % overshoot (extracted) and was dropped.
- **VCM 11 % low at the first hold once the pre-charge ended before the first sampling.**
  Symptom: at ss_hot with the input at VSS, SMP's kick took VCM to 0.58 V and it climbed at
  0.06 V/us. Cause: the source boost (1/0.5 on G) barely conducted 0.7 V under G. Fix: the boost
  on GH, 2 x 2/0.5; it carries about 26 nA when settled.

Now (extracted, `signoff sim ... --corner tt,ss_cold,ss_hot,ff_hot` on commit 2960dd6):
vcm_start 0.89 to 1.31 us with 1.32 to 2.13 uA from VDD (1.65 uA at tt), vcm_first_hold within
0.39 %, vcm_loop 70.7 to 73.0 deg, and the block alone overshoots by 0.42 to 0.94 % (row
start_overshoot, 1 %). The codes bench at tt and ss_cold, on the same commit, read every code
exact with 13.79 / 12.53 uW and TOP's lowest at -19 / -16 mV. An EN-low of 75 ns at tt
that takes ENI down for a few ns leaves VCM 9.7 % low, and it recovers within 0.57 us with a
1.1 % overshoot (scratch deck on the extracted block).

## Corners, mismatch and the drawn array

Findings D1 to D7 are those of the design review of the schematic converter (the review table
names each with its run). Unless a note says otherwise, "now" figures are from
`signoff sim signoff/orgel_split.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on
2026-12-25, with the extracted array.

- **D1: a kit bin that leaks, so power was 45.5 uW at ss_hot.** Symptom: in the last schematic
  CI run power was 16.3 uW at tt and 45.5 uW at ss_hot, and at ss_hot the supply current rose
  by about 2.2 uA for each plate at VREF (30.8 to 60 uW a conversion). Cause: the gate logic of
  cdac_drv, DENB, TPRB and the MD dummy used pfet_01v8_hvt of 0.42 x 0.5, chosen in the earlier
  fix of the drivers' power-down current below. That bin's ss parameters are invalid (alone it
  stops ngspice with "Dsub is negative" and "Pclm is not positive") and it conducts about 0.6 uA
  at Vsg = 0 at ss 85 C (0.26 uA at 27 C), where every other size conducts picoamperes. The
  earlier note in "Seen and not yet explained" that ruled leakage out because ff_hot drew less
  was wrong: the leak is a slow-corner parameter fault, not fast-corner physics. Fix: the logic
  uses HVT PMOS of 0.42 x 0.35, and the new `device_leak` bench holds every MOS size of the leaf
  blocks off at the full supply at every corner (row device_leak, 100 nA/um, with a planted
  fault that puts the bin back). Now: worst standard or HVT size 43.9 nA/um (pfet_01v8
  1 x 0.15 at ff_hot), 0.99 nA/um at ss_hot; power 18.2 / 15.8 / 16.3 / 22.1 uW at tt /
  ss_cold / ss_hot / ff_hot (row power_all, 45 uW at every corner).
- **Sleep of 46 nA at ff, 85 C, 1.71 V.** Symptom: found at a crossing (see `doc/crossings.md`);
  the locked ff_hot at 1.89 V read 3.2 nA. Cause: to let the copy plates lead (D3) the output
  PMOS had become standard-threshold at L 0.15; their gate sits at VDD, only 0.21 V above their
  VREF source at 1.71 V, where they conduct 1.4 nA/um. Fix: HVT output PMOS, 1/0.64 as wide
  (3.8 um for bit 8, 3 um for the others) to keep the drive at ss_cold. Now 1.26 nA at that
  crossing (row sleep_low_supply) and 0.72 / 0.66 / 0.86 / 1.40 nA at the four corners.
- **D2: power-down from a conversion drove TOP to -0.58 V.** Symptom: with a full-scale input and
  EN falling after the sixth decision, TOP fell to -0.5785 V (ss_hot) and stayed below -0.05 V for
  74 ns. Cause: ENI opened the reset switches and parked every plate at VSS within 4 ns, under a
  floating TOP. Fix: the power switch delays ENI's fall 18 to 35 ns behind ENB's rise; ENB closes
  the reset switches and the equaliser (the TPR logic is an AOI with ENB), so TOP and VH follow
  the running VCM while the plates park, and they stay closed in power-down. Now the sleep bench
  enters power-down that way at every corner: TOP and VH stay at or above 0 V (rows
  sleep_entry_top, sleep_entry_hold) and at least 0.90 V below VDD (sleep_entry_high).
- **VCM pulled to VSS before the plates parked.** Symptom: in the first try of the D2 fix TOP
  still went below VSS, following VCM. Cause: VCM's clamp to VSS (1/0.15 um, gate on ENB) pulled
  VCM down at once, so when the parking plates pushed TOP and VH, held to VCM, down by about
  0.5 V, VCM was no longer there to hold them. Fix: a weak clamp (0.42/1 um): VCM decays over
  about 0.5 us.
- **D6: the VCM loop lost its margin with the sink boost on.** Symptom: with vcm_loop loaded by
  cdac_drv, the array, the sampler and the comparator as built, and checked with the sink boost
  conducting (kicked state), the phase margin fell to 22.8 and 12.6 deg at ff_hot while sinking 2
  to 5 uA. Cause: the sink transistor on the shunt's degeneration tap adds loop gain whenever it
  conducts. Fix: the sink boost is gone; the margin is now 62.7 / 60.0 / 61.4 / 64.6 deg at tt /
  ss_cold / ss_hot / ff_hot (crossings 61.0 to 64.6). Cost: VCM recovers more slowly after the sampling
  kick (tt 460 to 729 ns, ss_hot 577 to 904 ns, ff_hot 191 to 634 ns); the equaliser keeps that
  out of the codes, and vcm_start now takes 3.76 us at ss_cold, so WAKE_CYCLES 8 leaves about
  18 % margin against the architecture's 30 % aim. The logic's output bridges now drive the
  corner's supply.
- **D3: TOP undershot at each conversion start.** Symptom: TOP reached -0.28 V (ss_cold), -0.17 V
  (ss_hot) and -0.11 V (tt) for about 5 ns when the drivers took the plates. Cause: the main
  plates' NMOS pulled down about 0.5 ns before the weaker copy PMOS pulled up, and den rose on
  the edge that loaded dc. Fix: the logic loads dm and dc on the edge into cycle 1, while den is
  low; the main plates' pull-downs take DEN through two more stages (DENBM) so the copy plates
  lead; each output PMOS drives a little more than its NMOS at ss_cold, where the ratio is
  lowest. Now TOP's lowest is -5.3 / -4.1 / -4.5 / -6.7 mV at tt / ss_cold / ss_hot / ff_hot
  in codes and wake (rows top_min_codes, top_min_wake, -0.05 V).
- **D4: the sampler turned off and the drivers turned on on one edge.** Symptom: at ss_hot the
  drivers conducted 1.3 ns after the sampler was off (schematic). Cause: smp falls and den rises
  on the same clock edge, and only gate delays kept them apart. Fix: an interlock in cdac_drv:
  DEN is qualified by the sampler's own gate lines (GN low, GP high, sensed at the far end of
  their routes) through a NOR with slow-rising long pull-ups. Now the time from the sampler off to
  the first driver conducting (codes, drv_margin_ns) is 3.95 / 4.86 / 5.83 / 3.47 ns at tt /
  ss_cold / ss_hot / ff_hot, and it cannot go negative whatever the wiring delays.
- **D5: ff_hot read about -0.5 LSB, a numerical error.** Symptom: every ff_hot miss of the
  schematic CI run (853 to 852, 682 to 681, 511 to 510) was a down decision at a +0.43 to
  +0.45 LSB residue; after the repairs above, the 1 ns deck at ff_hot read 200 as 201 and 511 as
  510, wrong both ways at residues of -0.54 and +0.35 LSB while residues of +0.34 and +0.40 LSB
  decided right. Cause: found by writing TOP, VH and the strobe (scratch probe deck, a copy of
  `tb/codes.spice` with three more vectors) and taking VH - TOP 1 ns before each strobe: the
  residues matched the ideal within 0.16 LSB every time, so the DAC, the hold and the injection
  were right and the decisions were not. At ff_hot the comparator integrated for only 4.2 ns,
  four time steps of 1 ns, and its decision at residues under about 0.55 LSB followed the step.
  The same decks at a 0.5 ns step read every code exactly, on the earlier schematic converter
  (commit 8750d03, 765 s) and on the repaired one with the extracted array (568 s). Fix: the
  comparator's integration caps grow from 7 x 7 to 10 x 10 um, so it integrates for 7.8 ns at
  ff_hot (9.9 ns at tt); its noise also falls (below). Now the 1 ns codes and wake decks read
  every code exactly at every corner. The error budget carries the term.
- **Comparator noise of 175 uV rms at ff_hot.** Symptom: over the error budget's 150 uV at a
  locked corner (the budget had been checked at tt and ss_hot), and 163.5 and 167.5 uV at the
  crossings ff_hot_lv and ss_hot_rclow. Cause: the short integration at fast corners. Fix: the
  10 x 10 um integration caps above: 101 / 79 / 110 / 130 uV at tt / ss_cold / ss_hot / ff_hot
  (.noise estimate). Power at tt went from 16.9 to 18.2 uW with this and the HVT output PMOS.
  The decision at 0.1 LSB now takes 23.5 / 32.7 / 34.5 / 19.4 ns after the clock edge (scratch
  deck: the comparator alone, 20 fF on each output), within the architecture's 40 ns at ss_cold.
- **D7: C_H matched to an estimate.** Symptom: C_H of 1061 units was matched to TOP's estimated
  2.82 pF; the extracted TOP is 3.05 pF at tt (the array alone 3045 fF). Fix: C_H is 1147 units.
  Now the reset and hold injection difference (dac_step) is 0.091 / 0.021 / 0.023 / 0.151 LSB at
  tt / ss_cold / ss_hot / ff_hot (row injection, 0.3 LSB).
- **Shared plates coupled by fringe.** Symptom: in the first drawn array bit 8's weight was
  0.21 LSB off. Cause: units of one bit shared a met3 plate, whose fringe to the next bit's plate
  came out of the array's weights. Fix: each unit has its own met3 plate (`layout/cdac_array.tcl`).
- **Plate lines in the gaps between units.** Symptom: bit 2's weight 0.069 LSB off. Cause: plate
  lines on met2 in the gaps ran beside TOP's plates. Fix: plate lines on met1 under a VSS met2
  shield; TOP on met4 runs only over units. Now the worst weight error of the extracted array is
  0.021 / 0.016 / 0.016 / 0.028 LSB at tt / ss_cold / ss_hot / ff_hot (row weight_error,
  `signoff run signoff/cdac_array.toml`).
- **KLayout m4.3 errors.** Symptom: 4160 errors of rule m4.3 in KLayout's DRC. Cause: met4 did
  not reach far enough beyond the contact below it. Fix: met4 reaches 0.065 um beyond each contact.
- **Shorted dummies are invisible to LVS.** A dummy ring whose units are shorted to VSS extracts
  as nothing, so LVS cannot see a missing dummy; the ring is judged by the array's weights and
  the picture, not by LVS.
- **ngspice control-block traps.** In the comparator's input search `>` in a control-block
  expression was taken as output redirection; the search compares with `gt` and `eq`. Its state
  is kept in the constant plot so that it survives each `tran`.
- **sampler_tau biased by leakage.** Symptom: negative delays (tau at 0 V of -61 ns) at
  ff_hot_lv, and at ff_hot a 2.8 ns spread from 0 to 1.5 V. Cause: the bench took the first
  moment of the input current without removing the settled current, so 2 nA of leakage into the
  plates shifted it by I T^2 / 2q (about 2.7 ns). Fix: the bench subtracts the mean current of
  the 50 ns before each step. Now tau(VIN) moves 0.65 / 1.60 / 1.27 / 0.47 ns at tt / ss_cold /
  ss_hot / ff_hot. The sampler is sized for 1.5 ns at ss_hot; ss_cold, at 1.60 ns, is over it
  and goes to the model as a distortion term.
- **The array's weight bench carried stale loads.** Symptom: after the drivers' output stages
  were resized (D3, then HVT), `tb/array_weights.spice` still loaded each plate with the old
  driver sizes, and nothing failed. Cause: the bench types the drivers' and sampler's output
  devices out by hand. Fix: the bench follows the netlists, and `tests/test_array_loads.py`
  holds every plate's four load devices to `spice/cdac_drv.spice` and `spice/sampler.spice`.
- **Gated clock nets float after power-down from a conversion.** The clock buffers' outputs CLKI
  and CLKT (now the stand-in's clock node), on VDDS, sat at 0.42 to 0.83 V after EN falls
  mid-conversion and decay slowly (the sleep bench's gated_max_v; 10 mV when power-down was
  entered from reset; 0.27 V at ff_hot with the stand-in of `doc/logic.md`). They drive only
  gates on VDDS, so no current flows from VDD (sleep current above); no fix.
- **Overrange.** A scratch copy of the codes deck (wake, then 1.65 V, -0.1 V, 512.5 and 1020.5
  LSB through 500 ohm; `signoff sim` at the four corners, 2026-12-25, extracted array) read 1023,
  0, 512 and 1020 at every corner, so the converter saturates and recovers at once. During the
  first decision of the 1.65 V conversion TOP sits at VCM less about 0.86 V: -0.070 V at ss_cold
  and -0.054 V at ss_hot for one clock cycle (-7 mV at tt and ff_hot), 20 mV beyond the
  architecture's -0.05 V window, which is set for inputs in range. A junction at 70 mV forward
  conducts femtoamperes; no fix. The same scratch run with the 16 x 0.5 um comparator pair and the
  16 um equaliser (commit 90c6901; inputs 1.65 V, -0.1 V, 512.5, 1020.5, 1.65 V, 3.5, -0.1 V,
  511.5 LSB) read 1023, 0, 512, 1020, 1023, 3, 0, 511 at every corner, lowest TOP -0.070 V at
  ss_cold and -0.053 V at ss_hot, highest 1.70 V at ff_hot.

## SAR logic: view, benches and flow

Figures from `signoff sim signoff/orgel_split.toml logic --corner tt --samples 0` and
`... flow --corner tt --samples 0` (2026-12-25), and from runs of `flow/run.sh` into scratch
folders while the flow's settings were tried; `doc/logic.md` has the settings and figures.

- **An unknown reset taken as released.** Symptom: with a copy of `sar_ctrl` whose drdy flop had
  no reset, the first reset test still gave x_outputs = 0. Cause: the test held EN unknown for
  three clock edges before driving it low, and Icarus takes `if (!rst_n)` with rst_n unknown as
  false, so the clock cleared every register before reset was first asserted. Fix: the unknown
  start drives EN and RGOOD low before the first clock edge; the same copy then gives one
  unknown output.
- **A reset that ignored RGOOD passed.** Symptom: a copy with the reset taken from EN alone
  (finding L2 undone) passed the reset test. Cause: RGOOD followed EN by 6 ns with no clock edge
  between them, and after a rail drop the test looked only for unknown outputs. Fix: each traced
  start is held to the architecture (first sampling on the third rising edge after RGOOD, the
  hold after the 12th, the first code on the 23rd) and to the first start's trace, and a traced
  start follows the rail drop with EN high; the copy now gives 935 mismatched edges.
- **Failed checks voided both logic rows.** Symptom: a planted 1 LSB comparator offset in the
  view made signoff report logic_bench and logic_reset as not measured, though the reset test had
  passed. Cause: the benches ended with `$fatal` on a failed check, so the command exited 1 and
  signoff kept no figure. Fix: a bench that runs to its end exits 0 and its count is the figure
  (failures = 1041 for that offset); only a compile failure, a bench that does not reach its end
  (watchdog) or a missing line fails the command.
- **Hold of -0.038 ns at the fast corner on cclk.** Cause: the strobe is den & ~clk, so clk
  reaches the port through one gate, and the output's minimum delay of 0 with 0.5 ns of
  uncertainty asked it to hold past the clock edge. Fix: cclk is the comparator's clock and
  nothing samples it with clk, so it has no hold check (`set_false_path -hold -to cclk`).
- **81 hold buffers and 15.4 uW.** Symptom: the first routed design had 348 cells, 81 of them
  dlygate4sd3_1, and a clock tree of eight clkbuf_16; power at tt with the routed netlist's own
  activity was 15.4 uW. Cause: the 0.5 ns clock uncertainty applied to hold as well, and with a
  0.1 ns HOLD_SLACK_MARGIN at ff, -40 C every short flop-to-flop path needed repair; the tree
  builder's default buffers are sized for large blocks. Fix: hold uncertainty 0.1 ns (hold sees
  one edge, so the hub's jitter takes only setup margin; setup keeps 0.5 ns) and CTS_BUF_LIST of
  clkbuf_2 and clkbuf_4: 268 cells, two hold buffers, 11.7 uW. Larger sink clusters
  (CTS_CLUSTER_SIZE 30, diameter 60 um) left the tree unchanged and were dropped.
- **The logic drew 11.7 uW against the architecture's 10 uW.** Cause: the flops' own clock pins
  took 6.0 uW (about 55 flops at 2.6 MHz), the tree 3.2 uW and the data logic and port buffers
  2.5 uW, and ten of the flops were a code register that only repeated dm. An up decision for
  bit k is the only thing that sets main plate k-1, so by cycle 11 dm holds bits 9..1 of the
  code. Fix: the output register takes {dm, cmp} and the code register is gone; its outputs are
  unchanged in every cycle (logic bench: 0 failures). 198 cells, 9.83 uW at tt (flops 5.11, tree
  2.95, data 1.77).
- **The RTL's VCD annotates only the ports.** Read on the routed netlist, the logic bench's VCD
  annotates 37 pins (the ports, about 4 % of the pins), since synthesis renames internal nets;
  OpenSTA's propagated activity then gave 11.58 uW. The flow bench simulates the routed netlist
  itself (kit cell models, -DFUNCTIONAL -DUNIT_DELAY=#1), which annotates every pin.

### Clock gating and the logic's stand-in

Figures from `signoff sim signoff/orgel_split.toml flow --corner tt --samples 0` and from runs of
`flow/run.sh` into scratch folders while the gating and the tree were tried; the stand-in's from
a scratch transient of the routed netlist as kit cells and from the logic_load bench. Both are
in `doc/logic.md`.

- **The clock gates grew the tree.** Symptom: with every register but the counter behind a clock
  gate, the routed design drew 8.40 uW with 35 clkbuf_4, against 9.83 uW and 9 before. Cause:
  the tree builder took the gates for macros, built a separate tree for the flops and balanced it
  against them with ten delay buffers, gave each gated net its own three-buffer tree and added
  dummy loads. Fix: CTS_ARGS build the tree on clk alone, without insertion-delay balancing or
  dummy loads, so that each gate drives its flops directly: 5.77 uW, and 4.38 uW with the tree of
  clkbuf_1 and the notes below.
- **Yosys recoded the counter.** Symptom: written as a Gray-code table, the counter put 47 flops
  in the netlist and power rose from 5.19 to 5.39 uW. Cause: Yosys's fsm pass took `phase` for a
  state machine and recoded it one-hot, thirteen flops on the free clock. Fix: `fsm_encoding =
  "none"` on `phase`: four flops, 4.57 uW.
- **Two constructs the tools refused.** Yosys's own Verilog reader stopped on a function's
  `return` statement, and Verilator, whose warnings stop vlnggen, flagged a non-blocking
  assignment in the gate's latch and the dm bits driven from three always_ff blocks on different
  clocks. Fix: the function assigns its name, the latch assigns blocking, and each plate's flops
  are local registers assigned into dm and dc.
- **Hold buffers on the broken HVT bin.** Symptom: the routed netlist as kit cells stopped at
  ss_hot with a BSIM4 parameter check on a pfet_01v8_hvt. Cause: hold repair had placed ten
  dlygate4sd3_1, whose two HVT PMOS are 0.42 x 0.5 um, the kit's broken bin. Fix:
  DONT_USE_CELLS dlygate4sd3_1; hold repair takes clkdlybuf4s50_1 (HVT PMOS 0.82 x 0.5 um, which
  simulates at every corner), 4.38 uW.
- **Trapezoidal ringing in the leakage transient.** Symptom: the routed cells' rail capacitance
  read 0.59 to 1.84 pF between runs and their leakage read higher at ss_cold than at ss_hot.
  Cause: with the trapezoidal rule the current of the ideal supply rang by 11 uA from one time
  point to the next, and its average carried the residue. Fix: Gear integration and 1 ohm in
  series with the supply: 1.31 pF at every corner, and leakage in the order of the corners.
- **No compact replica of the cells' leakage.** Symptom: kit devices of 5 um leak 8 times less
  per micron than the cells' own 0.42 to 1 um devices at tt, and of 100 um 20 times less, since
  they fall in other model bins, and nf fingers bin on the whole width too. A replica of the cells would need
  about a thousand devices. Fix: off devices of the cells' own sizes, multiplied with m; their
  fit leaks 1.0, 0.73, 1.0 and 2.5 times the routed cells at tt, ss_cold, ss_hot and ff_hot,
  since a lone device lacks the cells' stacks.
- **The stand-in's wells on VDD leaked in power-down.** Symptom: pwr_wake's off current read
  2.2 to 3.0 nA. Cause: with its PMOS wells on VDD, as the kit buffers in `adc_top`, the 611-fold
  off PMOS kept VDD across its drain junction while VDDS was off. Fix: the stand-in's wells on
  VDDS, as the routed logic's taps tie them: 0.02 to 0.06 nA.
- **The wake bench's short start slipped a cycle.** Symptom: at ss_hot the first wake's code came
  1.772 periods after EN, not 1.697. Cause: the stand-in's 2.38 pF of rail, against 1.5 pF before,
  moved RGOOD to 10.8 ns after EN in the converter, 0.3 ns past the edge 10 ns after EN, so the
  bench no longer ran the shortest first sampling. Fix: EN rises 20 ns before that edge: 1.697
  periods, first code equal to the settled one.

## Near Nyquist

Figures from `make nyquist` (the whole converter at ss_hot, extracted array, 24 conversions of a
-0.5 dBFS sine at 11/24 of the sample rate after one wake; `offline/nyquist.toml`) and from
`signoff sim signoff/orgel_split.toml hold_delay --corner ss_hot --samples 0`, 2026-12-25.

- **The sampling delay followed the input level.** Symptom: the first near-Nyquist run read
  codes whose errors, after the best common delay (7.1 ns) and offset, spread 0.60 LSB rms, where
  quantisation alone gives 0.29; that is about 55 dB of SNDR. The errors grew with level times
  slope: a fit gave a delay of 2.4 ns at code 0 rising to 12 ns at code 1023. The sampler's own
  lag, in a scratch deck of the front end with the input on a sine and TOP held, moved only
  from 2.9 to 4.2 ns. Cause: the TOP-VH equaliser opens while the plates still track the input,
  so it carries about half of TOP's current, C dVIN/dt, into C_H, and the voltage across it, a
  delay term, is frozen when it opens. Its on-resistance follows VCM at the hold, and VCM at the
  hold follows the previous conversion's plate charge (finding L1): 0.66 to 0.81 V at ss_hot in
  a scratch deck with the previous code on the plates. Near Nyquist the previous sample mirrors
  the present one, so the delay follows the level. The new block deck `tb/hold_delay.spice`
  (the front end with the VCM generator, the mirror code on the plates, ramps of 0.41 V/us up
  and down through the hold) reads 2.96 / 6.52 / 12.48 ns at 0.15 / 0.75 / 1.35 V with the 2 um
  equaliser, the same spread as the converter's fit. Fix: the equaliser is 16 um with an LVT
  NMOS half: -0.87 / 0.02 / 0.97 ns (a standard 16 um pair gave -0.48 / 0.60 / 2.51, 32 um
  -2.24 / -1.15 / 0.64, 12 um reset switches beside 16 um -0.68 / 0.46 / 2.28, both halves LVT
  -1.37 / -0.98 / -0.01 ns). The LVT PMOS half was left out: with TOP at 1.65 V its gate is only
  0.24 V above its source, and it leaked 3.2 nA at ff_hot against 56 pA for the LVT NMOS with its
  source 0.19 V above its gate. Reset and hold injection difference with the new equaliser:
  0.205 / -0.033 / -0.140 / 0.098 LSB (tt / ss_cold / ss_hot / ff_hot, within 0.3). The codes
  deck read every code exact at the four corners. `make nyquist` then gave a spread of 0.333 LSB
  rms about a fitted delay of -0.11 ns (0.368 with the standard 16 um pair), where the quantiser
  alone gives 0.315 for these 25 inputs; the sampling error left is about 0.11 LSB rms. The
  model, with the hold's delay from `hold_delay` (nominal run at ss_hot), read the same code as
  the transistors at all 25 holds (`scripts/nyquist_model.py`).
- **A model that took the sampler's tau alone would have passed.** The sampler deck's tau(VIN)
  moved 1.27 ns at ss_hot with either equaliser, since it holds TOP at an ideal VCM through 1 kohm;
  with the 2 um equaliser the model would have read about 60.6 dB at ss_hot where the hold's own
  delay gives 54.2 dB. The model now takes the sampling delay from `hold_delay`, and the planted
  fault `equaliser_small` (the 2 um pair) is aimed at the project row model_sndr_nominal.

- **The model read 1 LSB low at 6 of 25 near-Nyquist holds.** Symptom: with the 16 x 0.5 um
  comparator input pair, `make nyquist` read a transistor spread of 0.295 LSB rms, but the model
  agreed at only 19 of 25 holds and read 1 LSB low at the other six; the transistors' mean error
  was +0.26 LSB and the model's +0.02. Cause: the model's offset came from `comparator_offset`,
  whose VCM was an ideal 0.8 V source behind 1 kohm. The hold's static VH - TOP follows the VCM
  source: `hold_kick`, with the real generator, reads +279 uV 20 ns after the hold with no input
  step. With the converter's generator in the offset deck, the offset at the input reads
  -0.439 mV at ss_hot instead of -0.088 mV, and -0.068 mV instead of +0.107 mV at tt (scratch
  copy, `signoff sim ... comparator_offset --samples 0`), a shift of 0.24 LSB at ss_hot. The DC
  rows could not show it, as their inputs sit half an LSB from each transition. Fix: the deck
  uses the converter's VCM generator, enabled from the operating point, and only the comparator
  is reset at the start. The model then read the transistors' code at 24 of 25 holds (1 LSB
  above at 0.0525 V, 0.16 LSB from a transition). The new instances changed the kit's mismatch
  draws: sigma 3.19 mV at tt and 3.32 mV at ss_hot over 30 draws (`signoff sim ...
  comparator_offset --samples 30`).

## Converter model

Figures are from `signoff sim signoff/orgel_split.toml model` of 2026-12-25 (extracted array,
every other block schematic); `doc/model.md` has the model and its runs.

- **The logic did not load in the model's transistor run.** Symptom: the first nominal run of
  the model bench read no code, and DRDY never rose in 46 us. Cause: `spice/adc_top.spice` names
  the d_cosim library as `$ROOT/build/cosim/sar_cosim.so`. signoff replaces `$ROOT` in its own
  decks, but a deck that a command writes and that includes `adc_top.spice` leaves `$ROOT` inside
  the included file. ngspice logged "Cannot open shared library" and ran on with the logic dead.
  Fix: the bench writes every project file that a deck includes, other than a listed cell, into
  the deck with `$ROOT` replaced, and fails a run whose log says "Cannot open" or "failed to load".
- **A command's netlist has no standard cells.** signoff gives a deck the kit cells that it uses,
  but `$SIGNOFF_NETLIST` holds only the listed cells. The bench includes the kit's
  sky130_fd_sc_hd SPICE for the decks that use kit cells (codes, comparator_offset).
- **The sampling kick on VH - TOP is not linear in the input step.** After the previous
  conversion's plates, the sampling charge moves VCM up to the hold; the equaliser leaves VH - TOP
  at -71 uV after a step of +0.75 V and at +29 uV after -0.75 V (ss_hot, against the same input
  with no step). Near Nyquist every sample steps by up to 1.4 V, so the model carries a linear and
  a square term (k1 -67 uV/V and k2 -39 uV/V^2 at ss_hot, -39 and -27 at tt, -8 and -8 at
  ff_hot) from the new deck `tb/hold_kick.spice`. In the first nominal run at tt, with an
  earlier form of that deck, SNDR read 0.15 dB higher without these terms.
- **VH droop, not run before.** `tb/hold_droop.spice` holds a mid-scale code for a conversion
  with the real VCM generator and the comparator in reset: d(VH - TOP)/dt is -0.7 / +8.2 /
  -6.1 / -2.8 V/s at tt / ss_cold / ss_hot / ff_hot, at most 0.022 LSB from the first decision
  to the last, inside the budget's 0.1 LSB. It is largest at ss_cold, so it is not junction
  leakage alone; its cause was not looked into further.
- **A model draw takes longer than its 20 s aim.** Alone, a draw at ss_hot took 14.6 s without
  the kick deck and about 26 s with it; under `signoff sim -j 3` beside other work 46 to 49 s.
  `tb/sampler_tau.spice` takes 10.7 s alone, and `tb/hold_kick.spice` about 11 s, each of whose three
  runs spends about 3 s loading the circuit and finding its operating point. The kick deck stays in the draw, since its
  terms move SNDR by up to 0.15 dB.
- **comparator_noise stopped in 3 of 101 draws.** Symptom: in the 101-draw runs at ss_hot,
  seeds 20, 78 and 88 ended with "Timestep too small" at 3 to 25 fs on XN's clock inverter,
  and those draws gave no figure. Cause: the deck's transient (for the integration time) also
  carries XN, the copy biased for `.noise` through 1 kH chokes, and under those mismatch draws
  it could not leave its operating point. Gear integration ran them outside signoff but not
  with signoff's start-up file (ngbehavior=hsa). Fix: the chokes are altered to 1 nH for the
  transient and back to 1 kH for `.noise`. XN plays no part in the integration time, so the
  figures are unchanged (110.003 uV at ss_hot nominal and 112.136 uV for seed 5, before and
  after; seeds 20 and 78 now read 108.65 and 111.51 uV, .noise estimates).

## The whole sign-off run

- **Comparator offset over its 5 mV budget.** Symptom: the CI run of 2026-12-25 on commit
  ca0287a read a sigma of 5.74 mV (tt) and 5.86 mV (ss_hot) over 30 draws, against 4.57 and
  4.65 mV in the CI run before it. Cause: the input pair of 8 x 0.35 um was too small for the
  budget; the earlier figure came from another set of draws. Putting the equaliser's NMOS on the
  LVT model had changed the kit's draws for the other devices: with the 2 um standard equaliser
  back in a scratch copy the same bench read 4.57 mV again, and its 30 offsets do not correlate
  with those of the new run. Fix: the input pair is 16 x 0.5 um. On the same 30 draws at tt
  (`signoff sim ... comparator_offset --corner tt --samples 30`, scratch copies): 8 x 0.7 um
  read 4.50 mV, 16 x 0.35 um 4.30 mV and 16 x 0.5 um 3.80 mV, and the draws correlate at 0.99
  between sizes, so about 2 mV of the sigma is the latch and the rest the pair's area. The
  kickback grows with the gate area: VH - TOP at the flip is -0.151 / -0.170 / -0.196 /
  -0.057 mV at tt / ss_cold / ss_hot / ff_hot, against -0.077 / -0.067 / -0.076 / -0.079 mV
  before, and the .noise estimate falls to 95 / 75 / 104 / 122 uV rms. The codes deck read every
  code exactly at tt, ss_hot and ff_hot with the new pair; power at tt rose from 18.26 to
  18.48 uW.
- **Device-leak deck left stale.** Symptom: after the comparator's input pair was resized,
  `tests/test_device_leak.py` failed: `tb/device_leak.spice` still held the 8 x 0.35 um size.
  Cause: the deck is generated from the leaf netlists and was not rerun. Fix: regenerated
  (commit bdec238); the test is what caught it. The generator once wrote its deck to a file
  named `--help`, which was committed; it now takes its arguments through argparse.
- **CI over its 30 minutes.** Symptom: the same CI run took 36 minutes on 8 cores: 1568 s for
  the rows and 579 s for the planted faults. Cause: the equaliser fault reran the whole nominal
  model at ss_hot, whose transistor codes alone take about 450 s. Fix: row model_sndr_nominal
  reads bench `model_nominal`, the same model without the transistor codes (110 s alone at
  ss_hot), and the comparator's offset search holds at 100 ns instead of 150 ns after power-up,
  which cuts each of its twelve runs by a tenth.
  The CI run of commit bdec238 then took 29.1 minutes (`make test` 1747 s: rows 1612 s, faults
  97 s), with every row met; with the shorter search the 30 draws at tt read a sigma of
  3.805 mV, against 3.796 mV with the earlier timing in a scratch copy. The CI run of commit
  2d42e7d, whose offset deck has the VCM generator (below, "Near Nyquist"), took 32.9 minutes
  (`make test` 1976 s: rows 1820 s, faults 112 s), as the same decks ran up to 40 % slower side
  by side (codes 530 to 685 s against 421 to 492 s). The CI run of commit 5c7e3f3, with only
  documents, plots and the pending list changed, read the same figures in 27.6 minutes
  (`make test` 1656 s; codes 401 to 418 s). CI's 30 minutes are met in some runs and not in others, and are in `signoff/pending`.
- **Benches over their time budgets: three attempts.** The architecture gives a codes deck
  6 CPU-minutes, a wake deck 4, a model draw 20 s and a nominal model run 10 minutes, and the
  whole CI 30 minutes on 8 cores. In the CI run of commit 2d42e7d, with eight runs side by side,
  a codes deck took 530 to 685 s, a wake deck 350 to 390 s, a draw 34 to 58 s (median 44.4), a
  nominal model run 611 to 662 s and `make test` 1976 s.
  (1) A 5 ns step for the converter decks: rejected, as decisions at 1 LSB became numerical
  noise (above, "Logic and top level"). (2) Fewer devices: the drivers' gate logic went from five
  gates a bit to a NAND and an OAI, the output buffers to buf_2 and the wake bench's off time was
  shortened; a draw runs only the five decks its seed moves; the planted equaliser fault reruns
  a model without the transistor codes. (3) A shorter `hold_delay`, which
  is most of a draw: read 41 ns after the plates take their start values instead of 96 ns, the
  delay at 1.35 V read 1.28 ns against 0.96 ns at ss_hot, as TOP had not settled; with a 4 ns
  largest step instead of 2 ns it read 0.33 ns. Both were rejected. The row stays in
  `signoff/pending`.
- **CPU time over 150 CPU-minutes: three attempts (E5).** `.ci/run` now prints make test's CPU
  time. The CI run of commit 2d42e7d used 211 CPU-minutes with the array alone drawn; a 2-core
  machine would need about 106 of CI's 120 minutes. With the comparator, sampler and drivers
  extracted and the runt bench added, the CI run of commit d1eeae7 used 196.0 and that of
  95857c5 189.8 (`make test` 1581 s on 8 cores, every configuration SIGNOFF PASS); that of
  0cca7fe, held to 6 cores, 195.2 with the same figures. Held to 2 cores (`taskset -c 6,7 bash
  .ci/run`, commit 31ef2af, with the 6-core run beside it for its first 35 minutes) CI passed in
  5526 s, 92 of its 120 minutes, and used 180.9 CPU-minutes: fewer runs side by side run faster. There the
  model took about 82 CPU-minutes (four nominal runs of about 530 s, each with its own transistor
  codes, and 101 draws of 22 to 40 s), the offset search 31 (60 searches of 27 to 36 s), codes
  27, wake 17, runt 12 and sleep 6.
  (1) KLU in every transient and operating-point deck. The tool notes give 24 % less CPU for the
  codes deck; here hold_kick took 11.1 s against 12.4 s on Sparse, and pwr_wake, whose run stopped
  with 'timestep too small' either way, stays on Sparse. The figures did not move.
  (2) The offset search halves its bracket eight times instead of eleven (nine runs a search
  instead of twelve); three draws at tt moved by 0.03 to 0.05 mV.
  (3) The sampling kick runs at nominal only, which takes `hold_kick` out of each draw (about
  11 s); CI's total fell by only 6 CPU-minutes between the two runs, as the same decks ran up to
  a fifth slower beside each other (hold_delay 22.4 s a draw against 24.1 s).
  Left: a draw is mostly `hold_delay` (24 s), whose six runs the sampling distortion needs at
  every draw, and the nominal runs repeat the codes deck for the model's agreement, since benches
  share no results. The next step is a shorter first sampling (WAKE_CYCLES), which shortens every
  converter deck. The row stays in `signoff/pending`.
- **SNDR at ss_cold 1.7 dB below ss_hot.** The model's nominal SNDR at ss_cold is 58.86 dB
  against 60.52 at ss_hot (CI run of commit 2d42e7d), though its noise is lower: the hold's delay at ss_cold runs from
  -1.21 ns at 0.15 V to 2.72 ns at 1.35 V (3.93 ns, against 1.82 at ss_hot). The specification
  judges SNDR at ss_hot, where it is met; no draws were run at ss_cold and the high-input delay
  at -20 C was not reduced. With the sampler, drivers and comparator drawn (CI run of commit
  95857c5) the delay's spread at ss_cold is 4.34 ns and the nominal SNDR there 58.40 dB, against
  60.61 dB at ss_hot.

## The signal path drawn

Converter figures in this section from before the drawn comparator, sampler and drivers were
merged come from benches with the array alone extracted; the CI runs named here have all four
extracted. Block figures come from each block's own configuration or its scratch decks.

- **An EN-low runt corrupted the conversion and DRDY presented it (E1).** Symptom: at tt with
  VIN at 600.5 LSB, EN low for 15 ns during the decisions made DRDY present 576. Cause: ENB
  followed EN at once and closed the top-plate reset and equaliser, while ENI, which resets the
  logic, fell only after the parking delay, so the logic went on deciding on a top plate taken
  back to VCM. Fix: the power switch filters ENB (EN low for 43 to 85 ns over the corners, 40 ns at
  the fast cold crossing) and the logic's reset takes ENB, so the top-plate switches and the reset
  act together or not at all. A runt shorter than the filter touches nothing; a longer one aborts
  the conversion, and no DRDY comes until a fresh one. ENI falls the parking delay after ENB, as
  before, and rises through two gates from EN, so RGOOD still follows EN by 3.7 to 5.4 ns. The
  runt bench (`tb/runt.spice`, row runt_codes) runs pulses of 5, 15 and 30 ns in one conversion's
  decisions and 300 ns in the next. On the earlier circuit at tt the first conversion presented
  no code at all, as the 30 ns pulse outlasted the parking delay and reset the logic; with the
  filter each corner presents 600 and, after the wake, 300. The view (`rtl/orgel_split.sv`) has
  the same split, and its bench runs the runts; with the view's logic reset taken from ENI and no
  filter, the bench reads 575 for 600 after the 5 ns runt.
- **pwr_wake stopped at its last time point.** Symptom: after the deck was lengthened to carry the
  runt and the power-down, ngspice gave up with 'timestep too small' at ff_hot, first at a clock
  edge after the header had turned off and then at the run's final time. Cause: not found; the
  clock buffer on the collapsing rail is the likely place. KLU made no difference. Fix: the run
  ends at 7.2 us, 80 ns after ENI's last fall at the slowest corner, and the deck stays on Sparse.
- **The wake bench's two timings were one case (E3).** EN now rises 10 ns before a clock edge for
  the first wake: at tt RGOOD follows 4.9 ns later, that edge catches it and the first code comes
  1.695 periods after EN, against 1.769 for EN 1 ns after an edge.
- **Stale stand-ins in the block decks (E4).** `tb/array_weights.spice` loaded TOP with the
  comparator's former 8 x 0.35 um input device; it now has the 16 x 0.5 um pair, and
  `tests/test_array_loads.py` holds each TOP load to the device of the same name in the drivers'
  and comparator's netlists. `tb/dac_step.spice` held at an ideal 0.8 V VCM behind 1 kohm with
  20 fF for the comparator; it now runs the VCM generator and the comparator. The injection
  difference at tt moved from 0.205 to 0.247 LSB (0.015 LSB at ff_hot), inside the 0.3 LSB row.
- **A floating substrate under the array (E6).** Symptom: the array's extracted netlist carried
  UNTIED_SUBSTRATE, 178 fF to VSS, through which M8 (51 fF), C8 (49 fF) and TOP (19 fF) coupled.
  Cause: no substrate tap in the layout. Fix: 62 taps under the dummy ring's columns, between the
  rows, each up to a met2 bridge between two row shields. The extracted netlist has no floating
  node: M8 now has 276 fF and TOP 128 fF to VSS. The worst weight error is 0.016 to 0.027 LSB
  (`signoff run signoff/cdac_array.toml`, SIGNOFF PASS).
- **The sampler's input current in power-down (E2).** Symptom: VIN drew 95.6 nA at ff, 85 C,
  1.71 V with a 1.5 V input and the plates parked (1.67 nA at 1.89 V). Cause: the LVT PMOS halves
  of L 0.35 hold their gate at VDD, only 0.21 V above the input. Standard-Vt halves at L 0.15 drew
  13.4 nA; at L 0.18 and three times the width 1.1 nA, but at ss_cold both halves of a switch sat
  below threshold near a 1.0 V input (tau 13.9 ns there, settling 0.85 LSB). LVT at L 1.0 and three
  times the width drew 1.5 nA but its tau(VIN) spread at ss_hot was 1.54 ns. Fix: LVT PMOS at L 0.5
  with twice the width, and a GP driver of twice the size. Sampler alone: 7.77 nA drawn (5.55 nA on
  the schematic, as the 4 um fingers leak more a um than one 16 um device); tau(VIN) spread at
  ss_hot 1.22 ns (1.24 ns with the former switches on the same bench), at ss_cold 1.68 ns
  (1.60 ns), over the 1.5 ns that the sizing aims at ss_hot. The sleep bench prints
  the input's current, with rows vin_sleep and vin_sleep_low_supply.
- **sampler_tau on an ideal VCM (E4).** The deck now holds TOP through the VCM generator with the
  comparator on it. The first version took tau from the input current, which VCM's own recovery
  from each ramp swamped (tau of -149 to -473 ns), and read settling against VCM before the step,
  which moves by 0.1 V after a full-scale step (73 LSB). Both are now read from the held voltage,
  plates against TOP - VH, with the drift before each step removed. The tau figures are about
  2 to 4 ns rather than 9 ns, as TOP's own delay is no longer counted in them.
- **The sampler's plate lines crossed GP alone.** Symptom: once drawn, the droop in hold rose to
  48 V/s (0.13 LSB, over its 0.1 LSB budget) and the model's DNL to 0.20 LSB at ss_hot. Cause: GP's
  edge left the one-unit plates about 10 mV high through the wiring, and their drivers were still
  pulling them at the first decision. Fix: a second GN line beside GP, so each plate line takes
  equal and opposite kicks (8.8 V/s, DNL 0.104 LSB).
- **The main-against-copy bench read 22 LSB at first.** It read the plates after the sampler
  opened, which is injection onto floating plates that bottom-plate sampling never passes to TOP.
  It now reads at TOP's hold instant: 0.001 to 0.004 LSB.
- **The kit's MOS generator draws at the origin.** Every device of the first sampler drawing
  landed at (0, 0). Each size is now drawn in its own cell and placed.
- **The comparator's first drawing had 1.04 mV of offset.** Cause: DN carried 1.17 fF to CLKI
  against 0.87 fF on DP; swapping coupling capacitors in the extracted netlist gave about 4.6 mV
  for each fF of difference. Fix: CLKI, VDD and VSS run on both sides of the core, CLKI crosses DP
  and DN twice each, and both buffer stages sit in the latch rows. DP and DN now differ by 0.04 fF
  on CLKI and the nominal offset is 0.027 to 0.082 mV over the corners (row offset_nominal).
- **The drawn comparator was slower.** The first drawing took 40.5 ns to decide 0.1 LSB at
  ss_cold, against 30.2 ns on the schematic and the 40 ns budget. Lanes moved over the devices cut
  the wiring from 187 to 137.5 fF and the decision to 36.6 ns (a scratch deck; no bench judges it).
- **C_H larger than TOP once drawn.** At 1147 units its strips and sheet add about 0.32 fF a unit,
  3445 against TOP's 3132 fF at tt. At 1036 units it matches within 1 % at tt, ss_cold and ff_hot,
  so a run on the schematic of cdac_drv now sees C_H 10 % small (about 0.44 LSB of injection at tt).
- **Injection of 0.49 LSB with the drivers extracted.** Cause: TPRE and TPRD ran on long adjacent
  rails, and TPRE's rise kicked TPRD to 1.91 V at ss_cold, which delayed the equaliser's opening.
  Fix: the equaliser's delay inverters sit in their own column with a VDD track between the two.
  Injection at tt fell to 0.187 LSB.
- **LVS found 141 groups of C_H.** Vias drawn at the cut's size gave Magic no cut; each via is now
  drawn with its enclosure.
- **Driver faults no longer reached the converter.** With the drivers' layout key in place the
  converter simulates the extracted block, so a patch of the netlist alone changes nothing there.
  Each driver fault now patches the netlist and the layout script alike.
- **The drivers start later.** DENB and DENQ carry their drawn wiring, so the first driver conducts
  13 ns after the sampler is off at tt (3.96 ns before), 17.3 ns at ss_cold. The plates still
  settle in time and every code is exact; converting power rose by about 0.7 uW at tt.
- **The model read 2 to 3 LSB from the transistors once the drivers were drawn.** Symptom: the
  first CI run with all four blocks extracted missed model_agree at every corner (2, 2, 2 and 3
  LSB); the model's kick was 1850 uV for each volt of input step at tt, against -21 uV/V before,
  while the transistor codes were exact. Cause: `tb/hold_kick.spice` switched the drivers' data
  lines to their start values on the hold edge itself, and the drawn drivers couple those lines
  onto TOP and VH. The logic loads them on the rising edge into cycle 1, half a cycle before the
  hold, while TOP and VH are still held at VCM. With the drivers' schematic the same deck read
  -23 uV/V. Fix: the deck loads the data lines half a cycle before the hold, as the logic does
  (-14 uV/V at tt, -15 uV/V at ff_hot, where the model then read the same eight codes as the
  transistors).
- **The sampling kick in the draws.** At about 15 uV for each volt of input step, 0.02 LSB for a
  full-scale step, the kick is now run at nominal only, as the residues and the droop are; the
  nominal run prints the figures without it (the *_draw_terms figures). This takes `hold_kick`,
  about 11 s, out of each of the 101 draws.
- **Overrange with the blocks drawn.** A scratch copy of the codes deck (not committed) converted
  1.65 V, 3.5 LSB, -0.1 V and 1020.5 LSB after a wake on the circuits of commit 431f229, four
  blocks extracted: 1023, 3, 0 and 1020 at every corner. The lowest TOP was -57.8 mV at ss_cold
  and -42.7 mV at ss_hot, in overrange only (-70 mV at ss_cold with the array alone drawn), and
  the highest 1.689 V at ff_hot.

## Power switch: the runt window and the drawing

Figures here come from `signoff sim signoff/orgel_split.toml BENCH --corner CORNER` with the
other four drawn blocks extracted, from `signoff run signoff/pwr_switch.toml` (the drawn switch
alone, extracted), or from scratch decks outside the project, as each note says.

- **An EN-low pulse as long as the filter's delay reset one side only (F1).** Symptom: the new
  `runt_window` bench, run once at tt on the landed power switch (commit 62ff9a0, switch
  schematic, drivers extracted), counted 4 of its 21 EN-low widths (52.77 to 53.37 ns, against a
  filter delay of 53.77 ns) at which one reset acted and the other did not. ENB peaked at 0.46 to
  1.40 V across the whole sweep; the kit cell that now feeds the logic's reset passed it on from
  an ENB peak of 0.85 V, TPRQ only from about 1.05 V. With the ideal 1.2 V bridge of the earlier
  benches the order was the other way round, which is the case that presented 640 for 600.
  Cause: ENB was an inverter on the slow node ENFL, so a pulse near the filter's delay left it
  part way up. Fix: the threshold inverter on ENFL (ENS) sets a latch, an AOI21 and an inverter,
  that drives ENB and holds it until EN is back and the parking delay has run since ENB rose
  (ENBH, the parking chain's output inverted). Every ENB pulse is then full swing and at least the
  parking delay long, and the drivers' reset gate and the logic's reset cell both take ENB. With
  the fix the bench counts 0 at every corner on the schematic (threshold 1.0 to 1.6 ns under
  the filter's delay of 43.5 to 84.7 ns) and 0 at every corner with the switch drawn
  (threshold 1.4 to 2.2 ns under the filter's delay of 43.7 to 83.7 ns; at tt 50.54 and
  52.14 ns). A bisection in scratch decks put the step from an untouched ENB to a full
  one within 0.02 ps at each corner; the largest ENB bump left under it was 0.18 V at ff_hot,
  with TPRQ under 1 mV and the reset cell's output under 20 uV.
- **A Schmitt trigger on ENFL was too slow to decide.** The first attempt (scratch decks, tt)
  put a six-transistor Schmitt trigger in place of ENB's inverter. With feedback strong enough
  to snap (thresholds 0.53 and 1.41 V) it still drove ENB's 40 fF itself and regenerated too
  slowly: widths within 0.1 ns of its threshold left ENB peaks anywhere from 0.09 to 1.65 V, and
  at 0.01 ns steps the two resets disagreed at four of them. With weak feedback ENB's peak grew
  over 4 ns of pulse width, as with the inverter.
- **A latch released by a second threshold on ENFL did not hold long enough.** The second
  attempt held the latch while ENFL stayed under a second, higher threshold. A standard PMOS
  keeps that threshold under VDD - |Vtp|, so it sat only 50 mV over the set threshold; ENFL
  crossed it soon after EN returned, the hold faded while the latch was still deciding, and a
  0.01 ns sweep found ENB at 0.61 V at one width and TPRQ part way at the next.
- **A latch held by ENBL rested at mid-level.** Holding the latch on ENBL, the parking delay's
  slow node, left a second operating point at ss_hot: ENB at 0.89 V and ENBL at 0.75 V, which the
  transient kept, since the slow node closes a negative loop around the latch. The hold now takes
  ENBH, a clean edge. Benches start the switch from power-down, where its operating point is
  unique.
- **RGOOD came 10 ns after EN once ENI carried its load.** Symptom: `pwr_wake` now loads ENI and
  ENB with a copy of every gate the other blocks put on them and their drawn wiring (225 fF on
  ENI, most of it the drivers' line), which `tests/test_enable_loads.py` holds to the netlists.
  On the landed circuit (scratch deck) RGOOD then followed EN by 6.9 ns at tt and 9.1 ns at
  ss_hot instead of 4.1 and 5.4 ns (7.1 ns at tt with the drivers' extracted netlist in place of
  the copies). With the switch drawn, DG's own wiring (10 fF at first, 5.9 fF
  once the sensor's devices were stacked) slowed the sensor's weak pull-down, and in a scratch
  copy of the wake deck RGOOD came 9.99 ns after EN at ss_hot, where the wake bench raises EN
  10 ns before the clock edge that is meant to see it. Fix: ENI's pull-up from ENF in two 2 um
  fingers (ENI 2.2 ns after EN at ss_hot instead of 3.6), the header gate's pull-down in two
  fingers and the sensor's pull-down at L 6 instead of 8. As drawn (`signoff run
  signoff/pwr_switch.toml`), RGOOD follows EN by 5.56 / 6.49 / 8.18 / 8.65 ns at ff_hot / tt /
  ss_cold / ss_hot, with VDDS at 97 to 99 % of VDD when it rises.
- **The filter and the parking delay grew with the drawing.** The first extraction read 58.3 and
  27.0 ns at tt against 52.0 and 22.4 ns on the schematic: ENFL carried 23 fF of plate fringe
  and lines, ENBL 17 fF. Fix: capacitors of 11.2 and 6.1 um instead of 12 and 7 um. As drawn the
  filter takes 43.7 / 52.2 / 67.4 / 83.8 ns and the parking delay 19.0 / 22.7 / 29.2 / 35.6 ns at
  ff_hot / tt / ss_cold / ss_hot.
- **Shared tracks met when the header was shortened.** The layout script lets nets share a met2
  track where their extents are apart, and stops with an error where two meet. The planted
  header fault, which draws the header at L 0.15, moved the rail sensor 0.8 um to the left, where
  RN met ENI; RN now shares ENBH's track.
- **The converter's runt bench at the filter's delay.** The deck first measures the filter's
  delay in the converter (EN high for 50 ns from the operating point), then adds a pulse 3.5 ns
  under it in the first conversion, which must keep its code, and one of exactly that delay in
  the second, which may abort it; the expected codes mark that conversion optional. At tt with
  the switch drawn, the second conversion aborted and both codes presented were exact. The deck
  simulates 25.5 us instead of 22.4 us, but an aborted conversion decides nothing: at tt it took
  142 s alone and 144.5 s beside one other bench, against 140.5 s beside one other bench for the
  deck of commit 83afa34 on the same circuit. The pulse under the filter was 2.5 ns under it at
  first; with the switch drawn, `runt_window` put the threshold 2.0 to 2.2 ns under the filter's
  delay at ss_cold and ss_hot (1.4 to 1.8 ns at tt and ff_hot), too close, so it is now 3.5 ns
  under.
- **The converter with the switch drawn.** At tt, all five drawn blocks extracted: runt_codes
  0 LSB (600 and 300 presented), runt_disagree 0, the wake's first codes 1.695 and 1.769 periods
  after EN with RGOOD 6.56 ns after EN, so the edge 10.5 ns after EN sees it; power-down current
  0.82 nA at tt and 1.42 nA at ff_hot and 1.71 V (the kit cell on ENB sits on the collapsed VDDS
  in power-down and draws nothing); lowest TOP and VH after power-down mid-conversion 22 nV at
  tt. The planted header fault, which now patches the layout as well, read 537 nA at ff_hot.
## The reference's energy

Figures in this section come from `signoff sim signoff/orgel_split.toml BENCH --corner CORNER`
runs of 2026-12-25 with the array, comparator, sampler and drivers extracted, from
`signoff run` of the block configurations, and from a charge bookkeeping of the extracted
capacitances (`make ref-energy`, `scripts/ref_energy.py`) that steps the twenty plates through
the codes bench's seven conversions in the window over which it averages p_ref_uw (codes 3, 853,
200, 682, 341, 512 and 511, each sampled after the one before).

- **The reference drew 2.19 times the split-MSB scheme's ideal energy (E7).** Symptom: 1.210 uW
  from VREF at tt against 0.553 uW for ideal unit capacitors of 2.846 fF. Cause, term by term
  from the bookkeeping, which reproduced the measurement within 3 %: TOP's own parasitic
  0.004 uW; the array's plates to VSS (the met2 shield under every plate and the substrate)
  0.27 uW; the array's plates to each other, mostly the main and copy buses of one bit running
  side by side at 0.8 um for about 115 um on both sides and their joins below, 0.30 uW, as a
  main plate at VSS and its copy at VREF charge that capacitance at every hold; the drivers' and
  sampler's wiring on the plates 0.053 uW; the rest, the drivers' and sampler's junctions and the
  overlap of a driver's two halves, 0.035 uW. A driver alone into 10 fF to 1 pF drew 7.5 fC more
  than C V on an up step and 1.3 to 2.3 fC back on a down step, so the overlap is small. Fix:
  the array is drawn again. The units of one plate in a half-row share one met3 bottom plate and
  nothing runs under the plates; the buses run once, down a central channel between the two
  halves, with the mains' and copies' tracks swapping halves between rows 15 and 16 in a 6.5 um
  gap; the plates further out in the mixed rows leave on met1 under the plates inside them. Now
  the bookkeeping gives 0.665 uW for the array and the codes bench reads p_ref_uw 0.754 uW at tt,
  1.36 times the ideal (0.774 uW at 1.4 times). The ideal conventional array would draw
  0.924 uW on the same codes.
- **The first strip layout put 0.17 LSB of systematic error on bit 5.** Symptom:
  weight_error 0.170 LSB at ff_hot (0.027 before); M5 +0.42 % a unit, M4 +0.23 %, the single
  units -1.4 to -1.9 % against M8. Cause: two effects of the same size. A shared bottom plate
  collects TOP's fringe in the gaps between its own units but not at its two ends, so a plate of
  n units loses about 1.4 % of a unit per end over n units; and the mixed rows' plates ran their
  stubs in the channel under the TOP strips of the units inside them, about 0.5 % of a unit a
  crossing. The two happened to cancel in the mid-code step (-0.044 LSB), not in each weight.
  Fix: TOP's contacts and strips are centred on the units; the passing lines run under the inner
  plates, which shield them from TOP; the outer unit of each mixed plate carries a met3 tab under
  its own TOP strip, covered by met4, sized from the extraction (0.57, 0.72 and 0.75 um wide for
  bits 3, 2 and the single units; none for the 8- and 4-unit plates). The worst weight error is
  now 0.033 to 0.056 LSB over the corners (`signoff run signoff/cdac_array.toml`, SIGNOFF PASS)
  and the mid-code step -0.05 LSB at tt (bookkeeping of the extracted capacitances).
- **The redrawn array moved the injection difference to 0.33 LSB at tt.** Symptom: row injection
  missed (0.327 LSB against 0.3; 0.205 before), with TOP's capacitance only 1.1 % lower. Cause:
  when the resets and the equaliser open, TOP still reaches VIN through the plates and the
  sampler, and with a tenth of the plates' former capacitance to VSS the plates follow TOP's
  kick, so TOP takes less of the switches' charge and VH more (-3.08 mV on TOP, -3.56 mV on VH).
  Fix: C_H grows from 1036 to 1073 units, 5 % over TOP's own capacitance: -0.096 to 0.248 LSB
  over the corners in the converter, -0.093 to -0.038 LSB in the drivers' own bench, whose TOP
  is now the extracted array itself with its plates on VSS, so that it follows the array at
  every corner (the former 1147 MIM units were 2.4 % low at the low capacitance corner).
- **The bit-8 residue at 180 ns was two figures.** Symptom: the error budget gave both under
  0.0007 LSB and up to 0.10 LSB. Cause: dac_step read TOP alone. M8 reaches VREF within 10 uV in
  20 ns; what TOP did after that was follow the comparator's idle tail node, which its input pair
  recharges for some 100 ns once TOP has moved by 355 mV, and VH follows it too (with the
  comparator removed the residue was 0, with VCM held by an ideal source 0.070 LSB). Fix: dac_step
  reads its residues on TOP - VH, as the comparator compares them: the bit-8 residue at 180 ns is
  0.031 to 0.068 LSB over the corners (ff_hot the largest), the copy step's 0.0004 to 0.0013 LSB.
- **A driver's output pays twice for one wire.** Each plate carries about 8.5 fF of the drivers'
  own wiring (2.9 fF to its data line, 2.4 fF to VDD, 1.1 fF to VREF); on the small plates that is
  several times their capacitance to TOP, but in all it costs 0.05 uW. It is left as drawn.
- **The model read a droop of -89 V/s once the array was redrawn.** Symptom: hold_droop gave
  -58 V/s at tt and -89 V/s at ss_hot (2 and -0.7 V/s before), the model's nominal DNL rose from
  0.09 to 0.29 LSB at ss_hot, and VH did not move. Cause: numerical. When the drivers take the
  floating plates at the start of the decisions, the copy drivers' PMOS couple their gates' fall
  onto the plates, and with a tenth of the plates' former capacitance to VSS the plates and TOP
  dip together by some 8 mV for a few ns. The deck ran at a 5 ns largest step, which left a slow
  tail of 0.4 mV on TOP at the first strobe; at 1 ns the dip settles within 50 ns and the droop is
  -1.2 to 0.2 V/s over the corners. Fix: hold_droop runs at 1 ns, as the converter decks do.
  `hold_delay` keeps its 2 ns step; its delays move by up to 0.2 ns between 2, 1 and 0.5 ns
  steps (-3.85, -3.30, -2.34 ns at 2 ns; -4.03, -3.30, -2.15 ns at 0.5 ns at ss_hot), which is the
  numerical floor of reading a 0.41 V/us ramp's 2.6 mV.
- **ENI could stop part way down.** Symptom: an EN-low that ended as the parking delay ran out
  (73.6 to 76.6 ns at tt, 117 to 120 ns at ss_hot, a scratch sweep of the drawn switch) left ENI at
  0.35 to 1.33 V, a level each of its loads (the VCM generator, the drivers' parking, the clamps,
  the sampler and the comparator's latch) reads its own way. Cause: ENI was NAND(ENF, ENBD), so
  EN's return could cut its fall short once started. Fix: ENI is the inverse of ENBD alone, and
  the ENB latch holds until ENI has fallen (its hold input is ENI instead of ENBD's inverse), so
  every ENB pulse ends in a whole power-down; the runt_window bench now also requires ENI to have
  fallen the whole way or not at all (0 widths in error at tt and ss_hot). Cost: ENI rises only
  after ENB has fallen at wake, so RGOOD follows EN by 10.1 to 16.6 ns in pwr_wake (5.6 to 8.7 ns
  before), and an EN-low just over the filter's delay now turns the VCM generator off as well.
- **The new VCM generator moved the injection difference to 0.34 LSB at ss_hot.** Symptom: with
  the redrawn VCM generator in the converter, dac_step read 0.292 / 0.145 / 0.339 / 0.066 LSB at
  tt / ss_cold / ss_hot / ff_hot with C_H at 1073 units (row injection, limit 0.3). Cause: the
  VCM node that TOP and VH are reset to is now the redesigned generator's (a third of the bias,
  the replica in the divider, the pre-charge follower), and the resets' charge divides
  differently between TOP and VH as the switches open: VH's step grew against TOP's. Which part
  of the generator moved it was not traced. Fix: C_H grows to 1131
  units (39 x 29 in the drawn ring), about 10 % over TOP's own capacitance, which centres the
  difference between the converter and the drivers' own bench: 0.173 / 0.063 / 0.253 / -0.100 LSB
  in the converter (`signoff sim signoff/orgel_split.toml dac_step --corner C --samples 0`, all
  six blocks extracted) and -0.260 to -0.110 LSB in the drivers' bench (`signoff run
  signoff/cdac_drv.toml`, SIGNOFF PASS). More C_H would take the drivers' bench past -0.3 at
  ff_hot; less, the converter past 0.3 at ss_hot.
- **The minimum-length header went uncaught in CI.** Symptom: in the CI run of commit 00b4d74
  (and the one before it on record) the converter's planted fault header_min_length read sleep
  2.06 nA at ff_hot, the clean figure to the last digit, so no row failed and the configuration
  ended SIGNOFF FAIL. Cause: since the power switch was drawn, the converter's benches simulate
  its netlist extracted from `build/gds/pwr_switch.gds`; the fault patches `layout/pwr_switch.tcl`
  too, but its entry had no build step, so the copy kept the unpatched GDS. Fix: the entry runs
  `make gds` after patching, as the blocks' own layout faults do; in `signoff run
  signoff/orgel_split.toml --only faults` the patched copy then read 537 nA at ff_hot and
  failed row sleep, and the CI run of commit 862a925 passed the converter's faults group whole.
- **The drawn switch's own bench stopped at a clock edge.** Symptom: in a CI run on the drawn
  power switch, row filter_drawn gave no value at tt: ngspice stopped with "Timestep too small"
  on vclk#branch at 3.95 us, a clock edge, and a local run under signoff's start-up file (`set
  ngbehavior=hsa`) collapsed at a clock edge at ss_hot too. Cause: an ideal source drove the kit clock cell's input directly, and the
  extracted switch adds nodes of a few aF, far below the default charge tolerance of 1e-14 C, so
  the step control could not follow them through an edge. Fix: the clock reaches the cell through
  100 ohm, as in the converter decks, and pwr_wake sets chgtol to 1e-16; `signoff run
  signoff/pwr_switch.toml` passed at every corner, and in the CI runs of 00b4d74 and 862a925.
- **Overrange with the redesigned VCM generator.** A scratch copy of the codes deck (not
  committed) on the circuits of commit 862a925, six blocks extracted, converted 1.65 V, 3.5 LSB,
  -0.1 V, 1020.5 LSB and 1.65 V after a wake: 1023, 3, 0, 1020 and 1023 at every corner. The
  lowest TOP was -49.3 / -102.2 / -102.8 / -22.6 mV at tt / ss_cold / ss_hot / ff_hot, in the
  first decisions of the 1.65 V conversions (4.72 and 24.72 us at ss_cold), and the highest
  1.653 V at ff_hot. That is TOP's mid-scale level for an input 0.15 V over full scale, VCM less
  0.9 V times the attenuation (0.762 - 0.9 x 0.966 = -0.107 V at ss_cold), lower than the
  -57.8 mV of the four-block run with the earlier generator, whose VCM was not recorded for that
  run; the new one settles at 0.76 V at the slow corners. At -0.1 V the junctions on TOP
  pass no current that the codes show; the rows on TOP (-50 mV) judge inputs within full scale
  only, and within it TOP stayed above -22.7 mV in the CI runs.
