Design review of the plan
=========================

The plan (block table, timing and budgets) was read against the requirements by reviewers who
had no part in it, each hunting one kind of failure: limits, errors and mode changes (L), ordinary
operation at typical (O), the budgets (B), and in a second round the supply of the logic (R).
Each case below failed on the plan as first written. The test column names what now covers it;
``doc/review-table.md`` gives what each run showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A full-scale step (1020 after 3 LSB) draws about 12 pC from VCM through the top-plate
       reset; VCM is also the comparator's reference, so its droop at the hold edge is an error
       one for one.
     - High
     - The comparator's INP is a hold node reset on the same TPR edge as the top plate, so both
       take the same VCM sample. A TOP-VH equaliser opening just after the resets was added when
       the converter run showed VCM still moving at that edge.
     - codes bench (inputs in the order 1020, 3, 853, ...), wake bench
   * - L2
     - EN rising while VDDS is at 0.3 V releases the logic's reset on a ramping rail.
     - High
     - Reset is held while EN or RGOOD is low and released through two flip-flops on CLK.
     - wake bench (EN 1 ns before and after a clock edge); the logic's reset test (bench logic, rows logic_reset and logic_start)
   * - L3
     - In power-down, gated controls at mid-rail drive always-on gates into crowbar current.
     - High
     - Every control entering an always-on block is qualified by ENI; VDDS is pulled down.
     - sleep bench (i_sleep_na, vdds_v, gated_max_v)
   * - L4
     - The power-down operating point floats TOP, VCM and the hold node and leaves the SR latch
       metastable, so the sleep figure comes from an arbitrary state.
     - Medium
     - Always-on clamps on ENB, latch reset from ENI, VDDS pulled down.
     - sleep and wake benches fail on a transient operating point and on off-rail latch outputs
   * - L5
     - An NMOS follower's V_GS moves VCM from about 0.68 V (ss, -20 C) to 0.45 V (ff, 85 C).
     - Medium
     - VCM window 0.70 to 0.95 V; the follower's level is set by a replica.
     - vcm_start (vcm_v) at every corner
   * - O1
     - A TG's on-resistance moves 2 to 3 times over the input range, so tau(VIN) dVIN/dt near
       Nyquist costs about 12 dB of SNDR, unseen by a model without it.
     - High
     - The sampler is sized for tau(VIN) within 1.5 ns at ss_hot; the model carries the term.
     - ``tb/sampler_tau.spice``; the model's SNDR runs (rows model_sndr, model_sndr_stretch)
   * - O2
     - No way to know VCM has settled before the first hold; one discarded frame breaks the
       two-period wake row.
     - High
     - The first conversion after reset stretches its sampling by WAKE_CYCLES.
     - wake bench at every corner
   * - O3
     - With TOP floating in cycle 12, parking the plates drives TOP to -0.65 V or 2.35 V.
     - Medium
     - TPR rises and DEN falls at the rising edge of cycle 12, before any plate moves.
     - codes bench (top_min_v, top_max_v)
   * - B1
     - A 0.3 LSB systematic weight error at the main/copy boundary breaks the DNL row in most
       mismatch draws.
     - Medium
     - A DNL/INL budget; mirrored halves with shielded bit lines.
     - the drawn array's configuration (row weight_error) and the model's linearity run (row model_lin)
   * - B2
     - The plan's bench times add up to about 270 CPU-minutes, over the 30-minute CI aim.
     - Medium
     - Whole-converter decks of at most 6 CPU-minutes a corner; faults aimed at short rows.
     - the CI log keeps each bench's time
   * - R1
     - The rail of the synthesised logic was never stated. On VDD its clock tree would draw
       about 1 uA in power-down, in no figure because d_cosim draws nothing; on VDDS the header
       was sized without it.
     - High
     - sar_ctrl and its clock tree run from VDDS. ``adc_top`` loads VDDS with the logic's
       estimated clock load, rail capacitance and leakage, and the header was sized for them.
     - codes, wake and sleep benches (all carry the load)

Design review of the schematic converter
----------------------------------------

A second review read the converter as built on the schematic, with its last CI run (2026-12-24,
schematic, the array's wiring estimated), against the architecture's windows and budgets (D); the
figures in the failing cases are from that run. Each case below was found in that converter; the fixes
are described in ``doc/design-notes.md`` and the runs in ``doc/review-table.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - pfet_01v8_hvt 0.42 x 0.5, the drivers' default pull-up, has invalid ss parameters and
       conducts about 0.6 uA at Vsg = 0 at ss 85 C, so power was 45.5 uW at ss_hot and the supply
       current follows the code.
     - Serious
     - No such size: the logic's PMOS are 0.42 x 0.35 HVT; the output PMOS are HVT too (found at
       a crossing).
     - device_leak bench and row at every corner, with a planted fault; power_all row;
       sleep_low_supply row with a planted fault
   * - D2
     - Power-down from an active conversion parks the plates under a floating TOP: -0.57 V.
     - Serious
     - ENB closes the reset switches and equaliser 18 to 35 ns before ENI parks the plates; weak
       VCM clamp.
     - sleep bench entering from a conversion at full scale; rows sleep_entry_top,
       sleep_entry_hold, sleep_entry_high
   * - D3
     - TOP undershoots to -0.28 V at each conversion start.
     - Medium
     - dm and dc loaded while den is low; copy plates lead (main pull-downs two stages later).
     - rows top_min_codes and top_min_wake at every corner
   * - D4
     - smp falls and den rises on one clock edge: 1.3 ns of margin at ss_hot.
     - Medium
     - Interlock: DEN qualified by the sampler's own gate lines.
     - codes bench prints drv_margin_ns at every corner
   * - D5
     - ff_hot reads about -0.5 LSB.
     - Medium
     - Found numerical (1 ns step against a 4.2 ns integration); integration caps 10 x 10 um.
     - codes and wake at ff_hot; a recorded 0.5 ns run
   * - D6
     - Logic bridges drive 1.8 V at every corner; VCM benches load VCM with a stand-in; VCM loop
       phase margin 48.8 deg at ff_hot.
     - Medium
     - Bridges at the corner's supply; VCM benches load the real reset path; sink boost removed.
     - vcm_loop at every corner in both loads, settled, with 0.5 uA sunk and with 1 uA sourced
       (source boost on); vcm_start at every corner
   * - D7
     - C_H matched to TOP's estimated 2.82 pF.
     - Low
     - C_H of 1147 units, equal to the extracted TOP.
     - dac_step, row injection at every corner

