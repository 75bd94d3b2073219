# Review table

One row for each finding of the plan's review (the cases themselves are in
`doc/design_review.rst`), with the bench, row or test that covers it and what its run showed.
"First CI run" is the whole `signoff run` of `signoff/orgel_split.toml` that `.ci/run` made in a
clean clone on 2026-12-24, on the schematic with the array's wiring estimated. "Corner runs" are
`signoff sim signoff/orgel_split.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0` of
2026-12-25 on the repaired converter, whose benches simulate the extracted array (the other blocks
are schematic); the four figures are given in that order. "Last CI run" is `.ci/run` in a clean
clone of commit 2d42e7d on 2026-12-25 (extracted array, SIGNOFF PASS), after the equaliser and
the comparator's input pair were resized and the offset deck took the converter's VCM generator; its figures are also in the README and the datasheet.
Where a row says "CI run" alone it means the first. Rows D8 and D9 are findings made after the
reviews, by the near-Nyquist run and by a CI run; `doc/design_review.rst` does not list them.
Rows E1 to E6 come from the review of the converter with its array drawn; "CI run of 95857c5" is
`.ci/run` in a clean clone of that commit on 2026-12-25, with the array, comparator, sampler and
drivers extracted (SIGNOFF PASS on all five configurations). Row F1 comes from the review of the
converter with those four blocks drawn; its runs are named in the row. Rows W1 to W8 come from
the review of the wake timing (`doc/design_review.rst`, "Review of the wake timing"); "CI run of
00b4d74" is `.ci/run` in a clean clone of that commit on 2026-12-26, with all six blocks
extracted, whose figures are also in the README and the datasheet (four figures are given in the
order tt / ss_cold / ss_hot / ff_hot).

