Design review
=============

The plan was reviewed before any design work, and again after the first
changes to the method (``method.rst``). Each review worked concrete cases through the
plan and reported only faults it could show. The tables below keep the result:
the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A finding whose part is not built yet names the pending row
that holds it.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``sdfxtp_1`` setup search at a slow corner: a failing end with no Q
       crossing, or a metastable Q that crosses twice, stopped the run in its
       first round. Cells without reset started from an unknown state.
     - high
     - Three outcomes (pass, fail, error). A missing or reversed crossing
       inside a search is a fail. Every constraint evaluation starts with a
       conditioning clock edge that stores the opposite value.
     - ``tests/test_measure.py::test_capture_fails_without_crossing_moving_back_or_unsettled``;
       the CI sample run, whose searches pass through failing ends.
       Removal is not built (pending row ``attempcontours:arc:removal``).
   * - R2
     - ``dfrtp_4`` setup at 10% push-out: the sign-off tool found the cell
       still failing at the written value.
     - high
     - Liberty constraints use their own criterion, ``liberty_pushout_pct``,
       settled at 2% on both kits (``method.rst``); contours keep 10%.
     - ``signoff run`` on both configurations in CI: its ``arcs`` check
       simulates one setup and one hold entry of each data edge at the written
       value.
   * - R3
     - Contour points of a slower candidate fell outside the baseline's
       brackets.
     - high
     - Rays from a common anchor at fixed angles.
     - ``tests/test_contour.py::test_rays_aim_at_the_axes_the_corner_and_the_asymptote_points`` and
       ``test_contour_file_reads_back_with_the_same_rays`` (the anchor and rays are written with
       the contour for a candidate to reuse); ``tests/test_candidate.py`` runs candidates on the
       baseline's rays, and a bracket around each baseline point doubles outward.
   * - R4
     - A three-parameter S-EKV fit of ``nfet_01v8`` missed the thesis's 5%
       strong-inversion figure by about 20%.
     - high
     - Fit with the velocity-saturation parameter and the drain term.
     - ``tests/test_fingerprint.py::test_clean_curve_comes_back`` and
       ``test_low_drain_fit_with_lambda_fixed``. On the kit's models the four-parameter fit
       still misses 5% for some sky130A devices and temperatures; each miss stands on
       ``signoff/pending`` with its error (``method.rst``).
   * - R5
     - ngspice chose its own steps, so a transient's point count could not be
       predicted.
     - medium
     - The point count is checked against the bytes present and the last time
       point against the stop time; only DC sweeps are counted against the
       deck.
     - ``tests/test_raw.py`` (truncated file, early end, DC count).
   * - R6
     - A transient aborted with "Timestep too small" exited 0 with a short raw
       file; another hung for 50 s.
     - high
     - Log scan for aborts, stop-time check, and a watchdog at twenty times
       the expected batch cost that only turns a hang into an error.
     - ``tests/test_ngspice.py`` (non-converging evaluation in the middle of a
       batch, watchdog, missing ngspice).
   * - R7
     - At -40 C the gmin floor covered a third of the ``nfet_01v8`` sweep and
       moved the fitted VT0 by 0.18 V.
     - high
     - Fit the source current with the bulk driven separately and drop points
       below 100 times the floor.
     - ``tests/test_devices.py::test_sky130_nfet_sweep`` (source current) and
       ``tests/test_fingerprint.py::test_floor_drops_non_positive_currents_without_holes``;
       the fits use a floor of 100 pA.
   * - R8
     - ``dfrtp_4`` at ``ss_n40C_1v28``: a pushed-out relaxed end defined the
       reference, so the search wrote a setup that was too short.
     - high
     - The reference is accepted only when one bracket width more relaxation
       moves it by less than the reference tolerance (0.25%, see P3).
     - ``tests/test_search.py`` reference tests (just under and just over the
       tolerance).
   * - R9
     - The CI sample at a 1 ps step and with full model loads came to 64
       minutes on 2 cores.
     - high
     - 5 ps step, the sky130 model subset, neighbour-seeded brackets, and a
       budget table from measured costs. The step and tolerance study kept the
       5 ps step, since every longer step moved an entry by more than 0.25 ps.
     - ``tests/test_characterise.py::test_five_ps_step_agrees_with_one_ps_step``
       and ``test_constraint_entry_agrees_with_one_ps_step``;
       ``doc/step_study.rst``; ``doc/benchmark.rst`` gives the measured sample
       cost.
   * - R10
     - The raised-threshold fault and its test traced full contours twice and
       took CI to about 93 minutes.
     - high
     - A small comparison bench (one cell, one data edge, 5 rays,
       fingerprints) with its own budget line.
     - The ``raised_nmos_threshold`` fault of ``signoff/sky130hd.toml`` and the two CI
       comparisons in ``scripts/test`` (one cell, one data edge, 5 rays, fingerprints, about 60
       transients each).
   * - R11
     - Twelve halvings of an 11 ns bracket left 2.7 ps, past the 2 ps bound.
     - high
     - Search until the bracket is 0.25 ps wide; the count follows the width.
       The result is now a point of a fixed 0.25 ps lattice, confirmed by a pass
       there and a fail one step below (R16).
     - ``tests/test_search.py::test_halvings_follow_width``.
   * - R12
     - A full run came to 44 hours on 2 cores, and the corner count was 21.
     - medium
     - Full-run budget line, raw files deleted once measured, bench files that
       choose their corners, 22 corners.
     - ``tests/test_kits.py`` (16 sky130 and 6 IHP corners against the kits'
       files); the full run is pending (``attempcontours:study:full_run``).
   * - R13
     - Model loads of 10 s in every round took 540 s of the CI sample.
     - medium
     - A run-time subset of the sky130 corner section.
     - ``tests/test_model_subset.py`` (identical measurements with the subset
       and the full section).

Second review of the plan
-------------------------

