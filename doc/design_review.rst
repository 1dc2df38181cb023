Design review
=============

The plan was reviewed before any circuit was drawn, by engineers who had only the requirements and the
plan. Each finding below came with a concrete failing case, and the plan was changed for each. No limit
was eased. The last column names the test or run that covers the finding; where that run is not built
yet, it names the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - N = 18 at ss: band 15 gives about 120 of 128 counts at the mid tap, so a search that judges
       every band at mid tap declares band 15 too slow and fails calibration, although the band
       reaches 7.2 GHz at 0.5 V. N = 12 at ff is the mirror case at band 0.
     - serious
     - Bands 0 and 15 are judged at tap 0 and tap 15 before calibration fails, and the ring reaches
       3% past 4.8 and 7.2 GHz at those taps at every corner.
     - Ring bench (``band0_tap0_ghz``, ``band15_tap15_ghz``). Logic bench cases ``end_band_0`` and
       ``end_band_15`` (lock in the end bands, whose counts at taps 0 and 15 bracket the target) and ``search_fails_n12`` and
       ``search_fails_n18`` (``cal_fail`` and irq where the end band falls short).
   * - DR-2
     - A search that keeps the highest band not too fast at mid tap always puts lock above mid,
       up to 0.575 V at tt with 25% band overlap. The UP source then has 0.11 V of headroom and
       both amplifiers leave their input range.
     - serious
     - One more count of band b+1 keeps the nearer band. Adjacent bands overlap by 50% or more, and
       acquisition times out into ``cal_fail`` after 2 us.
     - Ring bench (``overlap_pct``). Logic bench case ``band_edge_nearest`` (the nearer band kept).
       The model bench prints ``vtune_lock_min_v`` and ``vtune_lock_max_v`` over N = 12 to 18 from
       the logic's own choice, and the loop bench prints the fitted lock voltage.
   * - DR-3
     - A starved tail whose current goes as (V - Vt) to the power 1.3 to 1.5 has a local slope at
       0.45 V of 1.5 to 1.6 times the tap-to-tap secant, so a trim from the secant gives 14.6 to
       16.2 MHz of bandwidth at tt.
     - serious
     - The tail is degenerated so that the local gain over 0.25 to 0.45 V stays within 10% of the
       secant, and the model uses the local gain at the lock point.
     - Ring bench (``gain_ratio_min``, ``gain_ratio_max``). The model bench takes the ring's gain
       from its tuning table at the lock point, not a secant, and prints ``bandwidth_min_mhz`` and
       ``bandwidth_max_mhz`` after trim.
   * - DR-4
     - A beta multiplier sets I times R to a PTAT or 1/(mu R) quantity, so Icp times R1 moves by
       -22% to +34% over temperature, unseen by a trim that measures only Kvco. A 4-bit trim also
       steps 12.5% at code 0.
     - serious
     - The pump's unit current is a fraction of vdd from the preset ladder, forced across a resistor
       of R1's kind, so Icp times R1 follows vdd alone. The trim has 5 bits (6.25% at code 0).
     - Pump bench (``icp_r1_v`` at every corner and both wire scales, in the whole run). The model bench prints the trim code the logic chose at every corner
       (``icp_code_min``, ``icp_code_max``, a project row within 4 to 27).
   * - DR-5
     - Main sources mirrored from a replica need over 2,000 fins a device to hold 1.5% at 3 sigma,
       and the second amplifier's offset adds 0.3% a mV, so the 30-seed bench would give about 4.5%.
     - serious
     - No replica. The second amplifier nulls the DC current that the first supplies to the dump node
       between pulses, which is the main sources' own UP-DN difference.
     - Pump bench, 10 seeds at icp 0, 16 and 31, both wire scales (``mismatch_pct`` and its pieces;
       missed, pending ``pump_mismatch``), and 30 seeds in ``make pump-sweep``.
   * - DR-6
     - At ss the divider input of about 1.4 fF on I alone delays I by about 3.2 ps against Q, 3.7
       degrees at 3.2 GHz, before any mismatch.
     - serious
     - Q, IB and QB each carry ``divn_load``, a copy of the divider's input.
     - Quad bench, 10 seeds in the whole run and 20 in ``make quad-sweep``, both wire scales
       (``phase_error_deg``, and ``nominal_phase_error_deg`` without mismatch). The ring and
       loop benches load the four phases the same way.
   * - DR-7
     - Preset drove vctrl only, so C1 charged through R1 and R3 with a time constant of 170 to
       380 ns, and vctrl jumped by 43 to 96 mV when the loop closed.
     - moderate
     - The tap is switched onto vctrl, C1's top plate and the C3 node together, each switch sized with
       the ladder's own impedance.
     - Loop bench (``preset_error_vctrl_mv``, ``preset_error_vc1_mv``, ``preset_error_vtune_mv``,
       16 cycles after the code steps from the far end of the ladder to the lock tap under preset_en).
   * - DR-8
     - The lock test was missing from the 2.3 us lock budget (2.86 us in all), it asserted with 44 to
       88 ps of phase error, and from half a band off the phase error takes about 0.93 us to fall
       under 10 ps.
     - serious
     - The lock flag also needs ``near``. Acquisition starts from the tap nearest the predicted lock
       voltage with the divider released on a reference edge. The first search steps count 32 cycles,
       and the model's lock time comes from the phase error.
     - PFD bench (``near`` at nine phase errors of both signs). Logic bench case
       ``no_lock_without_near``; the model bench's ``lock_time_us`` runs from reset through the
       search, acquisition and the lock test to a phase error under 10 ps.
   * - DR-9
     - A 600 ns whole-loop run is 3,840 ring cycles and up to 600k time steps, up to 94 minutes a
       corner, and six such runs would pass the CI time limit.
     - moderate
     - The loop deck's cost per step was measured before the bench was written. The run starts from
       the filter's predicted state with the divider aligned, and the bench's minutes are set from
       the measurement.
     - Loop bench (``loop_run_seconds``, ``bench_seconds``) and the README's results table.
   * - DR-10
     - A near flag that samples UP at a delayed reference edge cannot see fb leading ref. With fb
       300 ps early, both flops reset 40 ps after ref, so UP is low at the sample and near is 1.
       Lock is then declared with a large steady error.
     - serious
     - DN is also sampled at an equally delayed fb edge, and near is asserted only when both samples
       are low.
     - PFD bench (``near_m300`` to ``near_p300`` and ``near_wrong``), on transistors at every corner.
   * - DR-11
     - Transistor dividers are run only at P = 8, while the band search drives them above 8 GHz and
       N = 12 and 18 run only in the model. A divider that miscounts at P = 6, 7 or 9, or misses
       edges in band 14, passes every row and leaves calibration in the wrong band.
     - serious
     - A transistor bench of div2 and divn at every corner checks the count for P = 6 to 9 up to the
       highest ring frequency the search can select.
     - Divider bench row ``divider_count`` at every corner (PM-8).