| finding | covered by | what the run showed |
|---|---|---|
| L1 VCM cannot carry the top-plate charge | codes (inputs 1020, 3, 853, 200, 682, 341, 512, 511, every conversion judged), wake | The first run missed codes_typ (3 LSB): VCM was kicked by 0.2 to 0.4 V at the start of sampling and still moved by up to 0.4 mV/ns at the hold edge, so TOP and VH left it 0.9 mV apart. The first whole run then missed codes_all by 254 LSB at ss_cold, where VCM was still at 1.04 V at the hold edge and the NMOS-only switches barely conducted. With the TOP-VH equaliser, 10 pF on VCM and transmission-gate switches, the CI run gives 0 LSB at tt, ss_cold and ss_hot and 1 LSB at ff_hot. Corner runs on the extracted array: every code exact at every corner. |
| L2 reset released by the edge that powers the rail | wake (EN 1 ns before and after a rising edge); rail_good row; the logic bench's reset test (rows logic_reset, logic_start) | CI run: the first code equal to the settled one at every corner, 1.77 periods after EN for both EN timings. RGOOD follows EN by 3.1 to 4.6 ns (pwr_wake). Reset test in Icarus (bench `logic`): from the unknown state and 16 random states, with EN around clock edges, the clock stopped low and high, RGOOD dropped with EN high and a 3 ns EN pulse, no output bit unknown after reset and every traced start as the architecture's; a scratch copy with the reset taken from EN alone gave 935 mismatched edges. Last CI run: x_outputs 0 (logic_reset), start_mismatches 0 (logic_start), failures 0 (logic_bench); wake 1.770 periods and first code equal to the settled one at every corner; RGOOD 3.71 to 5.41 ns after EN. |
| L3 no isolation between the gated rail and always-on gates | sleep (i_sleep_na, vdds_v, gated_max_v) | CI run at ff_hot: 1.07 nA, VDDS 0.1 mV, highest gated control 10 mV. The planted header fault (minimum-length header) was caught by the CI run's faults check; a `signoff sim` of the patched copy at ff_hot, before the last changes to the drivers and VCM, read 537 nA. Corner runs: sleep 0.72 / 0.66 / 0.86 / 1.40 nA, entered from a conversion; the gated clock nets float at up to 0.83 V after such an entry and drive only gates on VDDS (design notes). |
| L4 power-down state undefined | sleep and wake fail on a transient operating point and on off-rail latch outputs (`scripts/adcmeas.py`, tested in `tests/test_adcmeas.py`) | Both benches ran with a converged operating point and the latch on its rails at every read. |
| L5 VCM window set by a follower's V_GS | vcm_start (vcm_v) at every corner | VCM 0.852 V (tt), 0.798 V (ss_cold), 0.813 V (ss_hot), 0.906 V (ff_hot). During sampling after a full-scale step VCM leaves the window for up to 2 cycles; the equaliser makes that harmless to the codes. Corner runs: 0.852 / 0.798 / 0.813 / 0.907 V; crossings 0.810 to 0.894 V. |
| O1 sampling distortion | `tb/sampler_tau.spice` (bench sampler_tau); `tb/hold_delay.spice` in the model; rows model_sndr, model_sndr_stretch, model_sndr_nominal; `make nyquist` (outside CI) | tau(VIN) of the sampler alone moves 0.65 / 1.60 / 1.27 / 0.47 ns over 0 to 1.5 V (corner runs; ss_cold is over the 1.5 ns sizing aim). The near-Nyquist transistor run showed that the sampler alone is not the term: the TOP-VH equaliser, whose on-resistance followed VCM and so the previous code, moved the sampling delay from 2.96 to 12.48 ns over the input at ss_hot with the 2 um equaliser, a spread of 0.60 LSB rms about the best common delay (design notes, "Near Nyquist"). With a 16 um equaliser whose NMOS half is LVT the hold's delay (`hold_delay`) moves 0.71 / 3.93 / 1.82 / 0.49 ns, and the model, which takes it from that deck at each corner and draw, reads nominal SNDR 61.05 / 58.86 / 60.52 / 60.86 dB at -0.5 dBFS and 99.56 kHz; at ss_hot its 101 draws read 59.97 to 60.67 dB (median 60.44; last CI run). The model read the same code as the transistors at all 25 near-Nyquist holds before the comparator's input pair was resized, and at 24 of 25 after it, once the offset deck had the converter's VCM generator (1 LSB apart at the last, 0.16 LSB from a transition; `doc/model.md`). The planted fault `equaliser_small` is caught by model_sndr_nominal (54.19 dB). Open: SNDR at ss_cold is 1.7 dB below ss_hot, with the hold's delay at 1.35 V at 2.72 ns. |
| O2 the wake rule | wake at every corner | WAKE_CYCLES 8 (see the design notes): the first code came 1.77 periods after EN at every corner and equal to the settled code (CI run). Corner runs: 1.77 periods and first code equal to the settled one at every corner. Since the review of the wake timing WAKE_CYCLES is 3: 1.316 and 1.385 periods at every corner (rows W1, W8). |
| O3 parking drives TOP outside the rails | codes (top_min_v, top_max_v); rows top_min_codes, top_min_wake | Parking is safe. In the CI run TOP stayed within -0.28 and 1.56 V; the low end was the start of a conversion (D3). Corner runs: TOP within -6.7 mV and 1.554 V. |
| B1 no DNL/INL budget | `signoff/cdac_array.toml` (row weight_error), dac_mismatch row; the model's linearity run (row model_lin) | The array is drawn with mirrored halves and shielded plate lines: worst systematic weight error 0.021 / 0.016 / 0.016 / 0.028 LSB (extracted, `signoff run signoff/cdac_array.toml`); sigma of the mid-code DNL 0.089 (tt) and 0.084 (ss_hot) in 30 draws. The model's linearity run at ss_hot, last CI run: all 100 draws within \|DNL\| <= 0.5 and \|INL\| <= 1 LSB, worst DNL 0.043 to 0.327 LSB (median 0.149) and worst INL 0.051 to 0.257 LSB (median 0.124) over the draws; nominal devices 0.066 to 0.100 LSB DNL and 0.070 to 0.089 LSB INL over the four corners. |
| B2 bench times over the CI aim | the CI log keeps each bench's time (deck_wall_s, model_wall_s); `signoff/pending` row sim-time | The first CI run took 503 s on 8 cores; each codes deck took 434 to 458 s and each wake deck 294 to 318 s, over their budgets of 6 and 4 minutes. With the extracted array, the model (nominal runs with their own transistor codes, and 101 draws) and the logic's flow, a CI run on commit ca0287a took 36 minutes, over the 30-minute aim; with the nominal SNDR row on a model run without transistor codes and a shorter offset search, the CI run of commit bdec238 took 29.1 minutes (`make test` 1747 s), and the last CI run 32.9 minutes (`make test` 1976 s: rows 1820 s, faults 112 s), over the aim again with the same benches running slower beside each other; the CI run of commit 5c7e3f3 (documents, plots and the pending list only) read the same figures in 27.6 minutes (`make test` 1656 s). Last CI run: codes decks 530 to 685 s, wake decks 350 to 390 s, model draws 34 to 58 s a draw (median 44.4) and nominal model runs 611 to 662 s, with eight runs side by side; all over their budgets and in `signoff/pending`. |
| R1 the logic's supply rail | codes, wake, sleep carry the logic's estimated load on VDDS; rail_good row | Header sized for it: VDDS at 90 % in 4.2 ns and RGOOD in 4.2 ns at ss_cold; sleep at ff_hot 1.07 nA with the load in place (CI run). |
| D1 a kit bin leaks: 45.5 uW at ss_hot | device_leak (row device_leak, planted fault), codes (row power_all), sleep (row sleep_low_supply, planted fault) | Corner runs: worst standard or HVT size off 43.9 nA/um (pfet_01v8 1 x 0.15 at ff_hot), 0.99 nA/um at ss_hot; power 18.2 / 15.8 / 16.3 / 22.1 uW. A crossing then found the output PMOS leaking from VREF at 1.71 V (46.1 nA of sleep at ff, 85 C); with HVT output PMOS it reads 1.26 nA. |
| D2 power-down from a conversion drives TOP to -0.57 V | sleep, entered after the sixth decision at full scale (rows sleep_entry_top, sleep_entry_hold, sleep_entry_high) | Before the fix TOP reached -0.5785 V. Corner runs: TOP and VH stay at or above 0 V after EN falls and at least 0.90 V below VDD; sleep 0.72 / 0.66 / 0.86 / 1.40 nA. |
| D3 TOP undershoots at each conversion start | codes and wake (rows top_min_codes, top_min_wake) | Before: -0.28 V (ss_cold). Corner runs: lowest TOP -5.3 / -4.1 / -4.5 / -6.7 mV in codes and the same in wake. |
| D4 smp and den on one edge | codes (drv_margin_ns: sampler off to the first driver conducting) | Before: 1.3 ns at ss_hot. With the interlock, corner runs: 3.95 / 4.86 / 5.83 / 3.47 ns. |
| D5 ff_hot reads about -0.5 LSB | codes and wake at ff_hot; a probe copy of the codes deck at 1 ns and 0.5 ns steps (outside CI) | The residues before each strobe were right within 0.16 LSB; the decisions at residues under 0.55 LSB followed the 1 ns step. At 0.5 ns every code read exactly, on the earlier schematic converter and on the repaired one. With 10 x 10 um integration caps the 1 ns decks read every code exactly at every corner (corner runs: codes 0 / 0 / 0 / 0 LSB, wake 0 LSB). |
| D6 bench fidelity; VCM loop margin 48.8 deg at ff_hot | vcm_loop (both loads, 0.5 uA sunk, 1 uA sourced), vcm_start, loaded by the converter's reset path | With the sink boost conducting the margin fell to 12.6 to 22.8 deg at ff_hot; without it, corner runs: 62.7 / 60.0 / 61.4 / 64.6 deg; vcm_start 2.76 / 3.76 / 3.72 / 2.03 us. The logic's bridges drive the corner's supply. |
| D7 C_H matched to an estimate | dac_step (row injection) | C_H 1147 units against the extracted TOP of 3.05 pF. Corner runs: injection difference 0.091 / 0.021 / 0.023 / 0.151 LSB. Last CI run, with the 16 um equaliser: 0.205 / -0.033 / -0.140 / 0.098 LSB. |
| D8 the sampling delay follows the input through the equaliser (found by the near-Nyquist run) | hold_delay in the model; row model_sndr_nominal and its planted fault | See O1: 2.96 to 12.48 ns with the 2 um equaliser, -0.86 to 0.96 ns with the 16 um LVT-NMOS equaliser at ss_hot. |
| D9 comparator offset sigma over its 5 mV budget (found by the CI run of commit ca0287a) | row comparator_offset | 5.74 (tt) and 5.86 mV (ss_hot) with the 8 x 0.35 um input pair; 3.81 and 3.92 mV with 16 x 0.5 um on the same draws (CI run of bdec238); 3.19 and 3.32 mV on the draws of the last CI run, whose offset deck has the converter's VCM generator. Kick at the flip -0.151 / -0.170 / -0.196 / -0.057 mV (ideal VCM source in the deck), noise 95 / 75 / 104 / 122 uV rms (.noise estimate); every code exact at every corner. |
| E1 a short EN-low pulse corrupts the conversion and DRDY reports it | bench runt (row runt_codes), pwr_wake (row runt_filter), the logic bench's runts | The power switch now filters ENB, which closes the top-plate switches and resets the logic together. CI run of 95857c5: pulses of 5, 15 and 30 ns in one conversion's decisions leave it to present 600 at every corner, and 300 ns in the next aborts it, so the next code is the wake's 300 (runt_codes 0 LSB); the filter takes 43.3 / 52.1 / 67.9 / 84.9 ns at ff_hot / tt / ss_cold / ss_hot (39.8 ns at the fast cold crossing) against 36 ns. On the earlier circuit at tt the same deck presented no code for the first conversion, as the 30 ns pulse outlasted the parking delay. The view's bench with its logic reset from ENI and no filter read 575 for 600 after the 5 ns runt. |
| E2 VIN draws 95.6 nA in power-down at ff, 85 C, 1.71 V | sleep (rows vin_sleep, vin_sleep_low_supply) | Sampler PMOS halves LVT at L 0.5 and twice the width. CI run of 95857c5: 0.049 / 0.036 / 0.274 / 1.056 nA at tt / ss_cold / ss_hot / ff_hot and 7.76 nA at ff_hot 1.71 V (95.4 nA before in the same bench); tau(VIN) spread 1.22 ns at ss_hot (`sampler_tau` run while drawing). |
| E3 the wake bench's two EN timings were one case | wake (rows wake_first, wake_latency) | EN now rises 10 ns before a clock edge for the first wake. CI run of 95857c5: RGOOD follows EN by 6.5 to 9.4 ns in the converter (3.7 to 5.4 ns in pwr_wake, with a lighter load on VDDS), that edge catches it at every corner and the first code comes 1.695 periods after EN; the second wake, 1 ns after an edge, reads 1.769 to 1.770. The first code equals the settled one in both wakes at every corner. |
| E4 block decks with stale or ideal stand-ins | `tests/test_array_loads.py` (TOP loads), dac_step (row injection), sampler_tau, hold_kick | array_weights loads TOP with the comparator's 16 x 0.5 um device, held to the netlists by the test; dac_step and sampler_tau run the VCM generator and the comparator. Injection at tt moved from 0.205 to 0.247 LSB with the array alone extracted; CI run of 95857c5, all four blocks extracted: 0.205 / 0.127 / 0.113 / -0.028 LSB. A third stale stand-in was found by that CI's predecessor: hold_kick switched the data lines on the hold edge, which with the drivers drawn read as a kick of 1.85 mV/V and a model 2 to 3 LSB from the transistors; with the logic's timing the kick is -14 uV/V and model_agree 0 LSB at every corner. |
| E5 CI near a 2-core machine's 120 minutes | `.ci/run` prints make test's CPU time; `signoff/pending` row ci-cpu | 211 CPU-minutes before; 196.0 in the CI run of d1eeae7 and 189.8 in that of 95857c5 with three more blocks drawn and the runt bench added (KLU, a shorter offset search, the kick at nominal only). Held to 2 cores, the CI of commit 31ef2af passed in 5526 s (92 of 120 minutes) with 180.9 CPU-minutes. Over 150; the row stays pending with its three attempts. |
| E6 a floating substrate under the array | every drawn block's extraction (`signoff extract`) | The array has 62 substrate taps under its ring; the comparator, sampler and drivers tie their substrate and wells inside. No extracted netlist holds UNTIED_SUBSTRATE. Worst weight error 0.016 to 0.027 LSB (row weight_error, CI run of 95857c5). |
| E7 the reference draws twice the split-MSB scheme's ideal energy | codes (row reference_energy, p_ref_uw at tt, max 1.4 times the ideal 0.553 uW); `make ref-energy` (`scripts/ref_energy.py`, tested in `tests/test_ref_energy.py`); cdac_array (row weight_error); dac_step (row injection) | Before: 1.210 uW at tt (2.19 times). The bookkeeping of the extracted capacitances, within 3 % of the measurement, put 0.27 uW on the plates' capacitance to the VSS shield and substrate and 0.30 uW on the main and copy buses of one bit running side by side. With the array drawn again (one met3 plate a half-row segment, no shield, buses down a central channel): `signoff sim signoff/orgel_split.toml codes --corner tt` reads p_ref_uw 0.754 uW (1.36 times; bookkeeping 0.718 uW: ideal 0.553, TOP's parasitic 0.003, plates to VSS 0.052, plate to plate 0.057, drivers' and sampler's wiring 0.053); the ideal conventional array 0.924 uW on the same codes. Worst weight error 0.033 to 0.056 LSB over the corners (`signoff run signoff/cdac_array.toml`); injection -0.096 to 0.248 LSB in the converter with C_H 1073 units. CI run of 00b4d74, with the redesigned VCM generator and C_H at 1131 units: p_ref_uw 0.753 uW at tt (row reference_energy met), weight error 0.043 / 0.033 / 0.033 / 0.056 LSB, injection 0.173 / 0.063 / 0.253 / -0.100 LSB. |
| F1 an EN-low pulse about as long as the runt filter's delay leaves ENB part way up, so the plates' reset and the logic's reset disagree | bench runt_window (row runt_disagree, every corner), bench runt (row runt_codes), pwr_wake (rows runt_filter, rail_good) | `signoff sim signoff/orgel_split.toml runt_window --corner tt` on commit 62ff9a0, the landed switch: 4 of 21 widths disagreed (52.77 to 53.37 ns, filter 53.77 ns), ENB peaking at 0.46 to 1.40 V. The switch now latches ENB, set by the filter and held for the parking delay: 0 at every corner on the schematic and 0 at every corner with the switch drawn (threshold 1.4 to 2.2 ns under the filter's delay of 43.7 to 83.7 ns; at tt 50.54 and 52.14 ns). The runt bench adds pulses of the filter's delay and 3.5 ns under it: 600 and 300 presented at tt with the switch drawn, the conversion cut at the filter's delay aborted. CI run of 00b4d74, the drawn switch with ENI's repair (W6): 0 widths in disagreement at every corner (row runt_disagree, widths in 0.2 ns steps across filters of 51.5 / 66.5 / 82.9 / 43.2 ns); runt_codes 0 LSB at every corner. |
| W1 TOP and VH sat at VSS until TPR first rose, so VCM at the first hold was set by the recovery from the dip that it caused | vcm_start (rows vcm_startup, vcm_startup_fast, vcm_window), vcm_first_hold (rows vcm_first_hold, _low, _high), wake (rows wake_first, wake_latency, wake_latency_fast) | Before, at tt: TPR's first rise 0.78 us after EN drew VCM from 0.75 to 0.54 V. TPR is now high while the logic is in reset. CI run of 00b4d74: VCM within 1 % 1.06 / 1.28 / 1.33 / 0.90 us after EN; at the earliest first hold within 0.31 / 0.41 / 0.32 / 0.043 % of its settled value; first codes equal to the settled ones at every corner, 1.316 and 1.385 periods after EN. |
| W2 the follower source cut to a third left the VCM loop with no unity crossing under the 1 uA sourced kick | vcm_loop (row vcm_stability), whose bench fails a state with no crossing (`tests/test_vcm_loop_bench.py`) | The generator's bias and loop redesigned with its start. CI run of 00b4d74: worst phase margin over the loads and kicked states 71.1 / 73.0 / 70.6 / 70.6 deg; standing current 1.65 / 1.32 / 1.40 / 2.13 uA (vcm_start). |
| W3 at three cycles the sleep bench's EN fell in the second conversion's sampling | sleep and its rows; `tests/test_wake_cycles.py` | The converter decks take their EN edges from `.param wake`, held to WAKE_CYCLES by the test. CI run of 00b4d74: power-down entered after the sixth decision at full scale at every corner, TOP and VH no lower than -6.6 uV, 0.943 V or more under VDD; sleep 1.04 / 0.98 / 1.30 / 2.06 nA. |
| W4 WAKE_CYCLES set only in the d_cosim wrapper | rows logic_start, logic_bench, flow rows | WAKE_CYCLES is sar_ctrl's default, 3, with no override. CI run of 00b4d74: logic bench 97178 checks, 0 failures, first_code_cycles 18.003; reset test 0 unknown outputs, 0 start mismatches; flow setup 8.47 ns, hold 0.095 ns, 0 DRC. |
| W5 no pre-charge started at ENI could cover the first TPR rise and end before the first hold | vcm_start, vcm_first_hold (rows above), vcm_gen's own start_overshoot, the crossings (`doc/crossings.md`) | The pre-charge ramp drives VCM, TOP and VH from the wake on and ends by itself. CI run of 00b4d74: the figures of W1; start_overshoot 0.50 / 0.94 / 0.44 / 0.42 % (limit 1 %, thinnest at ss_cold). Crossings on the helper's branch before the merge: VCM within 1 % 0.99 to 1.57 us, loop 69.9 to 72.4 deg. |
| W6 an EN-low ending as the parking delay ran out left ENI part way down | runt_window (row runt_disagree) | ENI follows the parking delay alone and the ENB latch holds until ENI has fallen. CI run of 00b4d74: 0 widths in error at every corner; RGOOD 13.6 / 18.0 / 18.1 / 11.2 ns after EN (row rail_good). A 75 ns EN-low at tt, the old switch, left VCM 9.7 % low, back in 0.57 us with 1.1 % overshoot (scratch run, not in CI). |
| W7 at three cycles the runt bench's 30 ns pulse fell in the next conversion's sampling | runt (row runt_codes) | The runt deck times its pulses from `.param wake`. CI run of 00b4d74: 0 LSB at every corner. |
| W8 the latency counted one cycle long, and the slowest EN phase never run | wake (rows wake_latency, wake_latency_fast) | The count corrected; EN 40 ns before an edge and 1 ns after one. CI run of 00b4d74: 1.316 and 1.385 periods at every corner; the slowest phase, EN just too late for an edge, adds RGOOD's delay, 18.1 ns at most, to 1.385: 1.389 periods, inside 1.4. |