These cases came from reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The contour flag limit grew with the ray length, so a 20 ps setup
       shift on a 1.5 ns ray (limit 30 ps) went unflagged.
     - high
     - The limit is 2% of the smaller magnitude of the baseline point's setup
       and hold times, or 2 ps (``method.rst``).
     - ``tests/test_compare.py::test_point_limit_takes_the_smaller_magnitude_in_both_orders``
       and ``test_contour_flag_just_past_its_limit_on_both_sides``.
   * - 2
     - ``edfxtp_1`` with ``DE`` inactive must leave Q unchanged, which the
       capture criterion counted as a fail at every skew.
     - high
     - For such arcs a pass is Q staying within 10% of its stored rail.
     - Not built: pending row ``attempcontours:arc:edfxtp_1/enable``.
   * - 3
     - Equally spaced rays from a distant anchor met the asymptotes far from
       their corner and missed the trade-off.
     - high
     - Find the asymptotes first and aim most rays at points close to their
       corner.
     - ``tests/test_contour.py::test_rays_aim_at_the_axes_the_corner_and_the_asymptote_points``
       and ``test_rays_end_on_the_synthetic_contour``.
   * - 4
     - One off-grid point per arc kind could pass while another interval
       interpolated 10% optimistic.
     - high
     - The own check searches the centre of every grid cell of every written
       constraint arc and data edge, gates on the worst, and adds grid points
       where a centre misses. It now checks the middle of every cell edge as
       well (S1 below).
     - The CI sample run (``own_checks`` in each run's report);
       ``tests/test_characterise.py::test_worst_row_in_both_orders_and_just_past_the_bound``.
   * - 5
     - The data pulse near the knee had overlapping ramps, which two designers
       would draw differently; setup plus hold at or below zero had no pulse.
     - medium
     - Two full ramps clipped at their intersection; no pulse counts as a fail
       without simulation.
     - ``tests/test_decks.py::test_overlapping_pulse_is_clipped_at_the_intersection``
       and ``test_no_pulse_when_setup_plus_hold_is_not_positive``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - As written, active clock edges were spaced by one settle time, which
       cannot hold a falling and a rising ramp at a 2.5 ns clock slew.
     - high
     - The clock stays high and low for one settle time each, and the settle
       time holds a full ramp plus the output's settling, so active edges are
       two settle times apart. The text of ``method.rst`` was wrong, the
       deck already did this.
     - ``tests/test_characterise.py::test_clock_edges_fit_at_the_grid_corner``.
   * - P2
     - At ``ss_n40C_1v28`` the settle time of 15 ns/pF is shorter than
       clock-to-Q and Q's settling (about 34 ns/pF).
     - high
     - An output that has not settled doubles the settling part of the
       spacing and runs again, at most twice, before it is an error.
     - The settle check in every clock-to-Q run. The slow corners are not
       run yet (pending rows ``attempcontours:corner:*``).
   * - P3
     - A reference 0.9% pushed out passed the 1% acceptance, and the search
       then wrote a setup 5.1% short.
     - medium
     - References are taken at the far relaxed skew (four clock-to-Q
       estimates plus both ramps), not at a seeded bracket end, and accepted
       only when one more such step moves them by less than 0.25%, an eighth
       of the Liberty push-out of 2%.
     - ``tests/test_search.py`` reference tests; the bench default
       ``reference_tolerance = 0.0025``.
   * - P4
     - The centre check of delay and slew tables seemed to duplicate the
       sign-off tool's off-grid comparison.
     - medium
     - Kept as the rule that decides where a delay grid gains points, which
       the specification requires of the bench. It neither gates nor drops a
       delay or slew table; those are judged only by ``signoff``.
     - The CI sample run (clock-to-Q rows of ``own_checks``).
   * - P5
     - The budget line did not count the own check's centre searches.
     - low
     - The sample's cost is measured, not estimated.
     - ``doc/benchmark.rst``.

Review of the revised changes
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The text did not say where the data change of the clock-to-Q deck is
       timed from. Read from the start of the ramp, at ``ss_n40C_1v28`` with a
       1.5 ns clock slew the data changed 0.5 ns after the clock crossing and
       pushed clock-to-Q out by 7.9%.
     - medium
     - Edge times are threshold crossings, and the data now changes just after
       the falling clock ramp, a full high phase after the capture.
     - ``tests/test_characterise.py::test_wider_edge_spacing_leaves_clock_to_q_unchanged``
       (doubled spacing agrees within 0.25%).
   * - Q2
     - ``sg13g2_dfrbp_2``: Q at 1 fF is 9% faster when Q_N carries 0.6 pF
       than with Q_N at 1 fF, so equal loads differ from any check that loads
       Q_N otherwise.
     - medium
     - Equal loads are kept, because the sign-off tool's delay decks load both
       outputs equally; its delay items compare every Q and Q_N arc it
       simulates.
     - ``signoff run signoff/ihp-sg13g2.toml`` in CI (``arcs`` delay items of
       ``CLK-Q`` and ``CLK-Q_N``); the timed-path check loads Q_N as the path does.
   * - Q3
     - Contour rays that run along an asymptote lie on the push-out limit
       itself, so a candidate shift of 1 ps fails every point of them.
     - low
     - The two outer rays leave the anchor parallel to the axes.
     - ``tests/test_contour.py::test_rays_aim_at_the_axes_the_corner_and_the_asymptote_points``
       and ``test_axis_check_just_inside_and_just_past_its_limit``.
   * - Q4
     - "Charge over one rising and one falling ramp, divided by the supply"
       gives twice the capacitance, or zero.
     - low
     - The text now gives the formula, which the code already used.
     - ``tests/test_characterise.py::test_capacitance_equals_the_known_capacitor``.

Review of the cost changes
--------------------------

These two findings on the search by interpolation, several skews a round and the lattice
result came from the review of the changed plan that preceded the cost work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - ``dfrtp_4`` clock-to-Q dips 6.45 ps (2.1%) below the reference at a
       140 ps setup before it pushes out. Interpolating on ln(clock-to-Q minus
       reference) meets a pass with a negative difference and gives NaN.
     - medium
     - Interpolate on ln of the larger of the difference and 1% of the
       push-out margin, and halve whenever fewer than two points lie above
       that floor.
     - ``tests/test_search.py`` (a pass below and one exactly at the
       reference, garbled clock-to-Q, curves that bend the wrong way).
   * - R16
     - A bracket from 0 (fail) to 16 ps (pass) with the boundary at 5.1 ps
       ended at 5.25 ps with one skew a round and at 5.136 ps with two, so the
       committed Liberty would depend on the machine that built it.
     - medium
     - The result is the least passing skew on a fixed 0.25 ps lattice,
       confirmed by a pass there and a fail one step below.
     - ``tests/test_search.py`` (identical results with 1, 2 and 8 slots) and
       ``tests/test_characterise.py::test_entry_is_identical_with_one_two_and_eight_workers``
       (one ``dfrtp_4`` entry simulated with 1, 2 and 8 workers).

Review of the search and refinement as built
--------------------------------------------

A reviewer who had no part in the changes read the specification and the changed plan,
worked cases through the search, the shared references, the staged brackets and the
refinement, and checked them against the tables of the CI sample run of commit 09a4b3a
(``python3 -m attempcontours characterise benches/ci_sample.toml --jobs 8``). The searches,
references and lattice rounding held in 3,000 random search cases and in 0.25 ps scans
across two ``dfrtp_4`` boundaries. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``dfrtp_4`` hold of a rising D, cell clock 500 to 1500 ps by data 500
       to 1500 ps of the kit grid: the centre passed (2.88 ps against 4.21 ps)
       while the edge middles at clock 500 ps and at data 500 ps missed by
       9.62 ps and 6.88 ps. The curvatures along the two axes cancel at the
       centre; ten such cells were found over the four arcs.
     - high
     - The own check simulates the middle of every cell edge as well as the
       centre.
     - ``tests/test_characterise.py::test_check_points_hold_centres_and_edge_middles``;
       the CI sample run (``own_checks`` rows with their ``point``).
   * - S2
     - The split rule chose an axis from second differences of the table. On
       the kit's uneven three-point axes it picked the clock axis for a
       ``dfrtp_4`` hold cell whose data-axis error was twice as large, and in a
       replay of the refinement on a slower stand-in surface an arc did not
       converge in six rounds.
     - medium
     - The axis is the measured one: a missing edge middle splits its own
       interval, and a centre that misses with all four edge middles inside
       splits both. The curvature estimate is no longer used.
     - ``tests/test_characterise.py::test_failing_edge_splits_its_own_interval``
       and ``test_centre_alone_splits_both_and_a_failing_edge_takes_over``.
   * - S3
     - The bracket of the data slews between the first and last was the line
       through their results plus and minus 10 ps and 0.2 of their difference;
       six of twelve ``dfrtp_4`` entries at 500 ps lay outside it by up to
       52 ps and needed a doubling.
     - low
     - The margin is 0.4 of the difference, which held all twelve.
     - The CI sample run (grid rounds in ``doc/benchmark.rst``).


Review of the stimulus change
-----------------------------

The constraint stimulus was shortened for issue 6 (``method.rst``, constraint stimulus),
and its moves were measured by ``stimulus_study.rst``. Writing the test of the hold stop showed
C1 in the stimulus that was already in use.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``dfrtp_4`` hold of a falling D at 500 ps clock slew and 1.5 ns data
       slew, hold skew -200 ps: the leaving ramp ends 1.05 ns after the clock,
       but the run stopped 0.96 ns after it, because only a positive hold
       lengthened the run. A Q that moved back after the data settled was not
       seen.
     - medium
     - Every hold run lasts one clock-to-Q estimate plus 0.3 ns past the end
       of its leaving ramp.
     - ``tests/test_characterise.py::test_hold_arrives_with_the_reference_slew_and_leaves_with_the_tested_slew``;
       the stimulus study, whose entries moved by 0.25 ps at most.

Review of the own check's run order
-----------------------------------

The own check was changed to run the side below the interpolated value first and to reuse
earlier runs of a point (``method.rst``, own check). A reviewer who had no part in the
change read the specification, the architecture and the changed plan, and modelled the rules
in Python on the committed tables of both kits. For a cell whose pass and fail change in one
direction with skew, verdicts, grids and round counts were identical to the old rule with 7.7%
fewer check runs. No ngspice run was made for the review. It showed five faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A point whose lower run passes while its upper run would fail (the
       1% plateau scan of ``dfrtp_4`` in ``method.rst`` with 0.06 ps of noise) was called
       "not monotonic" and is now called a pessimistic table, because the
       upper run is not made. Earlier passes reused across rounds hide the
       same case.
     - medium
     - None. Both verdicts are misses and split the grid in the same way, and
       the searches rest on the same monotonicity. Only the label is lost. No
       such point was seen at the 2% criterion.
     - ``tests/test_characterise.py::test_own_check_runs_the_lower_side_first_and_stops_at_a_pass``
       (a lower pass ends the check as a miss).
   * - O2
     - The lower run is rounded up onto the lattice, so a pass there shows a
       miss from an error of the bound less one lattice step. An
       ``ihp-sg13g2`` hold point with a 4.125 ps error against a 4.149 ps
       bound is called a miss. In the model such points added 68 entries and
       526 check runs.
     - medium
     - None. The rounding keeps the check at least as tight as its bound, as
       it was before the change, and the cost stays in the budget figure.
     - The same test (runs at 95.25 ps and 104.75 ps for a 4.76 ps bound at
       100 ps).
   * - O3
     - The plan said a new entry starts from the two runs of its check, but a
       pessimistic miss now leaves one run.
     - low
     - The text now gives the rule the bench used before the change: the
       highest fail and the lowest pass, or the nearest run and a point twice
       the margin beyond it.
     - ``tests/test_characterise.py::test_new_entry_starts_from_the_runs_of_its_check``.
   * - O4
     - "5%/1.05 of it" read literally gives the 2 ps floor for every negative
       hold.
     - low
     - The text says "of its magnitude", as the bench computes it.
     - ``tests/test_characterise.py::test_own_check_bound_takes_the_magnitude_of_a_negative_value``.
   * - O5
     - The plan said an arc that still misses after six rounds is left out,
       even where the measured error meets 5% or 2 ps of the simulated value.
     - low
     - The text now says what the bench does: the measured error is judged
       against the bound of the simulated value, and only an arc beyond it is
       left out.
     - ``tests/test_characterise.py::test_worst_row_in_both_orders_and_just_past_the_bound``.

A reviewer who had no part in the change read the specification, the architecture and the
changed plan, and ran scratch ngspice decks built from the plan's rules at ``tt_025C_1v80`` and
``typ_1p20V_25C``. The stop rules gave the right verdict whenever the estimate matched the
reference, no run showed Q capturing and then moving back, and the arriving edge's slew did not
reach the master. It showed three faults.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S-C1
     - A hold at a slow leaving slew with a sharp clock. ``dfrtp_4``, D falling
       at 1.5 ns after a 10 ps clock: the leaving ramp started 0.45 ns before
       the conditioning clock fell, so the master opened on a data that was
       already leaving. The hold was -323.3 ps, against -319.2 ps with a 4 ns
       low phase. On ``dfrbp_2`` (18.6 ps clock, 2507 ps data) it was -105.6 ps
       against -108.3 ps. The stimulus before the change had the same fault.
     - medium
     - In a hold test the clock stays low for a whole leaving ramp longer,
       that of the least kit data slew at or above the tested one. Holds that
       share that low phase share a reference, one run of their stimulus with
       the data never leaving. The correction moved ``dfrbp_2`` hold entries
       at slow data slews by up to 17.5 ps and ``dfrtp_4`` ones by up to 1 ps.
     - ``tests/test_characterise.py::test_hold_clock_falls_a_settle_time_before_a_slow_leaving_ramp_starts``,
       ``test_relaxed_hold_gives_the_reference_clock_to_q``,
       ``test_setup_entries_share_a_reference_and_hold_entries_share_one_by_low_phase`` and
       ``test_holds_that_share_a_low_phase_differ_only_by_the_leaving_edge``;
       the moved entries in ``stimulus_study.rst``.
   * - S-C2
     - The plan did not define the clock-to-Q estimate that sets every time.
       With 350 ps against a 635.9 ps reference a setup run stopped 725 ps
       after the clock, where a capture pushed out by 9.1% had not settled and
       counted as a fail.
     - low
     - The estimate is the larger clock-to-Q of the written delay tables at
       the clock slew and the constraint load, and a run that stops too soon
       after the clock for a capture at the push-out limit to settle within
       0.1 ns is an error.
     - ``tests/test_characterise.py::test_run_too_short_to_judge_the_limit_fails``.
   * - S-C3
     - The 0.25% acceptance of a reference allows 0.51 ps at 204 ps, and on a
       hold curve as flat as 0.027 ps a ps that moves the entry by 19 ps. The
       measured references settled to 0.005 ps.
     - low
     - None yet. A tighter absolute tolerance would stop on simulator noise of
       a few thousandths of a picosecond, and no reference with such an error
       was seen. The run reports list every reference with its skew and runs.
     - No test. Named in the closing note of issue 6.

Review of run folders and stopped runs
--------------------------------------

Every run now works in a folder of its own under ``build/runs/`` and publishes its Liberty,
reports and kept raw files together when the whole bench has passed, and its workers and their
ngspice processes end with it. A reviewer who had no part in the change read the specification,
the architecture and the README, and ran the branch in a copy on a one-cell bench of ``dfrtp_4``
without refinement. SIGTERM and SIGINT to the run, SIGTERM to its process group and SIGKILL of
the main process each ended every process within 4 s and left the published set unchanged, and
``pending`` refused every broken set it was given. It showed seven faults. ``run`` with
``signoff extract``, the mapping and path checks, ``scan`` and ``remeasure`` were not run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - With the slow batch first in a round, an error in the other batch was
       raised only when the watchdog ended the slow one, after 260 s.
     - medium
     - A round waits for the first failed batch and raises its error, which
       kills the other workers.
     - ``tests/test_runs.py::test_error_in_one_worker_ends_the_others`` in
       both orders.
   * - R7-2
     - Two runs started at once into one build folder: a run's folder was
       made before it was locked, so the other run deleted three live run
       folders in 500 starts.
     - medium
     - A run makes and locks its folder, and removes finished ones, while it
       holds a lock on ``build/runs/.lock``.
     - ``tests/test_runs.py::test_runs_started_at_once_keep_their_folders``
       (without the lock a start failed in a copy of the package).
   * - R7-3
     - A netlist replaced during a run was simulated from then on, so one
       Liberty mixed two netlists (setup and hold moved by 7 to 263 ps).
     - medium
     - A run copies each netlist into its folder at the start, simulates the
       copy and writes its SHA-256 into the report.
     - ``tests/test_runs.py::test_second_run_never_sees_a_file_of_a_killed_run``
       (the decks include the run's copy).
   * - R7-4
     - A stop between two renames of the publishing step left no whole set.
     - low
     - SIGINT and SIGTERM are caught and held by the run's own handlers while
       the set is put in place, and raised once it is whole. Masking them in
       the main thread was not enough, since another thread of the process
       can take a signal.
     - ``tests/test_runs.py::test_stop_while_publishing_leaves_a_whole_set``.
   * - R7-5
     - A worker killed from outside ended the run with a Python traceback.
     - low
     - A broken pool is one ``atc: error:`` line naming the run's folder.
     - ``tests/test_runs.py::test_worker_killed_from_outside_is_one_error``.
   * - R7-6
     - ``scripts/step_study.py`` and ``scripts/stimulus_study.py`` read reports
       without the check of ``pending``, so a study folder with a Liberty but
       no report went unnoticed.
     - low
     - None. The stimulus study runs the package of earlier commits, whose
       runs publish no list of reports.
     - No test. Named in the closing note of issue 7.
   * - R7-7
     - ``scripts/benchmark_report.py`` imported the installed package, which
       may be another tree's.
     - low
     - The script puts its own tree first on the import path.
     - No test. The script ran from another folder with the tree's own package.

Review of runs that start from a stored state
---------------------------------------------

A constraint run now starts part way through its stimulus from the node voltages that an earlier
donor run stored (``method.rst``). A reviewer who had no part in the change read the
specification and the changed method guide, and ran its own harness of the stimulus on extracted
``dfrtp_4`` and ``dfrbp_2`` netlists in a copy. Restarted runs agreed with whole runs within
0.001 ps of clock-to-Q in every case it ran, including a hold reference restarted from a
conditioning run and hold tests restarted from that reference, and switched-off holders left
clock-to-Q unchanged to 0.00001 ps on its harness. The nodes inside the device models (sky130
body nodes, PSP ``#si``, ``#gp`` and ``#noi``) and nets with ``#`` in their names raised no
fault. It showed one fault by a run and argued four.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-S1
     - A donor run at 25 C matched a run of ``tt_100C_1v80`` by its waveforms and loads alone,
       since both corners use 1.80 V. A stack node set by leakage differed by 117 mV, and a
       setup run that fails from time zero passed when restarted (shown by a run).
     - high
     - The stored states belong to one circuit text (netlist, models, temperature, options).
       A donor or run of another circuit is an error. The bench keeps one store for each cell
       at each corner, so no run met this case.
     - ``tests/test_states.py::test_a_state_of_another_circuit_is_refused``.
   * - R-S2
     - The guide said every setup test passes through its conditioning run's states before its
       data edge. A slow data ramp with a small setup keeps the first clock pulse high for
       longer than the conditioning run, and the two part at its falling clock edge.
     - medium
     - The text was wrong, the code was not: the start is taken where the waveforms part,
       whichever signal parts first. The guide now says so.
     - ``tests/test_states.py::test_setup_runs_part_from_the_conditioning_run_at_their_data_ramp_or_its_falling_clock``
       (162 setup stimuli, one of which parts at the falling clock edge).
   * - R-S3
     - A donor that was itself restarted would give its states 0.6 to 0.9 ns late if its times
       counted from its own start (argued; one run of the mistake moved clock-to-Q 0.007 ps).
     - medium
     - Times read back have the start added, also for donors, and a donor gives no start
       earlier than its own first time point.
     - ``tests/test_states.py::test_a_restarted_donor_gives_no_start_before_its_own`` and
       ``test_start_time_must_be_a_transient_at_or_after_zero``.
   * - R-S4
     - A run whose donor is still pending would start at time zero, so a result could depend on
       the worker count. A change of 0.01 ps of clock-to-Q moves the least passing skew by
       about 0.03 ps where clock-to-Q rises 0.35 ps per ps of skew, which flips a lattice point
       now and then (argued).
     - low
     - Donors run in rounds of their own before any run of their groups, so a run's start
       depends on its stimulus alone. The guide states the effect on entries: one lattice step
       on 71 of 619 entries and two on one, against 0.25 ps on the kits' grids.
     - ``tests/test_characterise.py::test_entry_is_identical_with_one_two_and_eight_workers``
       (with holders and restarts); ``restart_study.rst``. The 2-worker CI run of fed37e6 wrote
       Liberty byte-identical to an 8-worker run of the same code.
   * - R-S5
     - A measurement that counts edges from the start of the run, or reads before the test clock
       ramp, would read a part that a restart skipped (argued).
     - low
     - Runs start before the test clock ramp, and the judge fails a run that starts after it.
     - ``tests/test_states.py::test_judge_refuses_a_run_that_starts_inside_the_test_clock_ramp``.

Review of the fingerprint change
--------------------------------

Issue 8, which asked for the fingerprints, listed three findings of a review made before it was
filed. They stand below with the test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A card edit to one bin (``nshort_model.40``, vth0 +50 mV) left the fingerprinted
       0.42/0.15 um sweep bit-identical.
     - high
     - One size in every bin that the cells use, reported per bin.
     - ``tests/test_devices.py::test_dfrtp_4_bins``, ``test_kit_cells_use_the_bins_of_the_trial``
       and ``test_ngspice_takes_the_same_bins``.
   * - R18
     - ``pfet_01v8_hvt`` with its source at VDD at -40 C: the source current was quantised below
       0.12 V and the swing fell under the thermal limit.
     - high
     - Source and bulk at 0 V with negative gate and drain; a swing under ``UT ln 10`` leaves the
       sweep not identified.
     - ``tests/test_devices.py::test_cold_pmos_current_is_not_quantised`` and
       ``tests/test_fingerprint.py::test_swing_under_thermal_limit_is_not_identified``.
   * - R19
     - At ``ss_n40C_1v28`` a gate swept to the supply left 0 to 3 strong-inversion points for
       ``pfet_01v8_hvt``.
     - medium
     - The gate goes to the larger of the rated voltage and the supply; fewer than 20 points
       leaves the sweep not identified.
     - ``tests/test_devices.py::test_gate_reaches_the_larger_of_the_rated_voltage_and_the_supply`` and
       ``tests/test_fingerprint.py::test_strong_inversion_count``.

Review of the built fingerprints
--------------------------------

A reviewer who had no part in the fingerprints read the specification and the method guide's
section, and reimplemented the sweeps and the fit from the text in a copy, on ``dfrtp_4`` and
``dfrbp_2`` devices at -40, 27 and 125 C, with card copies (vth0 +30 mV, ``u0`` times 0.9, ``ua``
times 1.5 in one sky130A bin) and ideal gate offsets. A one-bin edit reached that bin's
fingerprint within 0.2 mV of an ideal gate offset, the 100 pA floor left at least 30 subthreshold
points in every sweep, and the filter removed no point of 72 clean sweeps. It showed five faults
by runs and argued two.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-F1
     - Where the model cannot follow a device the fit has more than one minimum, and VT0 takes up
       the misfit: ``pfet_01v8_hvt`` bin 48 at 125 C ended at 0.869 V from the planned start and
       at 0.625 V with less cost from another (shown by a run).
     - high
     - Five starts, the least cost wins, and starts within 1% of it that end more than 5 mV apart
       in VT0 leave the fit not identified. The bounds are stated. On the sample no fit was left
       ambiguous, and that VT0 is now 1.011, 0.846 and 0.625 V at -40, 25 and 125 C.
     - ``tests/test_fingerprint.py::test_rival_minima_leave_vt0_not_identified`` and
       ``test_clean_curve_comes_back``.
   * - R-F2
     - VT0 is not specific to the threshold: ``ua`` times 1.5 in ``nshort_model.48`` moved VT0 by
       20 mV and raised the strong-inversion error past 5% (shown by a run).
     - high
     - None in this change. The guide states the limit for the comparison, which must report a
       shift even where the 5% figure misses.
     - ``tests/test_compare.py::test_shift_is_given_and_flagged_where_neither_run_meets_the_strong_inversion_figure``.
   * - R-F3
     - A vth0 edit of 30 mV moves the fitted VT0 by 27 to 29 mV, and the guide gave no flag limit
       or tolerance for a fingerprint shift (shown by a run).
     - medium
     - The guide states the response. The flag limit (2 mV of VT0 or 1% of n per bin) and the
       hand check belong to the comparison.
     - ``tests/test_candidate.py::test_raised_threshold_moves_the_nmos_vt0_by_thirty_mv`` (24 to
       36 mV) and the ``raised_nmos_threshold`` fault.
   * - R-F4
     - Read as a least-squares slope, the filter's local slope is tilted by an outlier inside its
       window, and the filter then removed 26 real points a sweep and hit its 10% limit on every
       seed (shown by a run of the text as written).
     - high
     - The text was wrong, the code was not: the slope is the median of the window's adjacent
       slopes. The guide now says so.
     - ``tests/test_fingerprint.py::test_single_outlier_spares_its_neighbours``.
   * - R-F5
     - The noise study's outliers of 10 times fail an unfiltered fit by their size alone, and
       noisy derivatives sent the maximum-gm start of a noisy fit to 1.51 V instead of 1.10 V
       (shown by a run).
     - medium
     - Every noisy fit has the five starts of R-F1, and the study is also reported with outliers
       of 1.3 and 3 times. The figure is still judged at 10 times.
     - ``tests/test_transistors.py::test_filter_figure_just_inside_and_just_past_in_either_parameter``
       (only the stated model judges); the report of every run.
   * - R-F6
     - Holding only devices that meet 5% at all three temperatures left the sky130A NMOS, which
       meets it at 27 and 125 C, with no row in ``signoff`` (argued).
     - medium
     - A row for each device holds the temperatures at which it meets the figure, and each miss
       stands on ``signoff/pending`` by temperature.
     - ``signoff run signoff/sky130hd.toml`` in CI.
   * - R-F7
     - The guide did not say which bins the cells use, and a w of 1.0 um lies on a bin edge (bin 32
       by ngspice).
     - medium
     - The guide lists every (type, bin) of ``dfrtp_4`` with its status, and the bins are checked
       against the model names ngspice reports.
     - ``tests/test_devices.py::test_dfrtp_4_bins`` and ``test_ngspice_takes_the_same_bins``.

Findings of the contour plan
----------------------------

One finding of the contour plan bears on the stimulus that the tables use too.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Near the knee, setup plus hold is far shorter than one data ramp (about 45 ps against an
       833 ps ramp at 0.5 ns slews on ``dfrtp_4``). A pulse drawn as two whole ramps has
       non-increasing PWL times, and ngspice only warns and runs on with another stimulus, which
       can pass where the cell fails.
     - high
     - The pulse is the two full ramps clipped where they meet, and ngspice's warning about
       non-increasing PWL time points is an error of the batch.
     - ``tests/test_characterise.py::test_knee_pulse_crosses_at_the_requested_skews`` (crossings
       within 0.05 ps of the skews and the peak at the ramps' intersection in the raw file) and
       ``tests/test_ngspice.py::test_non_increasing_pwl_times_are_an_error``.

Review of the repairs to contours, fingerprints and settings
-------------------------------------------------------------

The repair of the landed contours and fingerprints changed the plan in three places: the contour
search halves its lattice step along a ray until the point lies within 0.25% of the limit, the
fingerprint cuts a leakage plateau with the floor, judges three end points and leaves a fit with
a parameter on its bound not identified, and every bench setting has a range. A reviewer who had
no part in the changes read the specification, the architecture and the changed sections of the
guide, and ran its own ngspice probes of the kits' schematic ``dfrtp_4`` and single devices, with
its own S-EKV fit written from the guide's formulas. The project's code was not run in the review.
It showed eight faults. The contour halving held at the default settings (one 0.25 ps step on the
setup axis moved clock-to-Q by 0.34% of the limit, monotonic on a 0.5 ps grid, and the 5 ps and
1 ps steps differed by 0.12% of the limit), and the three-end-point rule never judged a clean
sweep's end an outlier on 24 sweeps of four devices at tt, ff and ss, -40 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-C1
     - With a 50 ps step, the setup axis of ``dfrtp_4`` (0.1 ns slews) passed and failed three
       times between -24 and -27 ps, so the last passing lattice point confirmed by a fail had
       three answers, which one depending on the bracket and the worker count (shown by a run).
     - medium
     - A pass beyond a fail on a ray is an error that names the cell, edge and ray, and the step
       may be at most 5 ps (R-B1).
     - ``tests/test_contour.py::test_last_passing_length_in_both_orders`` and
       ``test_ray_that_crosses_the_contour_twice_names_the_ray``.
   * - R-B1
     - The step range up to 50 ps and ``trtol`` up to 7 accepted benches whose contour point lay
       1.0% (``trtol`` 0.15) and 6.9% (``trtol`` 7) below the limit at a 1 ps step, so an accepted
       bench failed the knee check (shown by a run).
     - medium
     - The greatest ``step`` is 5 ps, the step measured against 1 ps. At 5 ps ``trtol`` 7 and 0.15
       gave the same clock-to-Q in the review, so its range stays.
     - ``tests/test_bench.py::test_each_end_of_a_range`` (``step`` at 5 ps and just above).
   * - R-P1
     - ``sg13_lv_nmos`` at -40 C ends with ``lambda_c`` at 1.6e-16 and a 2.29% strong-inversion
       error, and its VT0 follows a shifted gate within 0.1 mV, yet the bound rule leaves it
       without a fingerprint at the temperature the group works at. A raised threshold of 70 mV
       takes ``lambda_c`` to its bound at 27 C, so a candidate can lose a fingerprint that its
       baseline has (shown by a run). The guide did not say how near a bound counts as on it.
     - medium
     - None for the rule, which the plan states (a parameter that ends at its bound is not
       identified): ``lambda_c`` at 0 means the model's saturation form cannot follow the device,
       and a value that the fit could not place is not a fingerprint. The guide now defines on
       the bound as within a millionth of the range. The comparison must report a device that is
       identified in one run only.
     - ``tests/test_fingerprint.py::test_lambda_on_its_bound_leaves_the_fit_not_identified``; the
       pending row of ``sg13_lv_nmos`` at -40 C;
       ``tests/test_compare.py::test_fingerprint_of_one_run_only_is_flagged_and_of_neither_is_not``.
   * - R-P2
     - A constant leakage of 1 to 5 times a hot device's own current at VG = 0 (``sg13_lv_nmos``,
       125 C, 0.55 nA) leaves a leading slope of 0.065 to 0.031 decade a point, above the 0.02 of
       the plateau rule, so nothing is cut, VT0 moves by 29 to 113 mV and the device is still
       fingerprinted (shown by a run).
     - medium
     - None in this change. The suggested rule (cut leading points whose slope is below a share of
       the sweep's steepest subthreshold slope, or fit a leakage term) changes every fingerprint
       and needs its own study.
     - Pending row ``attempcontours:finding:fingerprint_leaky_rise``.
   * - R-P3
     - On a kit's own PSP sweep the fitted VT0 depends on the first point kept (0, 25, 59 and
       144 mV for fits of ``sg13_lv_nmos`` at 125 C from 0, 0.27, 0.32 and 0.38 V), so a baseline
       and a candidate that differ in leakage alone would cross the 2 mV flag (shown by a run).
     - medium
     - The guide's rules for the comparison now fit both runs from the same current, the larger of
       their two cut levels.
     - ``tests/test_candidate.py::test_common_cut_level_keeps_a_leakage_change_below_the_flag``, a
       listed miss: on a sweep computed from the S-EKV model, a leakage plateau of 0.2 to 5 nA
       still moves VT0 of the VDD sweep by 2.4 to 4.8 mV and n by 0.9 to 3.0% when both runs are
       fitted from the common level (pending row
       ``attempcontours:listed_miss:leakage_only_shift``).
   * - R-P4
     - The guide said three outliers among the first ten points neither make nor hide a plateau.
       Outliers of ten times on points 1 and 2 and a tenth on point 10 turn a rise of 0.08 decade
       a point into a median slope of -0.045, in 2 of 960 placements (computed).
     - low
     - The guide now gives the share. At 5% outliers it is about 2e-5 a sweep.
     - None; the figure is the review's computation.
   * - R-P5
     - The guide's pending key (``KIT/CORNER/DEVICE/TC``) had no bin, so two bins of
       ``pfet_01v8_hvt`` missing at 125 C would share one row (read from the guide).
     - low
     - The key has always carried the bin (``pfet_01v8_hvt_b32``); the guide now says so.
     - ``tests/test_transistors.py::test_figure_names_name_the_device_and_its_bin``.
   * - R-B2
     - The architecture accepts a reference that moves less than 1% and starts the Liberty
       push-out at 1%, while the guide's settings table gives 0.25% and 2% (read from both).
     - low
     - None. The settings table is the one figure of each: 2% was settled against ``signoff``
       (R2), and 0.25% is tighter than the plan's 1%.
     - ``signoff run`` on both configurations in CI (the 2% tables pass); the settings table.

Review of the comparison
------------------------

The draft of the guide's comparison section went to a design review while the comparison was
being built. A reviewer who had no part in it read the specification, the architecture and that
draft, and ran its own ngspice decks of the kit's schematic ``dfrtp_4`` at
``tt_025C_1v80`` (0.5 ns slews, 10% push-out, the plan's five rays) and of single devices, with its
own bracket search to 0.02 ps. The project's code was not run in the review. The raised threshold
was flagged on both the contour (median ratio 8.54) and the fingerprint (dVT0 +29.9 mV), and the
option changes stayed far below the flags (reltol: every ray within 0.02 ps; ``method = gear``:
median ratio 0.08). Finding R20 of the earlier review is listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - A contour whose asymptotes both move 8 ps earlier gives a median signed shift over limit of
       -5.41, so a one-sided flag never fires on a faster candidate.
     - medium
     - The flag takes the median of abs(shift) over limit, and the histograms keep the sign.
     - ``tests/test_compare.py::test_faster_candidate_is_flagged_and_keeps_its_sign`` and
       ``test_contour_flag_just_past_its_limit_on_both_sides`` (slower and faster).
   * - R-CMP1
     - A slow shipped corner moves the points along the baseline's rays by up to 375 ps
       (``ss_n40C_1v28``), past the 128 ps that four doublings of an 8 ps bracket reach, so the
       comparison would stop (shown by a run).
     - high
     - A candidate's brackets may double eight times, which widens them 256 times (to 4 ns on a
       ray), and a clock-to-Q run whose output edge is unfinished spaces its edges wider, as an
       unsettled one does.
     - The corner changes to ``slow_1p08V_125C`` (``benches/compare_ihp_corner.toml``, a median
       shift of 122 ps) and to ``ss_n40C_1v28`` (``benches/compare_slow_corner.toml``, 465 ps), in
       ``doc/comparisons.rst``;
       ``tests/test_errors.py::test_missing_output_edge_is_a_settle_error_that_widens_the_spacing``.
   * - R-CMP2
     - The draft called a positive shift a slower candidate. At a 10 ps data slew the raised
       threshold moves the setup axis by -12.8 ps and the hold axis by +12.2 ps: the window moves
       later and keeps its width (shown by a run).
     - medium
     - The guide defines the sign by the skews alone, and the report gives the shift of each
       asymptote and their sum, the change of the window's width.
     - ``tests/test_compare.py::test_shift_is_positive_where_the_candidate_needs_larger_skews``;
       the contour table of every report.
   * - R-CMP3
     - At the contour's 0.5 ns data slew the inner points have setup plus hold of 138 to 146 ps
       against an 833 ps ramp, so their data pulses peak at 58% of the supply, and the median of
       five rays is taken from such points (shown by a run).
     - medium
     - None in this change. The contour is traced at the middle slews of the kit's index by the
       plan, and the asymptote shifts are now reported beside the median.
     - Pending row ``attempcontours:finding:contour_runt_pulses``.
   * - R-CMP4
     - A card change to a bin that no compared cell uses (``vth0`` of ``nfet_01v8`` bin 32) leaves
       every run equal, so it cannot be told from the zero-offset test (shown by a run).
     - medium
     - A card change whose device or listed bins no device of the compared cells uses is refused.
     - ``tests/test_candidate.py::test_card_change_to_a_bin_no_cell_uses_is_refused``.
   * - R-CMP5
     - In the reviewer's deck ngspice put a ``pfet_01v8_hvt`` of W = 1.0 um into bin 40, while the
       bench's bin rule gives bin 32 (shown by a run).
     - medium
     - None: not reproduced. In the bench's own sweep deck a ``vth0`` edit of -0.1 V in bin 32
       moves the current of W = 1.000 um at 0.4 V by a factor of 15 and an edit of bin 40 leaves
       it, and W = 0.999 um behaves the other way, as the bin rule says (the test below, which
       prints the currents, in the CI of f387e85).
     - ``tests/test_candidate.py::test_bin_of_a_size_on_a_bin_edge_is_the_one_ngspice_takes``.
   * - R-CMP6
     - The ihp-sg13g2 cards have no ``vth0``, so an offset of ``vth0`` on ``sg13_lv_nmos`` would
       change nothing (read from the kit's model files).
     - medium
     - A parameter that the device's definition does not assign is refused. On ihp-sg13g2 the
       threshold is offset through the PSP instance parameter ``delvto``.
     - ``tests/test_cards.py::test_sky130_errors`` and ``test_ihp_delvto``;
       ``benches/compare_ihp_card.toml``.
   * - R-CMP7
     - The draft wrote the candidate's tables as Liberty without a Yosys mapping or a check
       between grid points (read from the documents).
     - medium
     - Both runs' Liberty are read by OpenSTA and mapped by Yosys, and a candidate table with more
       than one grid point is checked at every grid-cell centre and edge middle. An arc that misses
       is left out of the candidate's library and stops the comparison.
     - ``tests/test_candidate.py::test_comparison_liberty_reads_in_opensta_without_warnings_and_maps_in_yosys``
       and ``test_own_check_leaves_out_the_arc_that_misses_and_names_its_worst_point``;
       ``benches/compare_two_by_two.toml``.
   * - R-CMP8
     - A candidate at -55 C is fingerprinted without the thesis's figures at that temperature, and
       the draft gave no source for the Liberty header of a corner that the kit does not ship
       (read, and shown by a run).
     - medium
     - The strong-inversion figure is taken on every fitted sweep, and the filter figure is
       recomputed at a temperature that the baseline does not sweep. Such a corner keeps the
       baseline corner's Liberty header.
     - ``benches/compare_cold_extrapolated.toml`` in ``doc/comparisons.rst``.
   * - R-CMP9
     - The draft stopped on an anchor that does not capture, the architecture on one that no
       longer passes (read).
     - low
     - None needed: the anchor is judged by the push-out criterion against the candidate's own
       reference, which is settled as the baseline's is.
     - ``tests/test_candidate.py::test_candidate_whose_anchor_fails_names_the_cell``.
   * - R-CMP10
     - The limits of negative entries and the three boundary rules (1 or more, more than, at
       least) differ (read).
     - low
     - Every limit takes magnitudes. The boundary rules are the plan's, and each is tested just
       past both sides.
     - ``tests/test_compare.py::test_entry_flag_just_past_its_limit_on_both_sides`` and
       ``test_fingerprint_flag_just_past_each_limit_on_both_sides``.
   * - R-CMP11
     - The noise floor prints the 0.25 ps lattice, not the simulator's noise (below 0.02 ps for
       ``reltol``).
     - low
     - The report states the lattice beside the floor.
     - The noise floor section of ``build/compare/reltol-1e-4/report.md``.

Review of the plan for the remaining cells
------------------------------------------

A reviewer who had no part in the plan read the specification and the whole plan with its sections
on cells and pin roles, the full run and scale-out, ran its own ngspice decks of ``sg13g2_sdfbbp_1``
and ``dfrbp_2``, and recomputed the budgets from the benchmark report. It showed five faults
(R21 to R25). Each joins this table with the issue that builds its part; R22 came with the scan
cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The CI sample cells have no SCE, SCD, DE or SET_B. A landing that breaks the select's
       two-level merge, or changes ``liberty_pushout_pct``, rebuilds only the sample, and the
       committed ``sdfxtp_1`` tables keep the old method while ``signoff`` checks each constraint at
       one grid point only, so CI passes.
     - high
     - Each committed cells library names a digest of the modules that build decks, run, measure,
       search and write, the templates, the kit description and the bench, and CI fails when the
       checkout's differs (``atc digest``, first step of ``scripts/test``). CI also characterises
       one SCE setup entry at one grid point afresh at both stored levels and compares the larger
       with the committed entry within 1% or 0.5 ps (``atc spot benches/spot.toml``).
     - ``tests/test_digest.py::test_changed_file_fails_the_check_and_is_named`` (a module, a
       template, the kit description and the bench) and
       ``test_committed_libraries_match_the_checkout``;
       ``tests/test_spot.py::test_committed_entry_moved_by_two_picoseconds_fails`` and
       ``test_agreement_is_the_larger_of_one_percent_and_half_a_picosecond``; the spot step of
       every CI run.

Review of the scan cell as built
--------------------------------

A reviewer who had no part in the scan cell read the specification, the architecture and the
guide's new sections (data pins and stored levels, contours of a select, committed cells
libraries, the mapping miss and the CI order), but not the code. It ran its own ngspice decks of
the kit's schematic ``sdfxtp_1`` (5 ps step, 1% push-out against each level's own reference) and a
Yosys run. It found no fault in the merged verdicts of the own check, in the combination of a
select's levels along a contour (a combined clock-to-Q within 10% of the larger reference is
exactly every level within 10% of its own), or in the side states of asynchronous pins.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-S16-1
     - The one spot entry (rising SCE, 1500 ps clock, 10 ps data) lies where the level with D high
       and SCD low is the larger, so a merge that always returned that level would match it,
       while the falling SCE's larger level is the other one in the review's runs; a merge by
       magnitude would be optimistic on the negative holds and is never spot-checked (run and
       read).
     - medium
     - The merge takes the larger signed value and is tested in both orders and on negative
       holds; the spot entries add the falling SCE setup and an SCE hold. Both levels of each
       entry are not yet in the run report.
     - ``tests/test_merge.py::test_select_table_takes_the_larger_level_at_every_grid_point`` and
       ``test_negative_hold_entries_take_the_larger_signed_level``; ``benches/spot.toml`` in every
       CI run.
   * - R-S16-2
     - The digest covers the package's modules, templates, kit description and bench, but not the
       kit's model files or Liberty header, the extracted netlist, the ``signoff`` configuration
       or the tool versions, so a change there leaves it unchanged (read).
     - medium
     - None in this change beyond the issue's list. The spot entries re-run the extraction and
       the models, and ``signoff`` re-simulates the library's delays.
     - Pending row ``attempcontours:finding:digest_scope``.
   * - R-S16-3
     - ``atc publish-cells`` took the digest of the checkout at publishing, so an edit made after
       the run would be stamped on the library that older files built (read).
     - low
     - ``atc run`` records the file digests in its report before it starts, and
       ``publish-cells`` refuses a checkout that differs from them.
     - ``tests/test_digest.py::test_file_changed_after_the_run_refuses_the_publish`` and
       ``test_run_without_a_recorded_digest_cannot_be_published``.
   * - R-S16-4
     - SCD was tested with D held low only, but its ``when : "SCE"`` covers both levels of D; with
       D high the falling SCD setup was 5.2 ps (2.6%) and 16.6 ps (2.7%) larger at 10 and 1500 ps
       data slews, which the own check never saw (run).
     - medium
     - Every assignment of the other data pins that the condition allows is a stored level, so D
       and SCD are each tested at both levels of the data pin that their condition does not read.
     - ``tests/test_roles.py::test_scan_flop_views_hold_the_select_and_store_both_levels_of_the_other_data_pin``;
       the cells run named in ``method.rst``.
   * - R-S16-5
     - The ``sdf_cond`` written on D and SCD has no matching conditional ``$setuphold`` in either
       kit's Verilog model, so an SDF written from it would not annotate there (read).
     - low
     - None in this change: the bench writes no SDF yet, and OpenSTA takes the ``when``.
     - ``tests/test_conditions.py``; pending row ``attempcontours:format:sdf``.
   * - R-S16-6
     - Yosys's ``dfflibmap`` cannot map onto a library of scan cells only, but a techmap made from
       the roles (SCE and SCD tied low) maps a register onto ``sdfxtp_1``; the pending row is kept
       for the whole library, and CI does not map the committed library (run).
     - medium
     - None in this change.
     - Pending row ``attempcontours:mapping:cells/sky130A/tt_025C_1v80``.
   * - R-S16-7
     - The budget lines do not hold the pytest run, the second comparison, the spot step or the
       install, and 3,600 worker seconds at 95% use is 31.6 minutes on 2 cores (read).
     - medium
     - The whole CI is measured on 2 cores instead, and the tests run beside the sign-off.
     - ``doc/benchmark.rst`` (52 minutes 16 seconds at f326fbe); pending row
       ``attempcontours:budget:ci_two_cores``.
   * - R-S16-8
     - Where the larger level switches inside a grid cell, the interpolated larger table can
       exceed the true larger entry by up to half the largest corner difference away from the
       centre and edge middles, which the own check may not see (worked construction and run).
     - low
     - None in this change.
     - Pending row ``attempcontours:finding:select_switch_inside_cell``.
