Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could
show. A second reading of the plan and the specification added cases S1 to S3,
and a review of the first closed loop on transistors added F1 to F4. The
first layout of the logic added F5, a review of the calibrating loop
added F6 to F12. A check of the analog top's connectivity added P1, and
a survey of preset starts from every phase added P2.
Each row gives the failing case, its severity, the fix or the reason for none,
and what covers it now. A row covered by "pending" is listed in
``signoff/pending`` under the key shown, because the part that carries the fix
is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 32-cycle count of a free-running divide-by-8 resolves 100 MHz, while
       bands near 3.2 GHz are 40 to 86 MHz apart, so at ff the search leaves
       3.2 GHz outside the chosen band in about 20% of starts.
     - high
     - The prescaler is held in reset and released on the reference edge
       that opens each window, so a count decides to one oscillator cycle.
       Band steps back it up.
     - Prescaler bench (``first_edge_count_*``).
       ``tests/test_rtl.py::test_band_search_picks_band``, the logic bench's
       case ``shifted_grid_ff``, and the model bench's lock time over 64 starts
       with the band grid moved over one spacing (row lock_time).
   * - R2
     - At ff the chain spans half a period, so saturated codes average about
       +8 whatever the sign of the error and push a fast oscillator faster.
     - high
     - A saturated code keeps the sign of the side it saturated from until
       it crosses TDCos. A frequency gear integrates code differences first.
     - ``tests/test_rtl.py::test_decode_holds_saturated_sign`` runs the
       decode sequences 5, 2, 32, 32, 20 and 28, 32, 32, 3. The logic bench's
       cases ``start_fast`` and ``start_slow`` at ss and ff, and the model
       bench's lock time over both signs of frequency error.
   * - R3
     - A reference 1% below the range at ff still counts 32 in the end band,
       so band_fail is missed and the fine word sits at a rail.
     - medium
     - A fine word held at a rail for 16 cycles steps the band, and band_fail
       is raised after 64 railed cycles in an end band or three steps.
     - ``tests/test_rtl.py::test_rail_steps_and_band_fail`` and the logic
       bench's cases ``below_range`` and ``above_range`` at 0.5, 1 and 2%.
   * - R4
     - Halving Kp at the gear shift moves the code 4 to 5 codes off for 25
       cycles, so hold_cycles reads 0.
     - high
     - The filter accumulates the proportional gain times the error's
       change, so a shift changes only the gain of the next change (before
       the velocity form, the integrator took the difference of the old and
       new proportional terms). The transistor run presets the interpolated
       fraction.
     - ``tests/test_rtl.py::test_gear_shift_is_bumpless`` and
       ``test_filter_load_hold_move_and_second_term``, and the sequencer's gear
       requests in the lockstep of ``tests/test_model_logic.py``. The loop
       bench presets the fraction from runs at the loop's own step.
   * - R5
     - The local net of an off coarse switch stays in series with its
       capacitor, so a carry of three or more bits overlaps 11% down to -3%.
     - high
     - Each coarse bit is sized for an on-off step of exactly 2^k units,
       counting its own local net and off-state capacitance.
     - dco bench prints every adjacent overlap and the carries 7/8, 15/16,
       31/32 and 47/48 at each corner. ``make wireload`` (``doc/wireload.md``)
       doubles every wire load: the carries hold, but the fine units' own
       off-state nets shrink their step by 35% and the fine overlap fails at
       every corner, listed in ``signoff/pending`` as
       ``dco_wireload_overlap`` (``doc/notes/dco-wireload-fine-step.md``).
   * - R6
     - Fine spans grow as the square of frequency, so the top bands at ff
       span 560 to 840 MHz and a figure over every band fails.
     - high
     - The fine_span figure covers the bands that reach into 2.8 to 3.6 GHz.
       The widest span of all bands is printed beside it.
     - dco bench, ``span_max_mhz`` and ``span_all_max_mhz`` at each corner.
   * - R7
     - Alternate taps of an inverter chain are inverted, so a raw count of
       ones is 16 - (k mod 2) and the loop sees no phase.
     - medium
     - q[k] is 1 when the edge has passed stage k, corrected inside the TDC.
     - tdc bench at 5, 15 and 25 stages (the project's row ``tdc_decode``),
       ``tests/test_tdc.py::test_raw_alternate_taps_are_refused``, and the
       logic bench's case ``raw_taps`` at every corner. That case first locked
       at 1.59 us in band 20, because the decode saw 0 or -1 at any phase, so
       ``tdc_decode`` now flags a pattern more than one bubble from every
       thermometer and ``lock_detect`` counts it as outside the window
       (``tests/test_rtl.py::test_raw_taps_never_lock``).
   * - R8
     - 1,130 to 1,390 MOSFETs at 1 ps take 28 to 35 minutes a corner, past
       the bench's limit.
     - medium
     - At most 900 MOSFETs with compact TDC latches, at most 55 cycles, a
       fit under 3 minutes, and a 2 ps step once it agrees with 1 ps.
     - Loop bench prints ``mosfets``, ``fit_cpu_s`` and its wall time: 895
       MOSFETs, 35 to 40 cycles, and 902 to 1,215 s for the transistor runs
       (1,048 to 1,326 s for the whole bench) in the whole ``.ci/run`` of
       commit 3389037 in a clean clone (schematic), inside 25 minutes a
       corner. The fit took 111 to 138 CPU seconds a corner after it was
       shortened (``doc/notes/loop-fit-time.md``).
       The ring in the loop's own deck ran within 0.058% of a 1 ps run at
       3 ps at every corner, and 0.106% slow at 4 ps at tt
       (``doc/notes/loop-step-check.md``), so the loop runs at 3 ps.
       The circuit faults aim at ``tdc_span`` (model bench at the slow
       corner only) and at ``clkbuf_duty`` (a deck of seconds). None aims
       at the dco rows, because the dco bench takes 10 to 21 minutes a
       corner and a fault reruns it at every corner after the other checks.
   * - R9
     - A 3.3:1 bank topped at 3.75 GHz at ss bottoms out at 2.89 GHz at ff.
     - medium
     - At least 3.6:1 in node capacitance, with off-state capacitance in the
       floor and switch loss at ff.
     - dco bench at each corner (rows band_low, band_high), the range
       crossings in ``doc/crossings.md`` (``make crossings``) and the doubled
       wire loads in ``doc/wireload.md`` (``make wireload``).
   * - R10
     - With the zero and two IIR poles, 60 degrees of margin still peaks by
       2.1 to 2.3 dB.
     - low
     - The integral zero sits at one sixth of the crossover or lower.
     - ``tests/test_rtl_gains.py`` checks the tracking gains in the z domain at
       G of 0.37, 0.47 and 0.55, and the model bench prints bandwidth and
       peaking from each corner's own block fits (rows bandwidth and peaking).
   * - S1
     - At ff with a 303 MHz reference, nine times the reference falls inside
       the slowest band, the loop locks there and lock is declared without a
       flag.
     - high
     - Before lock is declared, one more 32-cycle count must show a ratio of
       8, else band_fail. An acquisition timeout backs it up.
     - ``tests/test_rtl.py::test_lock_needs_a_ratio_of_8`` and
       ``test_ninth_harmonic_raises_band_fail``, and the logic bench's cases
       ``ninth_in_bottom_band`` and ``seventh_in_top_band``. The count accepts
       31 to 33, because a locked edge at the prescaler's release can lose one
       ring edge in 256 (``doc/notes/model-ratio-count.md``).
   * - S2
     - Lock near a fine rail at 0.735 V, then a supply fall to 0.700 V moves
       the ring by about 150 MHz, more than a fine span, and the fine word
       rails.
     - high
     - While locked, the band steps before the fine word reaches a rail and
       the integrator moves by the equivalent fine units in the same cycle.
     - ``tests/test_rtl.py::test_locked_band_step_moves_the_integrator``.
       The model bench ramps the ring's supply by 5% in 10 us and its
       temperature by 20 C in 100 us while locked (project row
       ``drift_hold``, at most the lock window of 3 codes). The row is
       missed: one band_step value cannot match every band pair's own step
       (11.2 to 20.6 fine units), and the tracking integrator leaves 4 to 12
       codes on the supply ramp. Three attempts are recorded in
       ``doc/notes/model-drift.md`` and the row stands in ``signoff/pending``.
   * - S3
     - The frequency gear sums consecutive code differences, so a code wrap
       cancels its correction. From first code 20 at ss it never converges.
     - medium
     - Code differences larger than half the code range, and differences
       involving saturated codes, are discarded.
     - ``tests/test_rtl.py::test_frequency_gear_survives_wrap`` from first
       codes 20 and 2, and the model bench's lock time over 64 starting phases.
   * - F1
     - When Early falls, the chain's reset edge flips TDC samples while Late
       is still high (typical corner: q0 fell 33 ps after Early fell, Late
       fell at 90 ps), so the logic's read on ref_clk's falling edge races
       the reset once a clock tree is added.
     - high
     - The chain's first gate is a NOR of Early and Late, so the reset enters
       the chain only after Late falls. Two MOSFETs are added instead of 32,
       and the closed-loop deck holds 895.
     - The project's row ``tdc_hold`` (tdc bench, moves while Late is high,
       Late falling 5 to 360 ps after Early): 0 at every corner, where the
       old circuit counted 524 at tt. The bench prints ``read_window_ps``,
       and the flow's constraints hold ``tdc_q`` 36 ps past the falling edge
       (the fast corner's window). The routed capture keeps 57.7 ps of hold
       slack at the slow corner and 31.7 ps at the fast corner (flow bench,
       2026-12-21).
   * - F2
     - The tracking bandwidth sat near the row's floor (time constants of
       13 to 20 reference cycles, 3.3 MHz at ff), and the integral path
       moved the fine word by about 0.001 of a unit a cycle.
     - high
     - Tracking gains from the model: proportional e/8 + e/32 (a second
       shift term), integral e/512. The crossover is 5.9 times the integral
       zero at the typical corner (model bench, G 0.466), and 4.5 and 6.5
       times at ff and ss, because a ratio set by shifts follows G. The ss
       case is listed in ``signoff/pending`` as ``tracking_zero_ratio``.
     - Model bench, rows bandwidth and peaking (7.36, 8.30 and 5.41 MHz and
       1.11, 1.03 and 1.33 dB at tt, ss and ff in the whole CI run at commit
       01d1128), and ``tests/test_rtl_gains.py``. The loop bench's
       ``model_error_pct`` (row model_agreement) compares the same phase step
       on transistors: 4.4, 5.1 and 4.8% in the same run.
   * - F3
     - The loop ran 55 reference cycles at every corner while the step
       entered the window by cycle 12 to 21, and the time reported for CI
       came from a loaded machine.
     - medium
     - The loop bench runs the cycles that the model says the step needs to
       enter the window, plus 20 held and 2 spare. The spare was cut from 5
       to 2 when the flow and the faults joined CI, because in every
       whole run the transistors entered the window 0 to 2 cycles before
       the model. With the pipelined logic the typical corner entered one
       cycle after the model and held 21 cycles, so the spare is 3 again.
     - Loop bench (``model_entry_cycle``, ``cycles`` and its wall time).
       The steps entered the window at cycles 13, 12 and 16 on transistors
       and were held for 25 to 27 cycles with 5 spare, and for 22 to 24 with
       2 spare in the whole ``.ci/run`` of commit 3389037, which took 35
       minutes with the flow and three faults. With the step aimed at 9
       codes and 3 spare, the whole CI run of commit 3532228 ran 36, 35 and
       39 cycles and held 23 at every corner. CI's 30-minute aim is listed
       in ``signoff/pending`` as ``ci_time_aim``.
   * - F4
     - No row used the resampler, clkbuf or refbuf benches, so signoff never
       ran them.
     - low
     - Each bench has the project's rows that its next stage needs.
     - Rows ``clkbuf_duty``, ``clkbuf_rise``, ``clkbuf_fall``,
       ``resampler_clk_to_q_rise``, ``resampler_clk_to_q_fall``,
       ``resampler_late``, ``refbuf_duty``, ``refbuf_rise`` and
       ``refbuf_fall`` at every corner.
   * - F5
     - The first layout of the logic missed setup by 7.49 ns at the slow
       corner and 3.00 ns at the fast corner. The TDC word is captured on
       ref_clk's falling edge and the bank codes were registered on the next
       rising edge, so the decode, both IIR stages, the PI terms, their
       clamps and the DSM had to settle in 1.225 ns.
     - high
     - The filter is pipelined (F8). The ones count is split over the
       falling-edge capture and the half period after it, the decode's
       outputs are registered, and every stage after it has a full period.
       Adders are prefix trees with carry-save inputs (Kogge-Stone on the
       accumulator's and modulator's path, Brent-Kung elsewhere), shifts
       run in stages, and the proportional shifts of the gear that the next
       edge brings are registered.
     - Flow bench rows ``setup_slack_slow`` and ``setup_slack_fast``, met
       with 19.1 and 257.8 ps in the whole CI run of commit 3532228.
       ``doc/notes/flow-half-period-filter.md``.
   * - F6
     - Each fine unit's step hangs on the wire load of its floating net, so
       with doubled wire loads the least overlap falls to -18, 13 and -36%
       at tt, ss and ff.
     - high
     - Each fine unit is now a 3-fin NMOS capacitor with its gate on the
       ring node and its source and drain on the unit's driver, so no net
       of the unit floats (doc/notes/dco-fine-mos-unit.md). Its step at
       3.2 GHz moved by -0.13, -0.26 and -0.01% at tt, ss and ff when
       ``wire_cap`` doubled, and the least overlap with doubled loads is
       46, 41 and 62% (whole CI runs of commits f14e8c3 and 8e77d7d and
       make wireload on each, schematic). With doubled loads the
       transistor loop holds the window for 24, 21 and 22 cycles, the
       quadrature bench finds its code at every corner, and no row met
       with the estimated loads stops being met. The larger fine step
       raised the loop gain, so the shifts were chosen again
       (doc/notes/model-gains-mos-unit.md).
     - Project row ``fine_step_wire`` (dco bench, every corner), the dco
       rows with doubled loads in ``doc/wireload.md``, and
       ``tests/test_dco_wire.py``.
   * - F7
     - In the twin at ff, lock was declared with the fine word at 31 of 32
       units, and the locked band step that followed moved the integrator
       by the ``band_step`` register's 18 units where the pair's step is
       20.6. Lock fell within 10 cycles in 7 of 16 starts.
     - high
     - Before lock the logic measures the steps of the two band pairs
       beside the chosen band and the band's lock point from the code's
       drift with the fine word held (``pair_measure``). A lock point more
       than 10.5 units (half the largest pair step) from 16 moves the band
       to that neighbour and the measure runs again about it, so both pairs
       beside the band that locks are measured; before this second measure
       a band so moved kept its far pair unmeasured and a locked step that
       way relocked (doc/notes/logic-measure-far-pair.md). A locked band
       step moves the integrator by its pair's measured step, a step to a
       pair not measured is a relock, and lock is declared only with the
       fine word inside 5 to 27 units, clear of the locked thresholds of 4
       and 28.
     - Model bench rows lock_hold (64 starts at each of 2.8, 3.2 and 3.6
       GHz and 16 at each end of the tdc_offset range, no lock falling
       within 1,000 cycles), band_step_code (locked band steps both ways)
       and lock_time. The logic bench's cases at 2.8 and 3.6 GHz at every
       corner and its locked band steps both ways, and
       ``tests/test_pair_measure.py``, ``tests/rtl/pair_measure_tb.sv``
       (moves both ways) and the lockstep case "measure moves". A 25 C ramp at ff over 125 us was
       run once outside CI (model, tests/cases parameters, -1,309 ppm/C):
       each way the first locked band step stayed inside the window, and
       the second, beyond the measured pairs, relocked by design with one
       lock drop (pending ``drift_hold``).
   * - F8
     - The pipelined filter needs four more stages, and with the old gains
       the tracking margin at G plus 20% falls to 52.8 degrees and the
       acquisition margin to 38.2 degrees.
     - high
     - The proportional path takes two added cycles and the integral path
       four (latency 3.5 and 5.5 reference cycles from the TDC sample).
       Gains: IIR 0x0010, acquisition 0x1902, tracking 0x0953. The z-domain
       model, the twin and the co-simulation carry the same latency, and
       the twin runs bit-exact with the RTL.
     - Model bench rows bandwidth, peaking and lock_time, its printed
       latencies and margins, ``tests/test_model.py``,
       ``tests/test_rtl_gains.py``, the lockstep tests of
       ``tests/test_model_logic.py``, and the loop bench rows lock_typical,
       lock, spur and model_agreement.
   * - F9
     - A lock lost while tracking never relocks, and a reference step of
       0.5% at ff ends in band_fail after the acquisition timeout.
     - medium
     - A lost lock, a band step to a pair not measured, or the 1,024-cycle
       timeout sends the sequencer back to the frequency gear with band
       steps allowed, and it measures the pairs and relocks without a
       reset. The step count restarts at every lock, and ``band_fail``
       follows only a ratio count outside 31 to 33, an end band held at
       its rail, or a fourth band step before a lock. So that a reference
       beyond the fast end reaches the rail, the frequency gear drops a
       count difference that jumps more than 12 from the one before, which
       is how a wrap reads where a period spans fewer codes than the chain
       (doc/notes/logic-frequency-gear-wrap-limit.md), and after a search
       that ends in an end band on the outer side of the target it starts
       from that band's outer rail, so a reference beyond either end holds
       the word on the rail (doc/notes/logic-end-band-rail-start.md).
     - Model bench row relock_time (reference steps of 0.5 and 2% both
       ways and a jump of half a period, four starts each), the drift
       ramps of drift_hold, and the logic bench's reference-step,
       ``phase_jump`` and beyond-range cases (0.5, 1 and 2% at ff).
   * - F10
     - The layout fault ran only at a release, because the flow took 10.6
       minutes.
     - medium
     - The fault is planted in CI like the other three. Cell padding,
       layer adjustments and reused pin access took a quarter off the flow
       of the unpipelined logic. The filter in velocity form, with staged
       shifters and Brent-Kung adders, took the logic from 7,000 to 4,840
       cells in synthesis, and one shared tie cell of each kind took the
       routed logic to 5,415 cells. The flow still takes 12 to 14 minutes
       and about 30 CPU minutes, but the other benches now leave room for
       it (F12).
     - The faults check of the whole CI run of commit 3532228, where the
       fault failed ``hold_slack_fast`` with -12.7 ps and
       ``hold_slack_slow`` with -15.4 ps in 737 s. The flow's own time is
       pending, ``flow_run_time``. ``doc/notes/flow-run-time.md``,
       ``doc/notes/logic-filter-size.md``.
   * - F11
     - ``tdc_offset`` accepts offsets with which the loop cannot lock (28 at
       ss).
     - low
     - ``tdc_offset`` accepts 4 to 20 and refuses the rest. In the twin at
       the fitted parameters, 24 and above end in band_fail at ss, and 2
       lets a lock fall at tt and ff. ``band_step`` accepts 8 to 24 units,
       since a larger step would land past the opposite locked threshold.
     - The model bench's lock survey at offsets 4 and 20 (row lock_hold
       and lock_time), the logic bench's cases at both ends at every
       corner and its refused writes of 3 and 21.
   * - F12
     - The whole CI took about 90 minutes and 494 CPU minutes on a busy
       8-core machine.
     - medium
     - Less work, not less checking. The resampler bench is loaded by the
       TDC's Late distribution and latches without the delay chain (16.4
       to 2.0 CPU minutes at tt with the same figures), the dco bench runs
       only the bands whose figures a row reads and the carries the review
       cites (17.6 to 5.3 CPU minutes at tt), the transistor loop runs at a
       3 ps maximum step, which kept the ring within 0.058% and the TDC
       within one code of 1 ps at every corner (4 ps put the ring 0.106%
       slow at tt), and every command bench prints ``cpu_minutes``. The
       loop deck keeps ngspice's default trtol of 7 for its XSPICE devices,
       with the same codes and the ring within 0.052% of 1 ps (32.8 to 25.2
       CPU minutes at tt). The tdc and early replica benches let the
       truncation error set the step with chgtol near a tap's charge (21.2
       to 9.5 and 5.0 to 4.2 CPU minutes at tt, every code the same). A
       bench that runs alone, such as a planted fault's, takes the idle
       cores (``JUJUBE_JOBS=free``). The ring, loop, tdc and early replica
       decks converge to 0.1 mV rather than 1 uV (vntol), the same codes
       with about a tenth fewer iterations in the ring decks. Each bench runs
       its own phase detector and ring fits: a cache that copied them
       between benches was taken out, and the power bench integrates two
       locked periods after one settling period instead of four after two.
       The loop's phase step is aimed at 9 codes, the prescaler and resampler decks
       run shorter or by charge, and the model bench's kick, ring, drift
       and wrap runs stop sooner with the same figures.
     - ``doc/notes/resampler-tdc-load.md``, ``doc/notes/dco-bench-time.md``,
       ``doc/notes/loop-step-check.md``, ``doc/notes/tdc-bench-time.md``,
       ``doc/notes/early-replica-bench-time.md``,
       ``doc/notes/shared-fit-runs.md``,
       ``doc/notes/prescaler-bench-time.md``,
       ``doc/notes/resampler-bench-time.md``,
       ``doc/notes/model-bench-time.md`` and the CI time in the README. The
       whole CI of commit 3532228 took 40.5 minutes and 230.5 CPU minutes
       in a clean clone with all four faults, against 43.2 minutes and 265
       CPU minutes with three at commit 200a6a9, and the ff loop bench took
       23.3 minutes. A release run of the same benches and faults took
       254.7 CPU minutes on the same machine, so the CPU limit holds with
       little margin (pending ``ci_cpu_margin``). The whole CI of commit
       708c257, with every fit run by its own bench, took 25.7 minutes and
       147.3 CPU minutes in a clean clone on an 8-core Intel Xeon at
       2.60 GHz (the host of the earlier runs was not recorded), and the ff
       loop bench took 15.9 minutes. The same work differs by about two
       times between hosts, so the 30-minute aim stays pending,
       ``ci_time_aim``.
   * - P1
     - The analog top placed no prescaler, so ``count_clk`` had no driver
       and a search from reset counted nothing.
     - high
     - The prescaler counts the buffer of ph4, with ``presc_en`` and
       ``count_clk`` as top ports.
     - ``tests/test_top.py`` and rows ``top_count_*``.
   * - P2
     - A preset start half a ring period off declared lock before its
       overshoot, which then reached the window's edge.
     - high
     - Every lock, a preset start's too, waits for the ratio count.
     - Row ``preset_hold`` and ``make loop-far``.
