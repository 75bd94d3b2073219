# Review table

One row for each finding of the plan's review (the cases themselves are in
`doc/design_review.rst`), with the bench, row or test that covers it and what its run showed.
All figures are from the schematic. The runs named "CI" are the whole `signoff run` of
`signoff/orgel_split.toml` recorded in the README's results table; the others are `signoff sim`
runs of one bench at one corner.

| finding | covered by | what the run showed |
|---|---|---|
| L1 VCM cannot carry the top-plate charge | codes (inputs 1020, 3, 853, 200, 682, 341, 512, 511, every conversion judged), wake | The first run missed codes_typ (3 LSB): VCM is kicked by 0.2 to 0.4 V at the start of sampling and still moves by up to 0.4 mV/ns at the hold edge, so TOP and VH left it 0.9 mV apart. With the TOP-VH equaliser the difference is at most 0.38 mV (tt, 29 us debug run of the codes sequence). codes_typ figures are in the README. |
| L2 reset released by the edge that powers the rail | wake (EN 1 ns before and after a rising edge); rail_good row | wake at tt: the first code 1.31 periods after EN in both wakes, equal to the settled code. RGOOD follows EN by 3 to 5 ns at every corner (pwr_wake). The logic's reset test from unknown states is not built yet. |
| L3 no isolation between the gated rail and always-on gates | sleep (i_sleep_na, vdds_v, gated_max_v) | sleep at ff_hot: 1.41 nA, VDDS 0.14 mV, highest gated control 10 mV. |
| L4 power-down state undefined | sleep and wake fail on a transient operating point and on off-rail latch outputs (`scripts/adcmeas.py`, tested in `tests/test_adcmeas.py`) | Both benches ran with a converged operating point and the latch on its rails at every read. |
| L5 VCM window set by a follower's V_GS | vcm_start (vcm_v) at every corner | VCM 0.852 V (tt), 0.798 V (ss_cold), 0.813 V (ss_hot), 0.906 V (ff_hot). |
| O1 sampling distortion | `tb/sampler_tau.spice` (bench sampler_tau) | tau(VIN) moves 0.65 ns at tt and 1.06 ns at ss_hot over 0 to 1.5 V (limit 1.5 ns). The model and the near-Nyquist transistor run are not built yet. |
| O2 the wake rule | wake at every corner | 1.31 periods at tt with WAKE_CYCLES = 2. Other corners: see the README. |
| O3 parking drives TOP outside the rails | codes (top_min_v, top_max_v) | Parking is safe, but the start of sampling still kicks TOP through the reset switch to -0.12 V and 1.90 V for a few ns after a full-scale step (tt, first codes run). That is outside the plan's -0.05 to 1.70 V window; no junction conducts a measurable current at 0.12 V. Still open. |
| B1 no DNL/INL budget | the drawn array's configuration, the model's linearity run | Not built yet (the array is not drawn, the model is not written). |
| B2 bench times over the CI aim | the CI log keeps each bench's time | A codes run holds its time step at 1 ns (see the design notes); see the README for the whole run's time. |
| R1 the logic's supply rail | codes, wake, sleep carry the logic's estimated load on VDDS; rail_good row | Header sized for it: VDDS at 90 % in 4.2 ns and RGOOD in 4.2 ns at ss_cold; sleep at ff_hot 1.41 nA with the load in place. |
