Design review
=============

The plan was reviewed before it was built, by reviewers who had only the specification and the plan, and
again in a second review of the plan against the specification. Each finding below gives the case that
failed, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet
names its step of the build order, and its row in ``signoff/pending`` carries the rule.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Recovery of sg13g2_dfrbp_1 at RESET_B 0.0186 ns and CLK 2.5074 ns changes sign over the sweep
       (-30 ps at 1.2 V, +45 ns at 0.4 V), and eqs. 11 and 12 keep one sign. Values near zero blew up the
       relative error.
     - serious
     - Each entry fitted as v0 plus the slew term, the limit applied to their sum. Errors taken against the
       larger of 5% and the floor.
     - Step 7 (``recoverfit-plan:supply_sweep``). The bound with its floor is built:
       ``tests/test_search.py`` (accuracy bound just past the crossover). In run tt-20261221T064746Z this entry
       measured -27.3 ps under the margin criterion and -31.5 ps under pass-fail
       (``reports/criteria_sg13g2_dfrbp_1_tt.md``).
   * - R2
     - One offset definition gave removal +102 ps where Liberty means -103 ps.
     - serious
     - Recovery is t(related) minus t(constrained), removal t(constrained) minus t(related).
     - ``tests/test_runs.py::test_constraint_signs`` against the signs of the kit's tables at two entries.
   * - R3
     - Minimum pulse width with clipped triangles measured the input threshold (836 ps against 4.138 ns).
     - serious
     - Full-swing trapezoids, bisection of the flat top from zero, the full ramp as a slew-limited entry.
     - ``tests/test_pulse.py``: every generated pulse reaches both rails at its requested 50% width, the
       pulse with no flat top is s / 0.6 wide, and ngspice measures that stimulus at s / 0.6 with the index
       slew on both edges.
   * - R4
     - The near-threshold form fitted above the boundary still passed the held-out check (2.1%).
     - serious
     - A synthetic eq. 12 test and a hand evaluation of eq. 12 at one entry above the boundary.
     - Step 7 (``recoverfit-plan:fault_fit_form``).
   * - R5
     - The boundary search could not reach 0.6 V and favoured its lowest candidate.
     - serious
     - Supplies from 0.35 V, midpoint candidates, leave-one-out scoring, a flag at either end.
     - Step 7 (``recoverfit-plan:supply_sweep``).
   * - R6
     - A stale cache entry survived a retuned corner or a resized transistor.
     - serious
     - The key hashes the deck with every file it reads, recursively, the CDL, the OSDI files,
       ``.spiceinit``, ngspice's version and the record schema.
     - ``tests/test_cache.py::test_key_follows_inner_include``, ``::test_key_follows_kit_file``,
       ``tests/test_runs.py::test_second_run_from_cache`` (an edited netlist changes the key).
   * - R7
     - ngspice runs two OpenMP threads whatever OMP_NUM_THREADS says, 19 times slower with two workers on
       two cores.
     - serious
     - ``set num_threads=1`` in the ``.control`` block of the deck template.
     - ``tests/test_runs.py::test_one_thread_a_run`` (CPU time at most 1.3 times wall time).
   * - R8
     - The CI budget did not close (13 to 37 minutes where 8 were planned).
     - serious
     - Warm brackets and the stop rule on the accuracy bound, CI sized from measured runs.
     - CI prints its ngspice runs, CPU seconds per run and its minutes (``.ci/run``).
   * - R9
     - The full sweep took 5 to 19 hours, and waveforms in the cache 14 to 50 GB.
     - serious
     - The cache holds measurement records, the sweep resumes from the cache and states its cost.
     - Records are built (``tests/test_spice_record.py``). The sweep is step 7 and its cost step 9
       (``recoverfit-plan:run_cost``).
   * - R10
     - CI could not write a complete generated Liberty afresh.
     - serious
     - The fit file of the full run is committed and CI generates from it.
     - Step 8 (``recoverfit-plan:generator``).
   * - R11
     - With D at the reset level recovery and removal pass at every offset.
     - minor
     - D is held opposite to the forced level, and the bench captures that level before it asserts the pin.
     - The fault ``reset_level_inverted`` fails on the measured voltage of Q.
   * - R12
     - The generator extrapolated to 0.30 V 18.6% high.
     - minor
     - A supply outside 0.35 V to 1.20 V is refused.
     - Step 8 (``recoverfit-plan:generator``).
   * - R13
     - A release of SET_B and RESET_B together had no check.
     - minor
     - The pair is characterised with the scan flip-flop, from both starting states.
     - ``tests/test_scan.py::test_release_order``, ``::test_both_asserted_against_the_ff_group`` and
       ``::test_non_seq_inside_and_outside``; ``tests/test_bench_state.py::test_both_pins_released_from_each_start``.

Findings of the second review
-----------------------------

The second review's cases were each tried with the shortest simulation that shows them, at tt and 1.2 V
unless stated. The three that held are listed here with the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The pulse width of RESET_B was to be searched at one clock level. The pulse that clears
       sg13g2_dfrbp_1 after a capture of 1 at 0.0186 ns measured 88.4 ps with CLK low and 98.1 ps with
       CLK high (``tests/cases/review/reset_pulse_clock_level.py``, 28 runs), 11% apart.
     - serious
     - Search every asynchronous pulse width with the clock low and with the clock high after a capture
       of the opposite value, and write the larger.
     - ``tests/test_pulse.py`` (the side states of a flip-flop, the widest picked in both orders, and the
       RESET_B width with CLK high confirmed by a run just inside and one just outside). In run tt-20261221T024654Z the
       widths were 89.3 ps and 98.1 ps, and 98.1 ps was written.
   * - S3
     - The generator read the fit error at the fit supplies only, so an arc that missed at a held-out
       supply would still be written.
     - serious
     - Each arc stores its worst held-out error beside its coefficients, and the generator leaves out an
       arc whose error is missing or above its limit.
     - Step 8 (``recoverfit-plan:generator``).
   * - S4
     - Candidate boundaries on either side of a held-out supply tie, and the tie rule makes eq. 12
       extrapolate into the gap: the plan's own coefficients (d = 0.431, e = 2.08, f = 0.0857) give
       3.94 ns at 0.55 V against 3.3 ns measured, 19% high.
     - serious
     - Fit the supplies on both sides of a candidate boundary in both regions, and keep d below the lowest
       supply included.
     - Step 7 (``recoverfit-plan:supply_sweep``).