Review of the wake timing
-------------------------

Before the first conversion's extra sampling was cut from eight cycles to three, a reviewer who
had no part in the change worked it through the circuits and logic as landed, with scratch runs
of the wake, sleep, runt and VCM decks (four blocks extracted). The change proposed also a
pre-charge of VCM's decoupling started at ENI and a cut of the VCM generator's standing current
to a third. The fixes are described in ``doc/design-notes.md`` and the runs in
``doc/review-table.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - TOP and VH sat at VSS until TPR first rose, 0.78 to 1.16 us after EN, which drew VCM
       from 0.75 to 0.54 V at tt; VCM at the first hold was set by the recovery from that dip,
       so a pre-charge at ENI changed it by under 2 mV, and vcm_start, which holds TPR high from
       the start, judged a sequence the converter never ran.
     - High
     - TPR is high while the logic is in reset, so TOP and VH sit on VCM from the wake on and
       charge with it, as vcm_start drives them.
     - vcm_start and its rows at every corner; VCM at the earliest first hold in the converter's
       sequence; wake at every corner
   * - W2
     - A third of the standing current, the follower source cut from 8 units to 3, left the VCM
       loop with no unity crossing under the 1 uA sourced kick at any corner.
     - High
     - The VCM generator's bias and loop were redesigned together with its start: the replica
       sits in the divider's chain, a copy of it over 6.8 Mohm biases the follower's source
       (1.3 uA at tt), an LVT diode under the shunt keeps the follower out of triode with 1 uA
       drawn, and the compensation is 0.1 pF behind 2.4 Mohm.
     - vcm_loop at every corner in both loads and the kicked states (row vcm_stability); a state
       with no unity crossing fails the bench
   * - W3
     - At three cycles the sleep bench's EN fell in the second conversion's sampling, not after
       the sixth decision, and the bench stopped on its decision count.
     - High
     - The converter decks time their EN edges from ``.param wake``, which a test holds to the
       logic's WAKE_CYCLES.
     - sleep bench and its rows; ``tests/test_wake_cycles.py``
   * - W4
     - WAKE_CYCLES was set only in the d_cosim wrapper, so the flow, the view and the reset test
       took 8; the reset test's trace was written for 8.
     - Medium
     - WAKE_CYCLES is sar_ctrl's default, with no override; the reset test and the view's bench
       derive their edges and the latency limit from it.
     - rows logic_start, logic_bench; flow rows
   * - W5
     - No delay started at ENI could cover the first TPR rise and end before the first hold
       across the corners' spread of RC delays.
     - Medium
     - With TOP and VH on VCM from the wake (W1) the pre-charge acts at the start, where it is
       needed: an always-on ramp from ENI drives a follower into VCM, TOP and VH and eight extra
       mirror units into the loop, and ends by itself as the ramp passes its threshold, 0.8 to
       1.8 us after EN, well before the first hold.
     - vcm_start at every corner and at the crossings (rows vcm_startup_fast, vcm_window);
       vcm_first_hold, VCM just before the earliest first hold with the input at VSS and at full
       scale (rows vcm_first_hold, vcm_first_hold_low, vcm_first_hold_high); start_overshoot on
       the drawn generator alone
   * - W6
     - An EN-low ending as the parking delay ran out left ENI at 0.46 V (76 ns at tt), a level
       that its loads read each their own way.
     - Medium
     - ENI follows the parking delay alone, and the ENB latch holds until ENI has fallen, so an
       ENB pulse always ends in a whole power-down.
     - runt_window: every width must leave both resets and ENI untouched, or all acted and ENI
       down the whole way (row runt_disagree)
   * - W7
     - At three cycles the runt bench's 30 ns pulse fell in the next conversion's sampling.
     - Low
     - The runt deck times its pulses from ``.param wake``.
     - row runt_codes
   * - W8
     - The latency was counted one cycle long (19 for 18 after the first edge that sees RGOOD),
       and the wake bench never runs the slowest EN phase, RGOOD just after an edge.
     - Low
     - The count corrected; the first wake's EN 40 ns before an edge so the edge sees RGOOD,
       the second 1 ns after one, within RGOOD's delay of the slowest phase, which the row's
       margin covers many times over.
     - rows wake_latency and wake_latency_fast
