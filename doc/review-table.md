# Review table

One row for each finding of the plan's review (the cases themselves are in
`doc/design_review.rst`), with the bench, row or test that covers it and what its run showed.
All figures are from the schematic. "CI run" is the whole `signoff run` of
`signoff/orgel_split.toml` that `.ci/run` made in a clean clone on 2026-12-24 (the README's
results table); the others are `signoff sim` runs of one bench at one corner.

| finding | covered by | what the run showed |
|---|---|---|
| L1 VCM cannot carry the top-plate charge | codes (inputs 1020, 3, 853, 200, 682, 341, 512, 511, every conversion judged), wake | The first run missed codes_typ (3 LSB): VCM was kicked by 0.2 to 0.4 V at the start of sampling and still moved by up to 0.4 mV/ns at the hold edge, so TOP and VH left it 0.9 mV apart. The first whole run then missed codes_all by 254 LSB at ss_cold, where VCM was still at 1.04 V at the hold edge and the NMOS-only switches barely conducted. With the TOP-VH equaliser, 10 pF on VCM and transmission-gate switches, the CI run gives 0 LSB at tt, ss_cold and ss_hot and 1 LSB at ff_hot. |
| L2 reset released by the edge that powers the rail | wake (EN 1 ns before and after a rising edge); rail_good row | CI run: the first code equal to the settled one at every corner, 1.77 periods after EN for both EN timings. RGOOD follows EN by 3.1 to 4.6 ns (pwr_wake). The logic's reset test from unknown states is not built yet. |
| L3 no isolation between the gated rail and always-on gates | sleep (i_sleep_na, vdds_v, gated_max_v) | CI run at ff_hot: 1.07 nA, VDDS 0.1 mV, highest gated control 10 mV. The planted header fault (minimum-length header) was caught by the CI run's faults check; a `signoff sim` of the patched copy at ff_hot, before the last changes to the drivers and VCM, read 537 nA. |
| L4 power-down state undefined | sleep and wake fail on a transient operating point and on off-rail latch outputs (`scripts/adcmeas.py`, tested in `tests/test_adcmeas.py`) | Both benches ran with a converged operating point and the latch on its rails at every read. |
| L5 VCM window set by a follower's V_GS | vcm_start (vcm_v) at every corner | VCM 0.852 V (tt), 0.798 V (ss_cold), 0.813 V (ss_hot), 0.906 V (ff_hot). During sampling after a full-scale step VCM leaves the window for up to 2 cycles; the equaliser makes that harmless to the codes. |
| O1 sampling distortion | `tb/sampler_tau.spice` (bench sampler_tau) | tau(VIN) moves 0.65 ns at tt and 1.06 ns at ss_hot over 0 to 1.5 V (limit 1.5 ns). The model and the near-Nyquist transistor run are not built yet. |
| O2 the wake rule | wake at every corner | WAKE_CYCLES 8 (see the design notes): the first code came 1.77 periods after EN at every corner and equal to the settled code (CI run). |
| O3 parking drives TOP outside the rails | codes (top_min_v, top_max_v) | Parking is safe. In the CI run TOP stayed within -0.28 and 1.56 V. The low end comes at the first conversion after wake at ss_cold and is below the plan's -0.05 V: a junction at 0.28 V forward conducts little, but the figure is outside the plan's window and is still open. |
| B1 no DNL/INL budget | the drawn array's configuration, the model's linearity run | Not built yet (the array is not drawn, the model is not written). |
| B2 bench times over the CI aim | the CI log keeps each bench's time (deck_wall_s) | The whole CI run took 503 s on 8 cores. Each codes deck took 434 to 458 s and each wake deck 294 to 318 s, over their budgets of 6 and 4 minutes; listed in `signoff/pending`. |
| R1 the logic's supply rail | codes, wake, sleep carry the logic's estimated load on VDDS; rail_good row | Header sized for it: VDDS at 90 % in 4.2 ns and RGOOD in 4.2 ns at ss_cold; sleep at ff_hot 1.07 nA with the load in place (CI run). |