The review's second case, that the delays of the support cells change sign over the sweep, did not hold.
sg13g2_inv_1 at an input slew of 2.5074 ns and 0.001 pF measured +145 ps at 1.2 V, +605 ps at 0.8 V,
+1.37 ns at 0.6 V and +4.19 ns at 0.4 V with its output falling, and +103 ps to +3.20 ns with its output
rising. sg13g2_nand2_1 and sg13g2_nor2_1 stayed positive on both edges at the same points
(``tests/cases/review/gate_delay_sign.sp``). Step 6 measures these arcs at every supply.

Findings of the review of step 1
--------------------------------

Step 1 was examined again after it landed, with runs of its own. The margin figures below are from run
tt-20261221T005954Z (``reports/criteria_sg13g2_dfrbp_1_tt.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The margin criteria judged Q only. At tt, 1.2 V and entry (0, 0) of recovery the relaxed
       clock-to-output is 176.0 ps on Q and 127.9 ps on Q_N. The written 128.1 ps pushed Q out by 9.97% and
       Q_N by 12.8%, so the table was 5.7 ps short on Q_N. Entry (3, 0) was 8.5 ps short.
     - serious
     - Every output gets its own relaxed delay, and an entry passes only when every output meets the
       pushout limit (recovery) or the glitch limit (removal) and ends at its level (pass-fail). The results
       and the criteria report name the outputs that bound each entry. Entry (0, 0) is now 133.8 ps and
       entry (3, 0) 617.5 ps, both bound by Q_N.
     - ``tests/test_criteria.py`` (Q passes and Q_N fails and the reverse, each output's own relaxed delay,
       the binding output named from synthetic boundaries in both orders);
       ``tests/test_hand_checks.py::test_recovery_margin_inside_and_outside_on_binding_output``.
   * - V2
     - ``test_accuracy_bound_crossover`` could not fail. ``pytest.approx`` allows 1e-12 absolute by default,
       which is 1 ps on a value in seconds, so dropping ``abs()`` from ``accuracy_bound`` or writing
       ``0.04 * abs(value)`` passed every test outside the ngspice ones.
     - serious
     - Every ``approx`` on a time, capacitance or charge in SI units has an absolute tolerance at the scale
       of the quantity.
     - Both mutations, applied to a copy, fail ``tests/test_search.py::test_accuracy_bound_crossover``;
       the second also fails four cases of ``tests/test_grid.py::test_error_bound`` and two of
       ``tests/test_criteria.py::test_disagreement_just_past_bound``.
   * - V3
     - Falling input edges used the rising slew thresholds, and a measured output transition was not
       divided by ``slew_derate_from_library``. The kit's header (derate 1, 20% and 80% both ways) hides
       both, and another header would not.
     - minor
     - The edge direction chooses the thresholds of the ramp, and a transition is divided by the derate.
       A header whose input thresholds are not 50% is refused.
     - ``tests/test_thresholds.py`` (derate 0.5, 10% to 90% rising and 30% to 70% falling, against a hand
       calculation).
   * - V4
     - ``doc/method.rst`` gave the largest time step as a fiftieth of the run, where the deck uses
       tstop / 200.
     - minor
     - The document follows the deck.
     - Read against ``recoverfit/arcs/bench.py``.
   * - V5
     - Bad input ended in a traceback or a misleading message: ``vdd = "high"``, ``pushout_pct = "ten"``
       (after the first run), ``pushout_pct = -10`` ("nothing passes up to 7.78e-10 s" after 195 runs in the review's own run), a
       negative slew or load, ngspice not on PATH, ``WORKERS=0``, a read-only build folder (with a second
       error chained from its cleanup), and a cell with no section that did not name ``configs/cells.toml``.
       A failed ngspice run quoted its memory statistics.
     - minor
     - Both configuration files are checked whole before the kit stage or any run, and every bad key is
       listed in one line that names the file. The tool, the worker count and an unwritable folder each get
       one line. A failed run quotes ngspice's own error line, and an unreadable cache entry is counted,
       rerun and reported.
     - ``tests/test_config.py``, ``tests/test_environment.py`` (each case, with no ngspice run started where
       the input is refused).
   * - V6
     - ``make library`` printed one line in 5.7 minutes. ``pip install .`` ran a stale copy after a source
       edit. ``make check-entry`` ignored ROW.
     - minor
     - One line per finished table (a live line on a terminal) with searches, tables, runs and minutes; an
       editable install; ROW, COLUMN, KIND and CELL passed by make.
     - CI's log of ``make library``; ``tests/test_environment.py``.

Cases met while building steps 2 to 4
-------------------------------------

These cases came up where the plan did not fit a cell, and each changed how a bench or the writer works.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - Hold of a latch under the pushout criterion: the open latch already shows the old level when the gate
       closes, so no output edge follows the closing edge and every trial would fail the margin.
     - serious
     - A latch's hold takes the glitch criterion of removal (Q never 10% of VDD from the old level).
     - ``tests/test_latch.py::test_data_plan_of_a_latch``; signoff's arcs check of the committed library.
   * - W2
     - A latch's library without the release of RESET_B through the open latch leaves that path untimed
       (signoff noted "RESET_B rise to Q rise" as left out of both latches).
     - minor
     - The arc is written as the kit's sg13g2_dllrq_1 writes it, timing_type preset with a positive_unate
       sense.
     - ``tests/test_liberty.py::test_latch_arcs``; signoff's liberty and arcs checks.
   * - W3
     - A scan-mode bench that drove the wrong data pin would pass where both data pins carry the same level.
     - serious
     - The data pin of the other mode is held opposite to the level that a pass stores, in recovery, removal,
       setup and hold alike.
     - ``tests/test_scan.py::test_wrong_data_pin_changes_the_outcome`` (a behavioural flip-flop on the
       stimulus passes, and fails with the two pins exchanged).

Findings of the review of steps 2 to 4
--------------------------------------

Steps 2 to 4 were examined again after they landed, with independent decks written from the kit CDL, and a new
user's run fed the project bad input on copies. The faults below were found, and each is repaired at its cause.
The figures of the repaired benches are from run tt-20261221T064746Z to tt-20261221T073851Z.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The constraint and pulse benches drove no load on the outputs. On sg13g2_dllrq_1, recovery at (0, 0),
       the relaxed release-to-Q delay was 72.0 ps unloaded and the margin -11.0 ps, where an independent deck
       with 0.001 pF on Q gave 79.35 ps and -20.46 ps.
     - serious
     - Every output of these benches drives the smallest load of the delay template, read from the header. With
       it the bench measures a relaxed delay of 77.7 ps and, after a capture, a margin of -11.0 ps (pass-fail
       -37.4 ps); from the operating point the margin is -0.2 ps, which is written. The 1.7 ps between the two
       relaxed delays is not explained, and on this bench's own curve the Q delay reaches the independent deck's
       limit (87.3 ps) at about -17 ps, not -20.46 ps.
     - ``tests/test_bench_state.py::test_constraint_and_pulse_decks_load_every_output`` and
       ``::test_load_read_from_the_delay_template``; run tt-20261221T070910Z.
   * - X2
     - The benches took only the history of a capture followed by a reset. An internal node keeps its charge
       under reset, so sg13g2_sdfbbp_1 held in reset from the operating point needs 42.2 ps of RESET_B recovery
       at (0, 0) in mode !SCE, against 37.0 ps in the table.
     - serious
     - Recovery, removal and the release of both pins take the worse of two starting states (from the operating
       point and after a capture of the other state), and the report names the one that bound. The nodes
       are net7, net15 and net13 (``doc/method.rst``).
     - ``tests/test_bench_state.py`` (the decks of both starts, the inside and outside runs from the operating
       point), ``tests/test_scan.py::test_table_takes_the_worse_side_state`` (the worse start in both orders),
       ``tests/cases/review/start_state_nodes.py``; run tt-20261221T073851Z.
   * - X3
     - The pass rule of the SET_B pulse width was never exercised: ``forced`` returning 0 passed every test,
       and a search then stopped slew-limited at 31.0 ps.
     - serious
     - SET_B is searched in the pulse-width test, and a unit case fails a record with Q left at 0.
     - ``tests/test_pulse.py::test_pulse_width_inside_and_outside`` (SET_B with CLK low and high) and
       ``::test_asynchronous_pulse_judged_by_the_state_it_forces``.
   * - X4
     - The worst-case picks that feed the Liberty were never run by a test, because ``characterise()`` is
       replaced by a fake: the widest pulse side, the slower scan mode, the larger SCE level could each be taken
       as the first with every test passing.
     - serious
     - Each pick is tested through the function that writes its table with a stub bench, the worse value first
       in one case and second in the other, and pass-fail is given the opposite order to margin.
     - ``tests/test_pulse.py::test_pulse_table_takes_the_widest_side``,
       ``tests/test_pick.py::test_slower_scan_mode_written``,
       ``tests/test_scan.py::test_table_takes_the_worse_side_state`` and ``::test_worst_of_sides_in_both_orders``.
   * - X5
     - A random mutation score (seed 20261221, 40 one-token mutations) left three survivors that change a
       written value: the next state of a clock pulse from a stored 1, the clock level of an asynchronous pulse,
       and the first clock rise of the delay bench moved onto the release of the clear.
     - minor
     - A test for each, and one for the first upward step of the margin search.
     - ``tests/test_pulse.py::test_clock_pulse_searched_from_either_state``,
       ``::test_clock_held_through_an_asynchronous_pulse``,
       ``tests/test_criteria.py::test_first_clock_rise_a_step_after_the_release`` and
       ``::test_margin_found_far_above_pass_fail``.
   * - X6
     - ``tests/faults/reset_level_inverted.patch`` no longer applied cleanly.
     - minor
     - Regenerated against the present source.
     - ``tests/test_faults.py`` (every patch applies with ``git apply --check`` and says what it is).
   * - X7
     - Every criteria report described the margin as a pushout from the clock for recovery, setup and hold,
       which is wrong for a latch.
     - minor
     - Each constraint record stores its criterion and the pin its pushout is taken from, and the report
       prints it per table.
     - ``tests/test_bench_state.py::test_criterion_of_each_table`` and
       ``::test_report_states_each_table_criterion``.
   * - X8
     - ``doc/method.rst`` said that tau of a corner is sg13g2_dfrbp_1's clock-to-Q.
     - minor
     - The document follows the code: each cell measures its own.
     - Read against ``recoverfit/characterise.py``.
   * - X9
     - R13 pointed at a pending row that is gone, and R1 quoted figures that its report no longer held.
     - minor
     - Both rows name the present tests and run.
     - This table.
   * - X10
     - The listed miss of the latch hold sign was printed by pytest only.
     - minor
     - It stands in ``signoff/pending`` as a ``recoverfit-miss`` row with its measured values.
     - ``tests/test_pending.py``; CI prints the list.
   * - X11
     - Two characterisations started at once on one build folder shared ``build/runs/w00``: both tau searches
       failed and retried, and the latch run read the flip-flop's raw file.
     - serious
     - A characterisation holds an exclusive lock on its build folder, and a second one is refused in one line
       that names the holder.
     - ``tests/test_stages.py::test_second_characterisation_refused`` and ``::test_two_at_once_one_refused``.
   * - X12
     - ``make sample`` wrote the one-cell sample over the library of every cell.
     - serious
     - The sample is ``build/liberty/tt/sample/recoverfit_sg13g2_tt_sample.lib``, and signoff's configuration
       follows it.
     - ``tests/test_stages.py::test_sample_beside_the_library`` and ``::test_signoff_judges_the_sample_library``.
   * - X13
     - A truncated ``build/kit.json`` or results file ended in a traceback, and a cache entry that was JSON but
       not a record in ``KeyError: 'marks'``.
     - minor
     - One line names the file and the stage to run again; an entry that is not a whole record is counted and
       rerun.
     - ``tests/test_stages.py::test_damaged_results_named`` and ``::test_cut_kit_record_named``,
       ``tests/test_cache.py::test_unreadable_entry_is_a_miss``,
       ``tests/test_environment.py::test_unreadable_entry_rerun``.
   * - X14
     - ``vdd = 5`` and ``temp = -300`` were accepted, and a long run lost its 18.6 ps edges to seven-digit PWL
       times.
     - serious
     - A supply outside 0.35 V to 1.65 V or a temperature outside -40 C to 125 C is refused, and PWL times
       keep every interval within 1% of its length.
     - ``tests/test_config.py::test_corner_outside_the_kit_range`` (just past each end),
       ``tests/test_stimulus.py::test_long_run_keeps_every_point``.
   * - X15
     - With the scan table removed, sg13g2_sdfbbp_1 ran with 10 tables instead of 22, while its next_state still
       named SCE and SCD.
     - serious
     - Every variable of next_state, clocked_on, clear, preset, enable and data_in must be a pin with that role.
     - ``tests/test_config.py::test_storage_variable_without_its_role`` and
       ``::test_latch_variable_without_its_role``.
   * - X16
     - With only ``build/results/tt`` read-only, the check passed, the cell simulated, and then the write failed.
     - minor
     - The folders that the stage will write are checked before any run.
     - ``tests/test_environment.py::test_results_of_the_corner_read_only`` and
       ``::test_liberty_folder_read_only_before_any_run``.
   * - X17
     - ``make check-entry`` on a kit cell that is not configured said "cells not confirmed in the kit".
     - minor
     - It says that ``configs/cells.toml`` has no such cell.
     - ``tests/test_environment.py::test_check_entry_kit_cell_not_configured``.
   * - X18
     - Into a pipe nothing appeared for over five minutes.
     - minor
     - Every line is flushed, and away from a terminal a progress line is printed at least once a minute.
     - ``tests/test_stages.py::test_lines_flushed_into_a_pipe`` and ``::test_progress_line_while_nothing_finishes``.
   * - X19
     - The files in ``liberty/cells/`` were cell groups without a header, which no tool reads alone, and the scan
       flip-flop had no test_cell group.
     - minor
     - Each is a complete library of one cell, and sg13g2_sdfbbp_1 carries a test_cell with the non-scan ff and
       the signal types of its scan pins.
     - ``tests/test_liberty.py::test_each_cell_alone_is_a_whole_library`` and ``::test_scan_cell_for_test_tools``;
       signoff's liberty check of the committed library.
   * - X20
     - The README did not say that ``PDK_ROOT`` must be exported, nor on what machine its times were taken.
     - minor
     - Both are stated.
     - The README.
   * - X21
     - The kit's four constraint points, read bilinearly: removal of sg13g2_dfrbp_1 at (0.0186, 0.2) ns -77.7 ps,
       searched -65.1 ps.
     - serious
     - Per-table grids from slew sweeps, bounded where each table is smallest; points added where the centre study
       missed.
     - ``tests/test_constraint_between.py``; ``reports/constraint_grid_*``.
   * - X22
     - Setup and hold from one history. From another, hold of D falling of sg13g2_dlhrq_1 at (0.0186,
       0.0186) ns needs -39.8 ps against -44.8 ps.
     - serious
     - Each entry also from the other history, the worse written.
     - ``tests/test_histories.py``; runs tt-20261222T225047Z to tt-20261222T233338Z.

Findings of the review of the run-cost plan
-------------------------------------------

These are the findings C1 to C5 of the design review of the run-cost plan, with the fix as built. Each row names
the tests or the measurement runs (``doc/method.rst``, Run cost) that exercise the fix. The goals of C1 are not
met, and their figures stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The aim of 0.45 CPU hours a corner was out of reach, and a whole entry predicted by the ratio of tau
       misses the bound once tau changes by 3%, because the slew part stays in ns (recovery of sg13g2_dfrbp_1 at
       RESET_B 0.0186 ns and CLK 2.5074 ns is -30 ps at tt, of which -132 ps is slew part).
     - serious
     - Only v0 is scaled by tau. The slew part carried unscaled then missed by 54 ps at the median at ss_1p08
       (run ss_1p08-20261221T140123Z), so every other entry is predicted from this corner's own finished
       neighbours with the seed's differences (``doc/method.rst``, Run cost). The runs and CPU hours are
       measured at tt and at the seeded ss_1p08, and the CPU of a run at 0.6 V and 0.35 V. A pruned side state
       carries its lead forward.
     - ``tests/test_search.py::test_seeded_prediction_by_hand``, ``tests/test_predict.py``; the measurement
       table in ``doc/method.rst``; ``reports/run_cost_sg13g2_dfrbp_1.md``; the missed goals in
       ``signoff/pending``.
   * - C2
     - A trial that stops early inside a multi-trial deck would read as a removal pass, because Q stays at the
       reset level and the exit status of the process cannot name the trial.
     - serious
     - A marker is echoed after each completed trial, each trial's raw file must reach its own tstop, and a
       trial that fails either check is run again alone.
     - ``tests/test_trials.py::test_trial_cut_short_rerun_alone`` (the middle trial of three stops at half its
       tstop and is run again alone).
   * - C3
     - Trials had no cache key of their own, and alter settings carried over from one trial to the next.
     - serious
     - Every trial sets every source that any trial of the deck alters, a trial's key is the key of its own
       one-trial deck, and each record is cached as soon as its raw file is read.
     - ``tests/test_trials.py::test_trial_alone_and_after_another``, ``::test_merged_trials_match_single_runs``
       and ``::test_merge_alters_every_changed_source``.
   * - C4
     - Runs on one dask worker shared a folder, and a worker with another ngspice build would store results
       under the client's key.
     - serious
     - Each run on a cluster gets a folder named by its key, removed after its record is written, and each worker
       computes the tool part of the key itself; a worker whose part differs is refused.
     - ``tests/test_cluster.py::test_cluster_gives_the_local_results`` (one worker of two threads, equal to the
       local pool to the last digit, no run folder left) and ``::test_worker_with_another_tool_part_refused``.
   * - C5
     - Scope and order: the operating-point start leaves a reset pulse nothing to change; the order of the first
       brackets differed between two sections of the plan; the worst of two starts and the pruning decision are
       worst-case picks.
     - minor
     - The operating-point start is used for recovery, removal and the non-sequential pair only; the seed comes
       first, then the neighbours; both picks are tested on unequal values in both orders.
     - ``tests/test_scan.py::test_table_takes_the_worse_side_state``; ``tests/test_prune.py::test_leads_in_both_orders``,
       ``::test_failed_run_at_the_binding_values_falls_back`` and ``::test_worst_of_sides_ignores_pruned_sides``.

Findings of the review of step 5
--------------------------------

Step 5 and the repairs of steps 2 to 4 were examined again after they landed, with independent decks written from
the kit CDL and a random mutation score. Each fault below is repaired at its cause. No limit and no criterion was
changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A margin entry whose output delay approaches its limit slowly moves far for a small change of its reference,
       and nothing reported it. sg13g2_dllrq_1 recovery at (0, 0) from the operating point has a slope of about
       0.13 ps a ps at its boundary, and an independent deck whose relaxed delay was 2% larger put it 20 ps lower,
       while pass-fail agreed within 2 ps. The 1.7 ps between the two relaxed delays was not explained (X1).
     - serious
     - Every margin entry records the slope of its measure across its final bracket and the move of its
       boundary for a 1% move of the limit; an entry whose estimate comes within half its bound is searched again
       with the limit moved, and one whose move exceeds its bound is marked ill-conditioned and counted in the
       criteria report. The two relaxed delays differ because net116 floats under reset and charges slowly, so
       it depends on how long the latch was open before the release (``doc/method.rst``).
     - ``tests/test_conditioning.py`` (the estimate against a hand calculation, both decisions just past their limits, a linear
       synthetic pushout searched again, the binding side's conditioning in both orders, the report's counts),
       ``tests/test_latch.py::test_latch_recovery_move_for_a_moved_limit`` (the estimate against the search with
       the moved limit, and that against a run inside and one outside), ``tests/cases/review/relaxed_delay_latch.py``
       (131 runs); the criteria reports of runs tt-20261221T191720Z to tt-20261221T191739Z, in which 53 of 800
       margin entries are ill-conditioned and the entry of this case moves 4.6 ps, inside its 5 ps bound.
   * - F2
     - The pushout measure was not monotone at the stop width: the delay of Q in setup of D falling of
       sg13g2_dfrbpq_1 at (1, 3) jumped 0.74 ps between offsets 0.05 ps apart, so a search could end in a passing
       pocket, and ``doc/method.rst`` gave the entry's move between two runs a reason that a monotone measure cannot
       give.
     - serious
     - The cause is numerical: ngspice's chgtol of 1e-14 C exceeds the charge of the cell's inner nodes, so the
       truncation error test did not act on them and the step grew to tstop / 200 (72 ps) on the 4.18 ns clock
       ramp. chgtol is 1e-16 C in the characterisation and in signoff's ``[spice]`` table, and the document is
       corrected.
     - ``tests/cases/method/pushout_scan.py`` (``reports/pushout_scan_sg13g2_dfrbpq_1.md``: 81 offsets in steps of
       0.05 ps, largest change between consecutive steps 1.967 ps before and 0.055 ps after),
       ``tests/test_setup_hold.py::test_pushout_smooth_in_small_steps``, which fails with the old options.
   * - F3
     - sg13g2_dfrbp_2 was characterised on the load grid of the _1 cells (to 0.3 pF), where the kit characterises
       this double-drive cell to 0.6 pF.
     - serious
     - The kit stage reads each cell's own load index from its output tables in the kit's Liberty (the index
       only), the configuration adds points for each cell, and the writer writes each cell on its own grid with
       its own max_capacitance. sg13g2_dfrbp_2 takes 0.0122 and 0.0234 pF added to the kit's 0.001 to 0.6 pF.
     - ``tests/test_kit.py``, ``tests/test_liberty.py`` (two cells on two grids), ``tests/test_grid.py``;
       ``reports/grid_sg13g2_dfrbp_2_tt.md`` (7 of 432 centres beyond the bound on the kit's index in run
       tt-20261221T174344Z, none of 576 with the added points).
   * - F4
     - No output max_transition and no default_max_transition were written, so OpenSTA reported nothing for a
       6.04 ns output slew on a 1.5 pF load.
     - minor
     - Both are written from the largest slew of the delay template.
     - ``tests/test_max_slew.py`` (OpenSTA reports the violation with the attributes and none without them).
   * - F5
     - The minimum pulse width between grid points was far from a direct search: at a clock slew of 0.1 ns
       OpenSTA interpolated 0.249 ns, about 80 ps above the larger of the intrinsic width and s / 0.6, because
       the kink where a pulse becomes slew-limited lies between the first two points of the kit's index.
     - serious
     - check-entry searches a pulse width at a slew between the grid points against the linear lookup, and the
       pulse width index of every cell at every corner takes 0.05, 0.06, 0.075, 0.085, 0.105, 0.125 and 0.175 ns
       beside the kit's points, chosen from a sweep of every cell at tt and of sg13g2_dfrbp_1 at ss_1p08. At
       0.1 ns the lookup of sg13g2_dfrbp_1 moved from 57 to 81 ps above a direct search to within 2.4 ps.
     - ``tests/test_criteria.py`` (the off-grid comparison against a hand calculation, slews just outside the index refused),
       ``tests/test_grid.py`` and ``tests/test_liberty.py`` (the pulse template); ``tests/cases/method/pulse_sweep.py``
       (``reports/pulse_sweep.md``); ``recoverfit pulse-grid`` (``reports/pulse_grid_*``: none of the midpoints of
       the six cells at tt, nor of sg13g2_dfrbp_1 at ss_1p08, beyond the bound).
   * - F6
     - ``ConstraintBench.passes_at`` and ``NonSeqBench.passes_at`` never ran on a real bench, so skipping the
       margin, judging it at the pass-fail value, a non-sequential check that always passes and a relaxed delay
       of the other start survived the suite.
     - serious
     - ngspice tests of a pruned side state of sg13g2_dfrbp_1 recovery at (0, 0), with the seed naming the right
       and the wrong start, and of the release of both pins of sg13g2_sdfbbp_1 at one value inside and one outside.
     - ``tests/test_prune.py::test_seed_naming_the_binding_start_prunes_the_other``,
       ``::test_seed_naming_the_wrong_start_falls_back_to_its_full_search``,
       ``::test_check_at_the_binding_values_judges_both_criteria_from_its_own_start``,
       ``tests/test_scan.py::test_non_seq_check_at_given_values``; each of the four faults, applied to a copy,
       fails one of them.
   * - F7
     - No test checked that a merged trial is cached under its own key and read with its own probes, or that a
       margin searched from the operating point uses that start's relaxed delay.
     - serious
     - A test for each.
     - ``tests/test_trials.py::test_each_merged_trial_cached_under_its_own_key``,
       ``::test_each_merged_trial_read_with_its_own_probes``,
       ``tests/test_bench_state.py::test_margin_from_the_operating_point_takes_its_own_relaxed_run``.
   * - F8
     - A random mutation score (seed 20261222, 40 one-token mutations, a score and not a gate) left survivors:
       a two-word line of ngspice's output taken as a trial marker, a pushout measure withheld from the secant, a
       seeded prediction without the neighbour it needs, the run folder when none is given, and an entry exactly
       at one tenth in ``recoverfit compare``.
     - minor
     - A failing test for each, and one for a bracket exactly one stop width wide, whose ``<`` against ``<=``
       changes a written value.
     - ``tests/test_trials.py::test_two_word_lines_of_ngspice_are_not_trial_markers`` and
       ``::test_run_folder_is_the_runner_own_unless_one_is_given`` (a stand-in ngspice,
       ``tests/cases/runner/fake_ngspice.py``), ``tests/test_criteria.py::test_pushout_trial_with_an_output_left_unswitched_has_no_measure``,
       ``tests/test_predict.py::test_seeded_edge_entry_without_the_seed_entry_two_before``,
       ``tests/test_compare.py::test_entry_exactly_one_tenth_away_is_not_beyond``,
       ``tests/test_search.py::test_bracket_exactly_one_stop_width_wide_is_halved_once_more``,
       ``tests/test_pulse.py::test_pulse_follows_the_settled_preparation_and_the_state_check``.
   * - F9
     - CPU seconds were over-counted on a dask worker, because the children of every thread of the process were
       counted: four threads with one run each summed to 9.47 CPU s where the children used 3.84.
     - minor
     - Each ngspice child is reaped with ``os.wait4``, and its own CPU time is the run's.
     - ``tests/test_runs.py::test_runs_in_threads_count_their_own_cpu`` (four runs in four threads against the
       process's own children total) and ``::test_cpu_of_another_threads_child_not_counted``, both of which fail
       on the old method.
   * - F10
     - The secant search stopped silently at its trial limit: a steep cubic measure ended with a bracket of 5.15 ps
       against a stop width of 0.5 ps, and a measure flat on its passing side wrote a value 0.27 ps above its
       boundary.
     - serious
     - A secant bracket still open after its steps is closed by halving, and a bisection still wider than its stop
       width after its halvings is an error that names the entry.
     - ``tests/test_search.py::test_secant_closed_by_halving``, ``::test_bisect_limit``, ``::test_secant_limit``
       and ``::test_secant_trials_unchanged`` (the trials of searches that close normally are those of the old
       code).
   * - F11
     - A user's OpenSTA mixed this library with the kit's when both were read, read no non-sequential check or
       pulse width of RESET_B and SET_B without a clock on their nets, and extrapolated the clock pulse width below
       the first entry of its table with an ideal clock.
     - minor
     - The README's section on OpenSTA says to read the library alone, to give the clock and the inputs their
       transitions, and to create a clock on the reset and set nets, with the figures measured.
     - ``sta/checks.tcl`` on ``sta/cells.v`` (the README names its runs).

Findings of a new user's run with bad inputs
--------------------------------------------

A new user ran the project from a fresh clone with an empty HOME and fed 62 bad inputs to a build folder of its own.
38 ended in one line naming the file and the key. The rest are repaired at their cause, each with a test that
fails on the code before the repair. No limit and no criterion was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The writer wrote ``nan`` from a NaN result, and ``recoverfit compare``, the reproduction check, left the
       entry out and reported "0 of 5310 entries lie more than a tenth". A table written twice replaced the first,
       and a table on another index was compared point against point.
     - serious
     - Every number the writer writes must be finite, or the library is refused in one line naming the cell, pin,
       group, table and entry. compare counts an entry that is not finite in either file as beyond every limit and
       lists it, and refuses tables that are in one file only, on another index or written twice. Results are
       also checked for finite values when read (U7).
     - ``tests/test_written_values.py::test_writer_refuses_a_value_that_is_not_finite``,
       ``::test_entry_not_finite_counted_beyond_every_limit``, ``::test_entry_not_finite_is_the_largest_in_either_place``,
       ``::test_entries_on_another_index_refused``, ``::test_tables_only_in_either_library_counted``,
       ``::test_table_written_twice_refused``.
   * - U2
     - ``liberty`` and ``report`` did not check a results file against its path. Results of ss_1p08 under
       build/results/tt/ became the tt library with nom_voltage 1.08 and 125 C, and a file holding
       sg13g2_dfrbp_2 under the name of sg13g2_dfrbp_1 was written as sg13g2_dfrbp_2.
     - serious
     - Every stage reads results through one function, which refuses a file whose cell is not that of its name,
       whose corner is not that of its folder, or whose process, supply or temperature differ from the
       configuration's corner, naming the key and both values. Every chosen cell is read before anything is
       written.
     - ``tests/test_written_values.py::test_results_of_another_cell_or_corner_refused`` (liberty, report, grid,
       pulse-grid and check-entry), ``::test_seed_of_another_cell_or_corner_refused``,
       ``::test_second_cell_refused_before_the_first_is_reported``.
   * - U3
     - ``liberty --cell X`` (with or without ``--sample``) wrote a library of one cell over the library of every
       cell, and ``--cell X --cell X`` wrote the cell twice.
     - minor
     - A library of chosen cells is written to build/liberty/CORNER/partial/recoverfit_sg13g2_CORNER_partial.lib,
       by ``liberty`` and by ``all``. A repeated ``--cell`` is refused by every stage.
     - ``tests/test_written_values.py::test_chosen_cells_written_to_a_library_of_their_own``,
       ``::test_all_with_a_cell_writes_where_liberty_does``, ``::test_all_with_a_cell_checks_the_folder_it_writes``,
       ``::test_repeated_cell_refused``.
   * - U4
     - A rerun from the cache overwrote the results' run id and stats, so a Liberty named a run that made 0
       ngspice runs, and a resumed run's figures covered only its own part. A cluster run gave ``--workers`` (8)
       as its worker count where the cluster had 3 threads.
     - serious
     - Each cache record holds the id of the run that measured it and its share of the CPU seconds (record
       schema 3). The run id is chosen when a characterisation starts and passed to every worker, local or
       cluster. Results name the measuring runs of the file (``measured_by``) and of each entry, ``stats`` gives
       the run's own figures beside the sum of its parts, and the Liberty comment and the criteria report name
       the measuring runs with their ngspice runs. The worker count is the pool's.
     - ``tests/test_provenance.py::test_second_run_from_the_cache_names_the_first``,
       ``::test_resumed_run_sums_both_parts`` (a hand count of both parts), ``::test_first_run_names_itself``,
       ``::test_merged_recovery_trials_share_the_process_cpu``,
       ``::test_cluster_run_gives_its_threads_and_its_id`` (a one-thread LocalCluster).
   * - U5
     - ``--scheduler`` pointed at a live port that is not a dask scheduler waited for ever, printing "0/0 searches"
       each minute, because dask bounds the connect but not the handshake after it. A garbled address ('not an
       address', foo://bar:99) gave a ValueError traceback after the progress lines had started.
     - serious
     - The address's form is checked before the lock and any run. The scheduler is asked for its identity up to
       three times of 10 s each, and an address that does not answer as a dask scheduler (a silent port, an HTTP
       server, a dask worker) is refused in one line naming it.
     - ``tests/test_stop.py::test_silent_port_refused_after_the_tries``, ``::test_http_server_refused``,
       ``::test_worker_address_refused``, ``::test_garbled_address_refused``.
   * - U6
     - Ctrl-C did not stop a run. The first press did nothing visible while ngspice went on (ngspice 45 in batch
       mode ignores SIGINT), the second printed a traceback and left the main process and the workers running,
       and SIGTERM killed the main process alone, leaving the workers, their ngspice runs and the lock's file
       descriptor behind.
     - serious
     - Each worker runs in a process group of its own and ignores SIGINT, and its ngspice runs inherit the group.
       On SIGINT, SIGTERM or SIGHUP the main process kills every worker's group, cancels the pending tasks, lets
       the build lock go, and exits with one line and 128 plus the signal's number. A forked child closes its copy
       of the lock file, and an ngspice run of the main process is killed on any exception.
     - ``tests/test_stop.py::test_one_signal_stops_the_run`` (SIGINT to the process group and to the main process,
       SIGTERM, SIGHUP on a characterisation of sg13g2_dfrbp_1, no process of the run left),
       ``::test_one_signal_stops_a_cluster_run``, ``::test_single_run_ngspice_ended``,
       ``::test_lock_not_kept_by_a_forked_child``.
   * - U7
     - A seed whose values were damaged failed late or with a traceback: empty ``stats`` raised KeyError after
       the whole characterisation, a text ``pass_fail`` or pulse width raised TypeError, and a NaN tau made six
       ngspice runs and was blamed on the deck. kit.json with an empty header raised KeyError, and results with a
       null width TypeError. A results file without the capacitance of one input ended in KeyError, and one
       without a table of the cell would have written a library without that arc.
     - serious
     - kit.json, results and seeds are checked value by value when read, before the first run: every part that a
       stage reads must be present and every number finite and of its sign. Results must hold exactly the tables,
       pins and scan modes of the cell's configuration. Each refusal is one line naming the file and key.
     - ``tests/test_inputs.py::test_seed_values_refused``, ``::test_seed_tables_refused``,
       ``::test_kit_record_with_empty_header``, ``::test_kit_record_values_refused``,
       ``::test_results_values_refused``, ``::test_results_without_a_table_of_the_cell_refused``,
       ``::test_check_entry_tau_refused``.
   * - U8
     - A garbled number in a Liberty ``values`` table crashed compare and check-entry. A cache entry of the right
       schema with empty inner parts raised KeyError 'start' and named no file.
     - minor
     - Tables are read with their indices and checked against them, and a bad one is refused naming the file,
       cell, group and table. A cache entry must hold every node, level, mark and window that its probes ask
       for, or it is counted as unreadable and rerun.
     - ``tests/test_written_values.py::test_compare_names_a_garbled_table``,
       ``::test_check_entry_names_a_garbled_table``,
       ``tests/test_storage.py::test_entry_with_an_emptied_part_is_rerun`` (14 parts),
       ``::test_entry_of_wrong_inner_types_without_probes``.
   * - U9
     - A full file system was reported as a raw-file format error, because ngspice exits 0 with a cut raw file.
     - serious
     - A short raw file, and a deck, log, run folder or cache entry that cannot be written, are checked against
       the write's errno and the device's free space (below one raw file of 305 kB, or no free inode), and
       reported as "no space left on the device of FOLDER". A characterisation is refused before its first run
       when the build folder's device has less than its runs need (doc/method.rst, Records and cache).
     - ``tests/test_storage.py::test_cut_raw_file_on_a_full_device``,
       ``::test_cut_raw_file_with_space_is_a_format_error``, ``::test_ngspice_exits_0_with_a_cut_raw_file``,
       ``::test_unwritten_file_of_a_run``, ``::test_unwritten_cache_entry``,
       ``::test_characterisation_refused_before_its_first_run``.
   * - U10
     - Misleading messages. A missing build/netlist/ was reported as "no clock-to-output found" after six
       retries. ``kit`` exited 0 when a cell's ports differed from the kit's. The unreadable-cache count said 49
       for 41 entries. check-entry said "table on None" for a kind that the cell lacks and ignored ``--column``
       for a pulse width. configs/cells.toml was named when another configuration was given, suggested commands
       lacked ``--build``, and compare and kit-report were silent on a read-only build.
     - minor
     - The netlists of the chosen cells are required before the first run. A chosen cell that differs from the
       kit stops ``kit`` and ``all`` with status 2. A damaged entry counts once per run, however often it is
       read. check-entry lists the cell's tables and refuses a column other than 0 for a pulse width. Messages
       name the cells file read and build each suggested command from the options given. compare and kit-report
       check their reports folder first.
     - ``tests/test_inputs.py::test_netlist_folder_missing``, ``::test_kit_stage_fails_on_cells_that_differ``,
       ``::test_all_stops_at_a_chosen_cell_that_differs``, ``::test_check_entry_without_the_table``,
       ``::test_check_entry_column_of_a_pulse_width``, ``::test_cells_file_of_another_configuration``,
       ``::test_check_entry_suggests_the_options_given``,
       ``tests/test_storage.py::test_each_damaged_entry_counted_once``, ``::test_damaged_entry_read_by_two_tasks``,
       ``tests/test_written_values.py::test_compare_refuses_a_reports_folder_it_cannot_write``,
       ``::test_kit_report_refuses_a_reports_folder_it_cannot_write``.
   * - U11
     - The README did not give ``make setup``, the time of ``make sample``, ``make test`` or signoff, the
       dependencies that ``make setup`` installs, the command's path, the cache's place and size, how to stop a
       run or what the progress counts, and told a cluster user to install ``distributed`` again.
     - minor
     - The README's sections on setting up a machine, the stages and a cluster say each, with the runs that
       measured the times.
     - README.md, with the figures of the runs it names.
   * - U12
     - Found in a CI run on two cores: a second command started together with a first was refused as "in use by
       another process", because it read the lock file between the first's lock and its write of its name.
       The SIGHUP case of the stop test failed when pytest was started under nohup, which its child inherited.
     - minor
     - A refused command reads an empty lock file again, up to 100 times 10 ms apart, before it gives up the
       holder's name. The stop test starts its run with SIGINT and SIGHUP at their defaults.
     - ``tests/test_stages.py::test_holder_named_once_it_has_written``, ``::test_holder_that_never_writes``,
       ``::test_holder_named_at_the_last_read``, ``::test_two_at_once_one_refused``; ``tests/test_stop.py::test_one_signal_stops_the_run`` run under nohup.
