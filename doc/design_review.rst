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
       ``tests/test_search.py`` (accuracy bound just past the crossover). In run tt-20261220T191520Z this entry
       measured -29.5 ps under the margin criterion and -32.7 ps under pass-fail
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
     - The pair is characterised with the scan flip-flop.
     - Step 4 (``recoverfit-plan:sg13g2_sdfbbp_1``).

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