Review of the first closed loop
-------------------------------

The first loop on transistors was reviewed in the same way once it locked at tt. Its findings carry
the prefix FL.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL-1
     - The behavioural ring was fitted over 1 to 3 ns of a ring started from rest. Run on to 24 ns at
       tt (band 8, tap 7) the same deck settles 2.1% slower with a time constant near 5 ns, because
       vbn_ring is kicked 3 mV high at start and the held vtune sags 5 mV. The transistor run then ran
       about 2% slower than the fit and never started in lock.
     - serious
     - The ring's tail diode in the bias runs at 100 uA with 2 pF, a time constant of about 1 ns. The
       behavioural ring is fitted to the settled ring (a 20 ns first segment, checked to 0.1%), the
       fit's settled tail nodes start the transistor run, and that run lets the ring run 5 ns before
       the divider is released. The transistor run starts from ``.ic`` cards without ``uic`` (with
       ``uic`` the vc1 switch's internal nodes took about 60 fC from C1), and its reference edges lead
       the first run's fb edges by the kit driver's measured delay.
     - Loop bench rows ``loop_fit_error`` (``fit_error_pct`` within 0.2%) and ``loop_locked_error``
       (``locked_error_ps`` under 10 ps over the cycles before the step).
   * - FL-2
     - Spur and power were taken over the first cycles of the transistor run, during pull-in.
     - serious
     - Both are taken over four whole reference cycles in which the phase error stays within 3 ps,
       and the bench prints that window.
     - Loop bench (``window_cycles``, ``spur_dbc``, ``power_mw``).
   * - FL-3
     - A preset tap is 20 mV, so the loop can start 10 mV off its lock voltage. The slow pole near
       R1 C1 then holds the phase error over 10 ps for about 160 cycles at tt and 210 at ss, past the
       140-cycle settling run, and the run released the divider 50 ps after a reference edge.
     - serious
     - The settling run releases the divider one latency ahead of a reference edge, so its first
       feedback edge lands on one. Its length is the model's settling time from the chosen tap plus
       the 20 cycles that the lock row reads, cut at 240 cycles for CI's time, and the bench says when
       it was cut. The tap is now predicted from three counts (LR-3).
     - Loop bench (``settle_cycles_predicted``, ``settle_cycles_run``, ``lock_error_ps``) at every
       corner.
   * - FL-4
     - Kvco at 6.4 GHz is 3.27 GHz/V at ss and 6.16 at ff with doubled wire loads, against the plan's
       2.5. The pump range of 20 to 58.75 uA puts the trim below code 0 at ff, where the loop gain
       stays 23% high.
     - serious
     - The pump gives (8 + icp) x 1.0 uA at tt, 8 to 39 uA, and the trim is icp = K / d - 8 from the
       gain count d.
     - Model bench rows ``trim_code_low`` and ``trim_code_high`` (4 to 27 at every corner over N = 12
       to 18) and the bandwidth and peaking rows.
   * - FL-5
     - One loop bench run took 781 + 1,879 + 887 s and one ring bench run up to 2,096 s, before the
       pump, quad, model, logic and flow benches existed. CI stops at 120 minutes.
     - serious
     - The ring bench is one transient of 84 points; the model bench measures the ring on ring-only
       decks at three taps a band; the loop bench runs its independent runs side by side; the
       settling run ends 20 cycles past the model's settling time and at most at 240 cycles; every
       bench prints its own run time.
     - The run time of each bench in the README's results table.
   * - FL-6
     - The loop bench found no operating point at ff, and the ring bench stopped with "timestep too
       small" at the bias block's enable node, because stacked PMOS sources left their middle nodes
       between two off devices at -40 C.
     - serious
     - Every node between two off devices is tied while its block is disabled (bias, pump, divider).
       The benches take each settled start from a DC sweep of temperature from 27 C, and at -40 C,
       where the sweep can stop near -38 C, from a 20 ns transient at the corner's temperature. The
       settling and preset runs start with preset_en low, from the operating point with the filter
       held, which sweeps to -40 C; with the ladder on the sweep stops near -33 C. Where the settling
       run stops with "timestep too small" (ff), it runs again with a 10 ps step limit.
     - Ring, model and loop benches at ff.
   * - FL-7
     - The bias amplifier's reference was the ladder's tap 0, which also drives the preset bus. A
       preset step charging C1 moved it by up to 60% for several nanoseconds, so the DN sources moved
       at once and the UP side only through EA2. The ladder also drew 0.95 mA all the time.
     - serious
     - The bias has its own high-ohmic divider of R1's resistor kind, and the ladder is enabled only
       while preset_en is high.
     - Loop bench row ``preset_icp_ref`` (``preset_icp_ref_shift_pct`` within 0.5% through the preset
       step).
   * - FL-8
     - The near samplers' clocks were loaded unequally, the preset enable driver of fanout 4 drove
       about 3,000 fins, the tap decode was not break-before-make, and the PFD's reset pulse was
       51 ps at ss and 30.4 ps at ff against its own 30 to 50 ps rows.
     - moderate
     - Both sampler clocks drive 6 fins and the near register has its own buffer; the preset enable
       is tapered to 256 fins; each level of the tap tree turns off fast and on slowly, so a changed
       bit's new gate closes 0.1 to 0.7 ns after the code, after its old gate opened; the reset pulse is a starved
       fall fed from a small beta multiplier (37.8, 37.4 and 39.7 ps at tt, ss and ff in the PFD
       bench).
     - PFD bench (``reset_pulse_ps``, ``near_wrong``) at every corner. The tap change was run only in
       a development deck of vpreset (code 7 to 8 at tt, ss and ff); no bench row holds it.
   * - FL-9
     - signoff shows only the first failing corner of a row, and the open list gave the ff operating
       point as the only reason for rows that also missed at tt and ss.
     - serious
     - Every open row names each corner at which it misses and why, from the last full run.
     - ``signoff/pending``.

Second review of the logic
--------------------------

A second review read pll_ctrl against the amended plan and ran each suspicion as a case of the logic's
own cocotb harness, with tables built as ``tests/logic/make_cases.py`` builds them. Its findings carry
the prefix LR. Where a finding is one of the plan's own, its id is given too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - A recal or NDIV write whose restart lands in START's last cycle (timer 39) held START for
       1,024 cycles, because the timer was cleared only on a change of step. SEARCH began 1,024
       cycles late and lock came 4.68 us after the restart.
     - serious
     - A restart clears the timer and the count flag, so the sequence begins from its first cycle
       whatever step it is in. SEARCH now begins 40 cycles after that restart, and lock comes
       2.45 us after it.
     - Logic bench cases ``restart_at_start_end`` and ``restart_in_preset_and_track``.
   * - LR-2 (DR-14)
     - With a gap between bands (each 20% wide, the next starting 25% up) the logic chose band 8
       (counts 209 and 251 at taps 0 and 15, tap 15) and asserted lock at 2.41 us with vtune at
       0.545 V and cal_fail low. With band 8 12% below band 7 it locked at 2.49 us with vtune at
       0.594 V. Nothing checked that the target lay between the end counts.
     - serious
     - The chosen band is counted at taps 7, 0 and 15, and the sequence fails (cal_fail and irq)
       unless COUNT_LOW <= 256 <= COUNT_HIGH. This bracket test replaces the end check of bands 0
       and 15. There is no neighbour-band retry, which would put lock past 3 us. Both cases now end
       in cal_fail at 2.03 us with lock low.
     - Logic bench cases ``gap_between_bands``, ``band_out_of_order``, ``search_fails_n12`` and
       ``search_fails_n18``. Model bench ``lock_time_us`` at every corner for the longer gain step.
   * - LR-3 (FL-3)
     - The preset tap on a straight line between the tap 0 and tap 15 counts left the filter up to
       12 mV from the lock voltage at ss (tap 6 for 0.292 V), which held the phase error over 10 ps
       for about 200 cycles and made the settling run 150 to 226 cycles long.
     - serious
     - The tap is the one nearest where a quadratic through the counts at taps 7, 0 and 15 meets the
       target, scanned over the 16 taps one a cycle. At ss the loop bench chose tap 5, 7.1 mV from
       the lock voltage, and the model's settling time fell from 206 to 186 cycles (0bc8f1a by hand).
       The plan's 3 mV and 80 cycles are out of reach of a count-based preset with 20 mV taps and
       128-cycle counts (design notes, "Preset from three counts").
     - Logic bench case ``preset_tap_prediction`` (the code against a Python reference for ten sets
       of counts). Loop bench ``preset_offset_mv``, ``settle_cycles_predicted`` and
       ``lock_error_ps`` at every corner. ``settling_budget`` in ``signoff/pending``.
   * - LR-4 (DR-13)
     - The plan gave only div_hold's release. Held from reset, every count would be 0, the search
       would climb to band 15 and end in cal_fail.
     - serious (wording)
     - div_hold is high only in PRESET, between the last count and the release, and low after any
       restart. The logic already did this; no case held it.
     - Every logic bench case that calibrates checks div_hold low through every count window and
       high only from PRESET on.
   * - LR-5
     - With the asynchronous reset removed from icp and cal_fail (a deliberate test bug in a scratch
       copy), ``reset_no_unknowns`` still passed. It ran 18th of 18 in one Icarus process, its mid-run
       reset came while 8 of 12 outputs already held their reset values, and it sampled outputs only
       on refclk edges.
     - moderate
     - The reset case ``reset_values`` runs in its own Icarus process with rst_n low before the clock
       starts and samples every output at once. It then writes GAIN, IRQ_MASK, NDIV and OVERRIDE
       away from their reset values, waits for lock, asserts reset and compares every output and
       register read-back with its reset value. On the scratch copy with the bug it fails (icp and
       cal_fail unknown before the clock, icp 19 after the reset in lock); the old case run alone
       also fails, which is why its place in the process hid the bug.
     - Logic bench case ``reset_values``.
   * - LR-6
     - The README gave the pump trim as icp = K / d - 8, but the logic rounds. Each count's snapshot
       was said to follow a 16-cycle settle.
     - minor
     - The register map gives icp = (K + d / 2) / d - 8. The snapshot sees fb edges from 12 cycles
       after the band or tap output changes (outputs registered, fb count three flops behind), which
       a probe in a logic simulation showed (not kept as a case). This is kept. The preset run at ss
       leaves 0.9 mV 16 cycles after a 10-tap step, about 3 mV after 12 cycles at the same time
       constant (an estimate, not a run), and that error decays within the first few cycles of a
       128-cycle window.
     - README register map. Logic bench case ``preset_tap_prediction`` checks the code against a
       Python reference.
   * - LR-7 (DR-20)
     - The ring reference's low-pass needs a bypass while the band search and the gain counts run,
       and START must last long enough for the reference to settle.
     - moderate
     - pll_ctrl has an output ``bias_fast``, high from START through the last gain count and low from
       PREDICT on, raised again by any restart (reset value high). START's length is the parameter
       ``START_CYCLES``, 40 until the ring reference's bench gives its settling times.
     - Every logic bench case that calibrates checks bias_fast high through every count and low
       before the release. The ring reference is not built yet, so no netlist takes bias_fast.
   * - LR-8
     - On a linear synthetic ring with 12 fs of noise on each edge the half-kick check failed in 49% of
       300 seeds (median 9.5%), which accounts for the 18.7% at tt and 14.3% at ff that left those
       corners without a jitter figure in the full run of 9ddd496. Every kick also carried a
       2.8 mrad numerical step from its breakpoints, which the unkicked reference read as part of
       the kick.
     - moderate
     - Two runs kicked at the same instants with 2 fC and -4 fC, fitted against one shared edge
       train, the -4 fC shifts regressed on the 2 fC ones. The tail's DC term comes from +10 and
       -10 uA static steps, whose symmetry is that node's check. Kicks 2.545 cycles apart sweep the
       phase, and a phase gap over 0.15 cycle is refused. A check fails only past 10% and three
       standard errors of itself.
     - ``tests/test_jitter.py`` (300 seeds at 12 fs all pass; a quadratic term and a saturating kick
       are caught; the uniform step is ignored; the static symmetry and the phase spread are
       checked). Model bench ``jitter_ps`` at every corner.

Review of the pump and the mismatch benches
-------------------------------------------

The pump bench read 25.9% at tt and 31.8% at ff against the 2% row, and a review traced most of that
to the benches and to EA2's compensation rather than to mismatch. The same review looked at the quad
bench and at the divider, which no transistor bench counted. Its findings carry the prefix PM.
PM-10 to PM-13 came later, from the benches that this review asked for.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PM-1
     - EA2's loop at tt, icp 16 and 0.35 V had 62.5 deg without mismatch, 20 deg for seed 24 and
       -10 deg for seed 15, which oscillated near 9 MHz. Seed 15 halves both amplifiers' bias, so
       1/gm of Nout rose from 3.17 to 5.65 kOhm, past Rz = 3 kOhm, and the Miller zero moved into
       the right half-plane. A larger Cc did not help (-3 deg at 120 pF).
     - serious
     - Rz is gone and the Miller capacitor (8 pF) is driven from the output through a source
       follower at about 40 uA, so no current through Cc reaches the output directly and the zero
       stays in the left half-plane at any bias. The least margin over 10 seeds is 80.1 deg at tt,
       82.3 at ss and 59.5 at ff (pump bench of c36c903 by hand), and 79.1 deg over 30 seeds at tt.
     - Pump bench ``ea2_phase_margin_deg`` (.ac loop gain over the nominal run and every seed at
       icp 0, 16 and 31 and 0.2 and 0.5 V, row at least 45 deg) and ``unstable_seeds`` (row 0), at
       every corner and both wire scales.
   * - PM-2
     - From enable, dump came within 1 mV of vctrl only after 2.32 us at tt, paced by EA1's slew,
       while the model's lock time assumed a pump that was settled from the start.
     - serious
     - The pump bench measures the start from enable (both amplifiers within 1 mV of their settled
       values), and the model bench measures the same start at its corner and gives the loop no
       pump charge before it. With the follower alone the start took 2.52 us at ss, after the loop
       closes, and the model's lock time rose to 3.04 us. While disabled, each amplifier now ties
       stage1 to its output and buf to vss, so its capacitor starts near its working voltage. The
       start takes 0.22, 0.46 and 0.05 us at tt, ss and ff (pump bench of e4b9f9b by hand).
     - Pump bench ``settle_us`` (row at most 1 us) at every corner and both wire scales. Model
       bench ``pump_settle_us`` and ``pump_settle_margin_us`` (loop closing against the pump's
       start). Model test ``test_pump_held_off_until_settled``.
   * - PM-3
     - An oscillating seed went into ``mismatch_pct``. The ripple test only dropped it from the
       fit of the pieces, and ``unsettled_points`` gated nothing.
     - serious
     - A seed is unstable when its EA2 margin is at or below zero at any point or when dump rides
       more than 2 mV against vctrl or ea1_out before a point's pulses. ``mismatch_pct`` is taken
       over the settled seeds only, and the bench fails when fewer than four settle or when the
       run without mismatch is unstable.
     - Pump bench rows ``pump_unstable_seeds`` and ``ea2_phase_margin``. ``tests/test_pump_bench.py``.
   * - PM-4
     - The 1.5 ns window after a pulse cut charge that the amplifiers still delivered. Without
       mismatch at icp 31 and 0.5 V it read -1.49%, against -0.94% from 95 ns on, and both
       currents read about 3.6% low. The same window fed ``icp_r1_v``.
     - serious
     - Every pulse's window is 95 ns, equal for the short and long pulse, so static current
       cancels. The error that remains with the new amplifier (-1.32% at that point) is the pump's
       own. It is no history in the amplifiers (400 ns and 1 us between pulses give -1.34%), and it
       falls to -0.51% with a 1 pF dump capacitor, which follows how far dump moves while one
       source steers to vctrl. That capacitor cost EA2's loop its margin at ff (7.5 deg), so it
       stayed at 0.1 pF until PM-10 scaled it with the trim code.
     - Pump bench ``mismatch_nominal_pct`` and ``icp_r1_v``. ``tests/test_pump_bench.py`` (window
       lengths).
   * - PM-5
     - In the threshold-mismatch code a blank line inside a named cell raised IndexError, and the
       draw was appended after a ``$`` comment, where ngspice would read it as comment. It worked
       only because signoff strips comments first.
     - moderate
     - A blank line is kept as it is, and the draw goes before an inline comment.
     - ``tests/test_mismatch.py`` (both cases fail on the old code).
   * - PM-6
     - The quad bench tuned band and vtune on the run without mismatch and kept them for every
       seed, while the bias carried mismatch. Seeds ran at 0.494 to 1.328 times the nominal tail
       current at tt and none was within 2% of 6.4 GHz, so a seed at 2.2 GHz understated its
       spacing error by 31%.
     - serious
     - Each seed is retuned to 6.4 GHz by short runs (vtune, then the band where 6.4 GHz lies
       outside 0.2 to 0.5 V), and its measured run is repeated if it lands more than 1% off. A seed
       that needs more than band 15 at 0.5 V or less than band 0 at 0.2 V is a range failure, which
       fails the bench. Over 20 seeds every seed landed within 0.61% (quad bench of 3b8e6af).
     - Quad bench ``retune_error_pct`` and ``range_failures`` beside its three rows, at every corner
       and both wire scales. ``tests/test_quad_bench.py``.
   * - PM-7
     - The quad bench measured 0.9 ns after its start, but div2's input coupling settles with
       1.0 ns at tt and 1.44 ns at ss. Started from the operating point at ss, the error read 3.91
       deg from 2 ns and 0.59 deg from 4.5 ns.
     - serious
     - The window opens after three time constants of the coupling, read from div2's netlist at the
       corner's passives (3.0, 4.3 and 1.9 ns at tt, ss and ff), and spans at least 8 output
       cycles. At ss with doubled wire loads seed 1 read 1.767 deg from 2 ns, 1.764 from 4.32 ns
       and 1.760 from 11 ns (decks of 3b8e6af rerun by hand).
     - Quad bench rows at every corner and both wire scales (``settle_ns`` and
       ``window_cycles_min`` printed).
   * - PM-8
     - No transistor bench counted div2 and divn. A kit inverter's full swing at 12 ps edges is not
       the ring's swing.
     - serious
     - The divider bench runs the transistor ring with its loads as the pll places them, at band
       15 and tap 15 (the fastest ring the band search can select) and at 4.8 GHz, at P = 6 to 9,
       and counts ring cycles between fb edges over at least 8 fb periods. Every period counted
       exactly 2P at tt, ss and ff, up to 9.03, 8.29 and 10.61 GHz (bench of 8e774c9 by hand).
     - Divider bench row ``divider_count`` (0 count errors) at every corner.
   * - PM-9
     - CI of 3e7a8e6 took 6,493 s of its 7,200, with neither mismatch bench in it.
     - moderate
     - The whole run takes the first 10 seeds of the pump and quad benches at every corner and
       both wire scales. The full sets (30 and 20 seeds) are ``make pump-sweep`` and
       ``make quad-sweep``, whose results are in the README.
     - The README's bench table, with each bench's time from the last full run.
   * - PM-10
     - With the loop stable the pump still read 2.33, 3.13 and 2.93% at tt, ss and ff over 10 seeds
       (full run of ee5e570). EA2's offset over the fixed 30 kOhm sense resistor cost about 1.5% at
       three sigma at icp 0, and dump moved up to 70 mV during an isolated pulse at icp 31, -1.3% at
       0.5 V. A larger resistor or capacitor cost EA2 its margin at ff, because its loop gain goes as
       the sense resistance times Icp and the Rsense times Cdump pole sits inside its loop.
     - serious
     - The sense resistor and the dump capacitor are switched with the trim bits, so resistance times
       Icp (0.40 to 0.54 V) and resistance times Cdump (12 to 16 ns) hold at every code, and a 2.2 kOhm
       resistor in series with EA2's capacitor, behind the follower, puts a zero near that pole.
       Attempt 3 of pump_mismatch under ``doc/attempts`` lists the variants.
     - Pump bench rows ``pump_mismatch`` and ``pump_mismatch_wire2x`` at every corner, with
       ``ea2_phase_margin`` and ``pump_unstable_seeds``; ``make pump-sweep`` for 30 seeds.
       ``tests/test_pump_bench.py`` (sense resistance by code).
   * - PM-11
     - With PM-10 alone the pump read 2.33% at ss with doubled wire loads, -1.21% of it without
       mismatch at 0.4 and 0.5 V, where the NMOS DN switch has under 0.2 V of gate drive.
     - serious
     - Every steering switch and its dummy is a transmission gate. Each switch pin then loads the
       PFD with 1.09 to 1.19 fF (.ac at tt, pin low and high), under the 1.5 fF that the PFD bench
       puts on it, and the pump's currents rose by 0.3 to 0.9%.
     - Pump bench rows at ss with doubled wire loads; the PFD bench's reset pulse rows; the model
       and loop benches, which place the PFD on the pump.
   * - PM-12
     - The divider bench took 1,311, 1,226 and 2,279 CPU-s at tt, ss and ff in the full run of
       ee5e570, ran ff twice after trap stalled at its first step limit, and ended that run.
     - moderate
     - One run for each frequency, in which div_hold is raised, ndiv changed and divn released again
       for each P in turn, as the logic does on an NDIV write, with every segment judged from its own
       release; segments sized for 8 whole fb periods; a 6 ns tune run; a 2 ps step limit below
       0 C, where 2.4 ps stalled. 905, 865 and 1,157 CPU-s (bench of 8ecdcc5 and 9ac82b0 by hand),
       the same counts as the eight separate runs at tt, and no rerun. Every bench now prints
       ``cpu_seconds``, and the README sums them against the 36,000 CPU-s of 75 minutes on 8 cores.
     - Divider bench row ``divider_count``; ``tests/test_divider_bench.py`` (segments, holds, early
       edges); the README's bench table.
   * - PM-13
     - After PM-11's transmission gates, the model and loop benches stopped at ff in the full run of
       37a42bf: the divider latency's whole-pll deck found no operating point at -40 C from its
       ``.ic`` cards, so ten rows had no value at ff and the run failed. The loop bench also took
       2,662 to 3,552 s a run, over its 45 minutes in four of the five that ended, with the settling
       run the longest branch at tt.
     - serious
     - Start values for the kit drivers and ties around the pll, from the same operating point as
       the pll's own; KLU on the whole-pll decks, the settling run and the preset run, with the
       default solver where a KLU run fails. KLU finds the failing deck's operating
       point with the same latency to 0.1 ps, and on the tt decks of that run gives the same time
       points for 23% less time on the transistor run and 30% of the time on the settling run
       (design notes, "No operating point for the latency deck at ff"). In the full run of
       5984763 KLU stopped the preset run at tt 0.17 ns in; the default solver runs that deck in
       29 s, and the loop bench at tt of 6e59375 met every row.
     - Model and loop benches at ff in the whole run; ``tests/test_model_bench.py`` (the solver's
       second run, the drivers' start values); the loop bench's run times in the README.

Review of the ring reference
----------------------------

The crossings run of 3e7a8e6 showed the ring running from 1.87 to 14.67 GHz across the
specification's ranges, because the ring's tail reference came from a beta multiplier that the
corners' pairing of heat with large passives had hidden. The plan gained ring_ref, a reference that
follows the reference clock, and went to a second review. DR-17 to DR-19 come from the measurement,
DR-20 to DR-23 from that review, and DR-12 from the first review, whose fix is carried out here. The
figures of the last column are in the README, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - A DC Monte Carlo of the bias block alone (500 seeds, one ring tail stack as the probe) gave a
       tail current spread of 21.7% at tt, 13.8% at ss and 28.1% at ff, from a 2-fin core whose copies
       multiplied it 20 times. With the 3 sigma shifts, band 0 at 0.2 V ran at 7.13 GHz at ff and
       band 15 at 0.5 V at 6.58 GHz at ss.
     - serious
     - The beta multiplier's core and every copy are stacks of wide devices (12 slvt PMOS of 12 fins,
       8 lvt NMOS of 32 and 256 fins), so that no copy multiplies a 2-fin device. The ring's current
       comes from ring_ref, whose source, copies and tail diode run hundreds of fins.
     - Ring bench rows ``ring_tail_sigma`` (at most 1.75%) and ``amp_bias_sigma`` (at most 5%), a DC
       Monte Carlo of bias, ring_ref's stand-in and the three stages' tail mirrors over seeds 1 to
       200, and ``ring_low_end_3sigma`` and ``ring_high_end_3sigma``.
   * - DR-17
     - The reference stayed within 100 to 108 uA at the corners but ran from 61.6 uA (ss, -40 C) to
       168 uA (125 C, passives 0.8) at the crossings, so that no band reached 6.4 GHz at three of them.
     - serious
     - ring_ref forces 4/7 of vdd across a capacitor switched at f_ref, so the tail current goes as
       vdd C f_ref, with C of the ring's own kind. The bank grew by 1.2 and the stage loads fell
       from 60 to 50 fF to centre both ends on that current.
     - ``ring_reach`` bench (``benches/ring.py --reach``), rows ``ring_low_end_*`` and
       ``ring_high_end_*`` at the six crossings, each held to its one corner.
   * - DR-18
     - At ff with passives at 1.2 the pfd's reset pulse was 64.5 ps with two wrong near decisions,
       since its own beta multiplier held over the corners only by the same pairing.
     - serious
     - The pfd's starved stages take ib_pfd, a 10 uA copy from ring_ref, and load ideal capacitors on
       cap_scale (2.1 fF on reset_b, 1.0 fF on each chain stage), so each delay is a ratio of
       capacitors over the reference period.
     - pfd rows ``near_both_signs_*``, ``pfd_reset_pulse_short_*`` and ``pfd_reset_pulse_long_*`` at
       the six crossings, and ``tests/test_pfd_bench.py``.
   * - DR-19
     - At ss and -40 C band 0 at 0.19 V ran at 1.87 GHz and the ring bench stopped with one cycle in
       a window, and at ff, 125 C and 0.665 V it lost its measured reach rows because no band held
       6.4 GHz.
     - moderate
     - Windows sized for rings down to 1 GHz (an 8 ns first rough segment). Where no band holds
       6.4 GHz the bench prints the reach figures and leaves Kvco out, with the reason on stderr.
     - ``tests/test_ring.py`` (rings of 1.05 to 1.87 GHz, the bench without a 6.4 GHz band); row
       ``ring_kvco``, which fails plainly when Kvco is missing.
   * - DR-20
     - With the 20 pF low-pass on the diode, settling to 0.1% would need 52 to 62 START cycles at
       100 uA and 220 to 260 at 20 uA.
     - moderate
     - The diode runs at 400 uA, the low-pass is bypassed while bias_fast is high, and START lasts 100
       reference cycles, so vbn_ring is within 1% at the first search count and within 0.1% at the
       first gain count.
     - Ring bench figures ``ring_ref_settle_1pct_ns`` and ``ring_ref_settle_0p1pct_ns`` at every corner
       and crossing it runs at; logic bench (``START_CYCLES`` = 100).
   * - DR-21
     - Band 15 at tap 15 7% above 7.2 GHz with a 2% sigma gives 7.14 GHz after doubled wire loads and
       the model's error, and a Monte Carlo of ring_ref alone leaves out the stages' tune mirrors.
     - serious
     - The Monte Carlo takes bias, ring_ref's stand-in and the three stages' converter and tail
       mirrors. The ring is then run with the tail current 3 sigma high at band 0 and tap 0, and 3
       sigma low at band 15 and tap 15.
     - Ring bench rows ``ring_tail_sigma``, ``ring_low_end_3sigma`` and ``ring_high_end_3sigma``.
   * - DR-22
     - The switched capacitor is open at DC, so an operating point finds ring_ref off. The Monte
       Carlo would give no sigma, .noise would see an unbiased diode, and a transient from an
       operating point would start with the ring's fixed tails off.
     - serious
     - DC analyses use a stand-in with Cs replaced by 1/(Cs f_ref), and their figures are called
       estimates. Every transient holds ring_ref's nodes with ``.ic`` cards from one transient of the
       block from rest at that corner, taken at the phase of ref at which the deck starts.
     - ``bowriq/ring_ref.py`` (settled state and stand-in); loop bench figure ``vbn_ring_drift_uv``
       with row ``vbn_ring_drift`` (at most 40 uV); the jitter estimate's bias-line term on the
       stand-in.
   * - DR-23
     - Every deck that held ring_ref would pay its start-up of at least 100 ns, and the pfd bench's
       ten cases alone would take 2,600 to 3,600 s a corner.
     - serious
     - One settling run a corner and starting phase, shared by every deck of every bench that starts
       at that phase (the pfd's cases share one; the others share theirs through
       build/ring_ref_states, keyed by the deck, the corner's header and the cells' netlists), and
       each crossing row held to its one corner. Any other deck that two benches of a corner run alike
       runs once under build/decks.
     - ``tests/test_ring_ref.py`` (the key), ``tests/test_ngspice.py`` (the shared runs), and the README's bench-time table, with a CPU column
       summed against 36,000 CPU-s.
   * - DR-24
     - Codes calibrated at tt and 25 C put 6.4 GHz below the held band at 125 C.
     - moderate
     - README states the drift, the relock on lost lock, and recal.
     - Logic bench case ``lock_loss_recalibrates``.
