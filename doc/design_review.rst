Design review findings
======================

The plan was reviewed before any design work by three reviewers who saw only the
requirements and the plan, and later by a second reading of the plan. This table
keeps each finding with the case that fails, its severity, the fix that was made or
the reason there is none, and the test or run that covers it. A row whose covering
test belongs to a later step says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - sg13g2_IOPadOut4mA at slow crawls or stops with "Timestep too small" at the
       pad's ``DCNDiode`` with the kit's ``dantenna`` model.
     - high
     - Every ``dantenna`` instance calls a project copy with ``tt=0``
       (``padmodels.netlist.prepare_sg13g2``); ``signoff`` gets the same netlist.
       The recipe was chosen by measuring it against the ``gmin`` recipes.
     - ``padmodels convergence`` (reports/convergence.md); CI characterises
       Out4mA and Out16mA at slow.
   * - L2
     - A relevance test from DC levels alone drops SLOW, VTRIP_SEL and IB_MODE_SEL
       on the sky130 GPIO.
     - high
     - ``gpio.screen`` takes a pin as relevant when it changes the truth-table
       rows, or when flipping it alone moves a delay or transition at the middle
       of the kit grid by more than half the arc bound (``modes.moves``).
     - tests/test_sky130_discovery.py::test_slow_split_at_the_probe_point, which
       runs the screen on the extracted netlist in every CI run;
       tests/test_modes.py for the bound just past its limit in both orders;
       reports/sky130_gpio_arcs.md for the whole screen at tt.
   * - L3
     - An aborted transient exits with code 0 and keeps its measures.
     - medium-high
     - A point counts only when its last time point equals the stop time, its log
       holds no abort, error or failed measure, ngspice exits with 0 and every
       ``wrdata`` file ends at the stop time (``spice.judge``).
     - tests/test_spice_rules.py: the kit's own Out4mA deck at default ``gmin``
       must fail, and logs cut short, aborted or with a failed measure must fail.
   * - L4
     - The 1 kOhm pull of the disable bench adds an RC delay that grows with load.
     - medium
     - The disable bench holds the pad at the output threshold by an ideal source
       and ends at 10% of the driver current (``benches.disable_point``). The
       written disable tables are flat across the load by measurement.
     - tests/test_disable_crosscheck.py: a second, independently written
       simulation (its own deck, ``pwl`` enable, 5 ps steps, crossings found in
       Python) agrees with the committed TriOut4mA typ sample within 1.7 ps at
       0.33 ns and 2.5 ns, both edges, delays and transitions.
   * - L5
     - The cache key missed what ``.spiceinit`` loads.
     - medium
     - The key covers the deck, the ngspice version line, ``PDK_ROOT``, ``PDK``,
       the ``.spiceinit`` text and every file that ngspice reads, OSDI binaries
       included (``spice.cache_key``, ``spice.files_read``).
     - tests/test_spice_rules.py: one changed byte in a nested model file, another
       ``.spiceinit`` and another ``PDK_ROOT`` each give a new key.
   * - B1
     - The CI sample's slow corner did not simulate at all.
     - high
     - As L1. Per-point costs are measured at every corner before the CI budget is
       fixed.
     - reports/convergence.md holds the cost per point at each corner.
   * - B2
     - A 64-point sky130 session breaks the 30-minute guard.
     - high
     - Session size is a count per kit (``session_points`` in the kit data file).
       The sky130 counts are set from the measured smoke-run cost.
     - The sky130 smoke run in this step; the split by load range belongs to the
       sky130 characterisation step.
   * - B3
     - The sky130 release run does not fit 4 h per corner on 8 cores.
     - high
     - Not built yet. One corner per invocation, resumable through the cache.
     - Later step (sky130 release run). Listed in signoff/pending.
   * - B4
     - ``signoff run`` on the sky130 GPIO was not budgeted.
     - medium
     - Not built yet. The first sky130 library is run with ``--only arcs`` and
       ``patience`` is set from it.
     - Later step. Listed in signoff/pending.
   * - B5
     - ``[[fault]]`` builds re-characterise whole pads.
     - medium
     - Not built yet. Each fault's build remakes one pad at one corner.
     - Later steps, with each fault. Listed in signoff/pending.
   * - O1
     - Out4mA, TriOut4mA and InOut30mA abort after their crossings at slow.
     - high
     - As L1. Transients end one and a half settle times after each edge, where
       the settle time is measured at the heaviest grid point.
     - ``padmodels convergence`` runs the grid extremes of the four proof pads at
       every corner.
   * - O2
     - ``signoff`` simulates neither the enable nor the receive arcs of a
       bidirectional pad and compares no pad capacitance.
     - high
     - ``tool:`` rows in signoff/pending name what ``signoff`` left out in the
       run ``signoff three-state 2026-12-22`` (reports/signoff_coverage.md). The
       ``direct_runs_*`` benches re-simulate exactly those arcs and
       capacitances, on and between grid points, with spec rows at 5% or 2 ps
       and capacitance within 5%.
     - The spec rows ``direct_*`` of signoff/sg13g2_io.toml in every CI run;
       tests/test_direct_helpers.py for the sampling, the bound and the
       expression reader.
   * - O3
     - SLOW=1 on the GPIO is twice as slow at 15.58 pF and the receive arcs peak in
       different states.
     - high
     - As L2. The receive arcs are screened over the mode pins with the driver
       off, and their trip points are read from a slow ramp of the pad per state
       (``gpio.trip_points``), since ngspice's DC sweep of the extracted GPIO
       restarts every value by gmin stepping and loses the hysteresis branch.
     - As L2; tests/test_gpio_trips.py for the ramp's rail check just past 1 mV
       and a missing measure; the receive rows and trip points of
       reports/sky130_gpio_arcs.md, with a second ramp of twice the length.
   * - O4
     - ``C_comp`` cannot be taken with the driver off on a pad with no enable.
     - medium
     - Not built yet. ``C_comp`` will come from a small-signal bench.
     - Later step (IBIS). Listed in signoff/pending.
   * - O5
     - Senses from output edges make every enable arc ``non_unate``.
     - medium
     - A three-state arc takes its sense from the enable edge that turns the pad
       on or off (``discovery.discover``).
     - tests/test_discovery.py: the enable and disable senses of an active-high
       and an active-low enable against their truth tables; ``signoff``'s arcs
       check simulates the enable arcs of TriOut4mA from those senses. On the
       sky130 GPIO, tests/test_modes.py holds the same rule for the enable arcs
       of a mode table and for the open-drain data arcs (``three_state_enable_fall``
       ``negative_unate``, ``three_state_disable_rise`` ``positive_unate``), and
       reports/sky130_gpio_arcs.md sets each discovered sense beside the kit's.

Second reading of the plan
--------------------------

These cases were found by reading the plan. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI runs the whole sky130 sign-off, which cannot end within 60 minutes, and a
       clean clone has no sky130 library to judge.
     - high
     - CI runs the sg13g2 configuration only. The sky130 sign-off runs whole in the
       release run, and CI prints that run's name, verdict and source revision,
       marked as not run in CI. Not built yet, because no sky130 library exists.
     - Row ``padmodels:ci:sky130_release_run`` in signoff/pending.
   * - 2
     - One IBIS model stands for every drive and input mode of the sky130 GPIO, so a
       board simulated with SLOW=1 gets the SLOW=0 edge.
     - high
     - Each distinct driver and receiver state gets its own ``[Model]``, named by
       its pin levels under ``[Model Selector]``, and playback and I-V run on each.
       Not built yet.
     - Row ``padmodels:format:ibis_model_per_state`` in signoff/pending.
   * - 3
     - A median over a whole kit and corner passes while every table of one pad is
       wrong, so the planted driver-length fault would be missed.
     - high
     - The kit comparison (``padmodels compare``) takes a median per pad, arc
       class and corner, and the ``kit_comparison`` bench of the sign-off
       configuration holds every median and the worst of them to 25%.
     - tests/test_compare.py: the worst pick on unequal medians in both orders.
       The planted fault ``driver_length_doubled`` (Out4mA's output clamps at
       twice their length) must fail ``kit_worst_median`` in the faults check.

Review of the changes after the first step
------------------------------------------

These findings came from one fresh reviewer of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - An arc from ``c2p`` to ``p2c`` through the enabled driver loads ``p2c`` and
       leaves the pad unloaded, so it is about 6.6 ns too fast on the sky130 GPIO
       at 90.3 pF.
     - high
     - No arc runs through the pad to a receive output. STA composes the path.
       The run prints the states in which the truth table shows that path.
     - tests/test_discovery.py (``through_pad``); ``signoff`` notes the arc as
       left out, and reports/signoff_coverage.md says why.
   * - C2
     - A pending row that names an accuracy gate passed or failed by its wording.
     - high
     - Every row of signoff/pending starts its reason with ``tool:``, ``unmet:``
       or ``not built:``, and ``padmodels.checks.pending`` parses the list in
       scripts/check.sh. A row that does not parse, an ``unmet:`` accuracy row, a
       ``not built:`` accuracy row whose part is built, and a ``tool:`` row whose
       stand-in spec row is missing or failed in report.json each fail CI.
     - tests/test_pending.py plants each kind of bad row in a copy of the list.
   * - C3
     - Open-drain, weak-pull and input-only states give a singular two-waveform
       solve and fit no ``Output``, ``3-state`` or ``I/O`` model.
     - high
     - Not built yet. The model type will follow from each state's truth-table
       rows, with one fixture for one-sided buffers.
     - Later step (IBIS). Listed in signoff/pending.
   * - C4
     - Typ, min and max taken from sky130 corners of 3.3 V and 5.5 V IO supplies.
     - medium
     - Not built yet. Columns come from corners of one IO supply class.
     - Later step (IBIS). Listed in signoff/pending.
   * - C5
     - Every fast point of a receive column gets the window of its slowest slew.
     - low
     - Not built yet. Each point will stop at the end of its own ramp plus its
       column's settle time.
     - Later step (stop time per point).

Review of the three-state and receive step
------------------------------------------

The plan of this step (truth table, three-state and receive benches, the disable transition, the kit
copies without a twin, the direct runs and the truth-table stand-in) was given to one fresh reviewer with
the requirements. R2 was partly reproduced by the reviewer's run; the others were found by reading. Each
was then checked here as stated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - OpenSTA adds the pad pin's own capacitance to the net load, so a table
       indexed by the external load is read too high. Checked with OpenSTA:
       InOut30mA at typ with ``set_load 1`` is read at 1.24 pF, TriOut4mA at
       1.11 pF. From the written tables that is up to 10.1% on a transition at
       the lightest grid load.
     - high
     - Measured both ways in the timed-paths step. Indexed by total load, the
       tables read the ring's enable paths within 0.3% in OpenSTA but fail 4 of
       72 items of ``signoff``'s arcs check (worst 1.70 of the bound), which
       places the index value as external load (run ``self load 2026-12-23``).
       Indexed by external load they pass every item (worst 0.20) and the enable
       paths at 1 pF read 2.8% to 4.6% slow in OpenSTA (run ``timed paths
       2026-12-23``). The tables stay indexed by external load, the timed-paths
       gate holds the OpenSTA side to 10%, and
       padmodels:design:three_state_self_load stands as unmet with both figures.
     - The ``timed_paths`` bench (spec rows ``timed_paths_rise`` and
       ``timed_paths_fall``) in every CI run, which also prints the total-load
       reading of each path; tests/test_self_load.py;
       tests/test_ring_findings.py::test_total_load_copies_move_only_the_three_state_pads.
   * - R2
     - The receiver trips at about 18% of the IO swing, so the receive delays
       move with the input slew, while the kit's rise table is flat.
     - high
     - No change to the measurement. The kit comparison of the receive arcs
       passes (medians 4.6% to 5.2%, run ``kit comparison three-state
       2026-12-22``), and negative receive delays are written as measured.
     - The kit comparison in every CI run; ``direct_inout30ma_arcs``.
   * - R3
     - The 0.01 Ohm switch holds the pad at its rail even if the driver is
       already on, so the starting-level check could not fail.
     - medium
     - The switch must carry under 1 uA before the enable edge
       (``characterise.check_enabled``).
     - Every enable point in CI; none has failed it.
   * - R4
     - A disable current that turns round past 10% would pass a signed crossing.
     - medium
     - The bench measures the current's extremes after the edge and fails a
       reversal past 10% of its value before the edge
       (``characterise.check_disabled``).
     - Every disable point in CI; none has failed it.
   * - R5
     - OpenSTA does not build a path through an ``inout`` pad by default.
     - medium
     - The README tells you to set
       ``sta_internal_bidirect_instance_paths_enabled 1`` for a loopback, and
       the timed paths set it for the loopback through InOut30mA.
     - The gated path ``in_b_loopback_io30_to_out4`` of the ``timed_paths``
       bench;
       tests/test_ring_findings.py::test_loopback_runs_through_the_bidirectional_pad.
   * - R6
     - The enable polarity fault is caught by the truth-table row only, not by
       a timing value.
     - medium
     - No change. With the polarity inverted the direct runs drive the pad from
       a state the library calls driven but the circuit reads as Z, and stop
       with an error, which is no catch. The truth-table mismatch count is a
       value, and it changes from 0 to 4.
     - The ``enable_polarity_inverted`` fault in every CI run.
   * - R7
     - The disable transition can exceed the combinational transition of the
       same entry and so set the pad's slew in OpenSTA: up to 1.33 times on
       InOut30mA (run ``run 2026-12-22 CI sample three-state``); at most 0.35
       times on TriOut4mA.
     - low
     - Not capped, because a capped table would no longer be a measured figure.
       Listed here and in the closing note of the step.
     - None.
   * - R8
     - ``check_default`` compares nothing on sg13g2; the receive state check
       ran at one grid point only.
     - low
     - ``check_default`` is tested on written Liberty cases with a default that
       is faster than a conditional arc. The receive state check now also runs
       at the far corner of the grid.
     - tests/test_default_arc.py; every receive arc in CI.


Review of the extraction, refinement and timed-paths plan
---------------------------------------------------------

The rows below are the findings of that review which the grid refinement step closes, with the miss that
opened the step. D3, D4 and D5 belong to the timed-paths and sky130 steps and stay with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F14
     - An unseen point of the receive rise delay of InOut30mA at typ missed an
       independently written transistor simulation by 1.5 times the bound (the
       absolute 2 ps, since the delay crosses zero inside the slew index), in an
       interval that the direct runs did not sample. Bilinear interpolation of
       the four grid runs around it gave the table's value.
     - high
     - ``padmodels refine`` probes every cell at 0.6 of both intervals and adds
       the midpoints of every cell that misses by more than half the bound, for
       at most three rounds. In run ``refine 2026-12-22`` the receive arc of
       InOut30mA missed by up to 1.611 (typ), 2.868 (slow) and 0.875 (fast) of
       the bound on the kit's grid and by at most 0.491, 0.419 and 0.444 after
       refinement. The direct runs now judge one third of every interval of
       both axes, so every cell of the arcs that they stand in for.
     - tests/test_refine.py (splits, the threshold, a table that still misses);
       ``direct_inout30ma_arcs`` and ``direct_triout4ma_arcs`` in every CI run;
       reports/grid_refinement.md.
   * - D1
     - Probes at cell centres would sit on ``signoff``'s one between-point, so
       the arcs that it simulates would be judged where the fit had already
       looked.
     - high
     - Probes lie at 0.6 of each interval, which never meets a cell centre or
       one third of an interval of the written table after any number of
       splits.
     - tests/test_refine.py: exact fractions after one, two and three splits,
       and the product's own probe, split and one-third code on the kit's grid
       after one, two and three splits of its last cell.
   * - D2
     - Probing every cell centre and line midpoint in CI cost about 6,200 sg13g2
       points, 33 to 70 minutes on 2 cores.
     - high
     - One probe a cell, new points only where a probe misses, and refinement
       only in ``padmodels refine``. Its index is committed in
       ``src/padmodels/kits/sg13g2_index.toml``, and ``padmodels run`` and CI
       simulate that index and probe nothing.
     - tests/test_refine.py: a characterisation on a refined entry measures its
       grid once and nothing else; a garbled or missing index file fails.


Review of the Liberty completeness and robustness plan
------------------------------------------------------

The plan of this step (the checks and studies folders, files written under a temporary name, voltage groups
and design-rule limits, the resistor section of each corner, per-table kit medians and findings, run folders
of their own, the hang guard, the direct runs' worker count and the pending rules) was given to one fresh
reviewer with the requirements only. Each finding was found by reading the plan, then checked here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The plan took the hung point from the last ``@@point`` marker of the
       log. A marker lost with the killed process would make a finished
       point fail and the real hung point run again.
     - high
     - The first point without its ``@@done`` is the one that hung. The log
       is read line by line (``stdbuf -oL``).
     - tests/test_hang_guard.py: a stand-in ngspice that hangs before point
       3 prints its marker fails p3 only, stores p0 to p2 and runs p4 and p5
       in one new session.
   * - P2
     - A guard on the whole session would kill the last point of a long,
       healthy session (16 sky130 points of about a minute each fill half of it)
       and, with no retry, fail it for good.
     - high
     - The guard counts from the last point marker, so it bounds one point,
       not a session.
     - tests/test_hang_guard.py: six points of one third of the guard each
       run in one session of twice the guard, and every point is stored.
   * - P3
     - A hang before the first point or after the last had no defined
       outcome, and a hang while loading could be retried once a session.
     - medium
     - A hang before the first point fails every point of the session, with
       its log, and starts no new session. A hang while quitting keeps every
       point.
     - tests/test_hang_guard.py: hang while loading (one session, every
       point failed), hang at quit (every point stored).
   * - P4
     - A kit group that no written pin names (``input_voltage (pad)`` on an
       output-only pad) would fail the write under the plan's rule.
     - high
     - A group that no written pin names is left out. Pins of two supplies
       that name one group still fail the write.
     - tests/test_liberty_writer.py: Out4mA writes ``input_voltage (core)``
       and ``output_voltage (pad)`` only; a group named on two supplies
       fails.
   * - P5
     - A kit group with threshold levels (``vil 0.8``, ``vih 2.0``) would be
       rewritten to the rails and change its meaning.
     - medium
     - The writer rewrites only groups whose high and low levels equal their
       maximum and minimum, and refuses any other group with its name. Every
       sg13g2 group is of that kind.
     - tests/test_liberty_writer.py: four kit groups with a level inside the
       rails, a missing level or a level that is no number, each refused.
   * - P6
     - OpenSTA adds the pad pin's own capacitance to the load that it holds
       against ``max_capacitance``, so a load just inside the grid on a
       bidirectional pad can read as a violation.
     - medium
     - ``max_capacitance`` stays the largest load of the pin's tables, where
       OpenSTA reads them, and the README says that OpenSTA counts the pin's
       own capacitance in the checked load. The index convention stays open
       as ``padmodels:design:three_state_self_load``.
     - tests/test_liberty_limits.py: loads and slews at 0.99 and 1.01 of
       each limit on InOut30mA.
   * - P7
     - Limits taken from index_1 and index_2 assume that variable_1 is the
       slew.
     - low
     - No change. The limits are read from the writer's own templates, whose
       variable_1 is always ``input_net_transition`` and variable_2
       ``total_output_net_capacitance``.
     - tests/test_liberty_limits.py: each limit equals the last index entry
       of its template.
   * - P8
     - A run folder that reached the deck text or the cache key would stop
       every later run from finding the cache.
     - medium
     - Decks and keys hold no run folder.
     - tests/test_two_runs.py: a third run on the shared build simulates no
       point.
   * - P9
     - Fixed temporary names, a run that clears ``build/runs`` or two runs
       writing one Liberty folder would mix two runs.
     - medium
     - Temporary names come from ``mkstemp`` in the target folder, no run
       removes a run folder, and ``padmodels run --lib`` gives each run its
       own Liberty folder.
     - tests/test_two_runs.py: two runs at once on one build folder, two run
       folders, both libraries equal to a lone run's.
   * - P10
     - An OpenMP build of ngspice would start ``OMP_NUM_THREADS`` threads in
       each of that many workers.
     - high
     - Each ngspice process runs with ``OMP_NUM_THREADS=1`` as well as
       ``set num_threads=1``. Under ``signoff`` the direct runs take their
       worker count from ``OMP_NUM_THREADS``, which must be a positive whole
       number, and a ``-j`` other than it fails.
     - tests/test_direct_workers.py: the count in and out of ``signoff``, a
       missing or garbled count, and a ``-j`` that differs.
   * - P11
     - Moving the check modules would break ``python -m padmodels.pending``
       and the fault patches.
     - high
     - No forwarding modules were kept. Every caller (scripts/check.sh, the
       README, the tests) names the new module, ``padmodels compare``,
       ``direct``, ``findings``, ``stoptime`` and ``convergence`` keep their
       names, and both fault patches touch files that did not move.
     - tests/test_faults.py: both patches apply with no offset or fuzz; the
       ``signoff`` faults in every CI run.
   * - P12
     - Recognising a gate by words in the row's name moves the text match
       rather than removing it.
     - medium
     - A pending row is matched to the ``[[spec]]`` and ``[[bench]]`` rows of
       the configuration whose name or figure holds every word of its key,
       and a matched row is a gate when its bench is a gate's bench. An
       ``unmet:`` row on a spec row that a ``tool:`` row names as its
       stand-in fails. ``signoff``'s configuration has no field that could
       mark a gate, so the bench is the mark.
     - tests/test_pending.py: gates in nine spellings, an unmet truth-table
       stand-in, a truth table that stands in for nothing.

The reviewer also noted that ngspice under a file-size limit is ended by SIGXFSZ. The size-limit tests
therefore call ``liberty.write`` and ``output.write_text`` in a subprocess after any simulation
(tests/test_output.py). The written ``voltage_map`` and the decks' supplies come from the same kit header,
through the corner's ``supply``, so no separate check was added for them.

Review of the sky130 extraction and cost plan
---------------------------------------------

The plan of this step (the PAD load index, the flat extraction and its comparison with the schematic, the
prepared netlist, operating-point seeds, the cost study, the kit gap study and the CI smoke) was given to
one fresh reviewer with the requirements only. The reviewer read the kit files, the source and the files of
the first extraction and cost runs, and ran no simulation. Each finding was then checked here. D4 and D5
of the earlier review close in this step and are listed first.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - The kit's PAD indices are its own pin capacitance plus an external
       load, so reading them as external loads misplaces the light columns.
     - high
     - The kit reading fits each PAD table's index as an offset plus a
       geometric series, fails on any other index, holds every table to the
       pin capacitance (timing) or to no offset (internal power) unless the
       kit data file lists the offset with its count, and the grid is the
       external series. The eight DM=100 tables at ss sit 5.1 fF below the
       pin capacitance and are listed.
     - tests/test_load_index.py: the kit at three corners, an index just
       inside and past the printed tolerance, unequal series in both orders,
       offsets just inside and past 1e-4 pF, unlisted and miscounted offsets;
       tests/test_sky130_netlist.py reads the kit at external load plus the
       table's offset against a hand calculation.
   * - D5
     - The extracted netlist's operating point at tt fell back to a
       transient start-up that ngspice repeats for every analysis.
     - high
     - Two causes were found. 150 nodes that touch only capacitors left the
       DC matrix singular, and the default solver failed gmin and source
       stepping on what remained. The prepared netlist holds each such node
       by 1 GOhm to ground, and every sky130 deck takes KLU, whose operating
       point converges in about 2 s at every corner. The ``.nodeset`` seed
       was built and checked, and it misses at tt (E1), so no deck is
       seeded. One net that only leakage sets (x1.n74) keeps its level open
       within ngspice's tolerance, which moves the fall delay between
       solvers at tt and ff; it stands in ``signoff/pending``.
     - reports/sky130_costs.md (run ``sky130 costs 2026-12-23``); the CI
       smoke; tests/test_seed.py; the listed miss
       ``test_seeded_operating_point_at_tt``.
   * - E1
     - The seed check failed at tt, yet the seeded deck went on being used.
     - high
     - No product deck is seeded. The cost study keeps its seeded arms as a
       measurement and records each check with its worst node. The miss
       stands in ``signoff/pending`` as ``padmodels:design:sky130_seeded_op``
       with its figures.
     - tests/test_sky130_kit.py: ``test_seeded_operating_point_at_tt``, a
       listed miss; tests/test_seed.py: the comparison just inside and past
       the tolerance.
   * - E2
     - The 0.1% and 0.5 ps check of the chosen options was never called, and
       one failed point would have lost every figure of the study.
     - high
     - Each arm is written to its own record as it ends, and a failed arm is
       recorded with its error. The report compares the chosen arm with the
       default solver, one process a point, the seeded arms and the 20 ps
       receive step at every corner, and ends with exit code 1 on any entry
       past both limits. It does so for the run ``sky130 costs 2026-12-23``:
       KLU against the default solver misses on the fall delay and
       transition at tt and ff, and the scaled receive step misses between
       two runs of one deck. Both stand in ``signoff/pending``.
     - reports/sky130_costs.md; tests/test_sky130_costs.py.
   * - E3
     - No first-pass estimate was made, while the first transients already
       pointed past the budget.
     - high
     - The report estimates each corner's first pass from the kit's delay
       grids and the chosen arm's seconds, at the benches' 20 ps step and
       with the receive step scaled to the slew. The excess stands in
       ``signoff/pending``.
     - reports/sky130_costs.md; tests/test_sky130_costs.py.
   * - E4
     - The smoke ran the default solver and held its values only to a wide
       range, so a threefold change would pass.
     - high
     - KLU is the kit's option, the smoke is held to a committed reference
       within 0.5 ps or 0.1% together with the netlist's SHA-256, the
       options and the ngspice version, a second extraction call must come
       from the cache, and the smoke prints its share of the CI budget.
     - tests/test_sky130_kit.py: the smoke, and a reference moved by 0.2%,
       other options, a missing and a garbled reference, which fail.
   * - E5
     - The ESD clamps' 5.57 um is Magic's reading of a flanged gate (the
       kit's netgen set-up, section on the MOS ESD transistors), not a drawn
       width.
     - medium
     - The fact's reason says so, and the prepared netlist gives both
       clamps the schematic's 5.4 um, the one size of that model in the
       schematic.
     - tests/test_extraction.py: both swapped instances at w=5.4 l=0.6.
   * - E6
     - Magic joins the pieces of a cell that carry one label name, which
       would hide an open between two pieces of one port.
     - medium
     - A second pass extracts with every label made unique. VDDIO, VSSIO
       and VSSA come apart into two pieces each, which the pad ring joins,
       and they are listed facts. Any other port that comes apart fails.
     - the extraction of every CI run; tests/test_extraction.py: a fact
       count off by one fails.
   * - E7
     - The seconds are wall-clock figures of six arms at once.
     - medium
     - The report names the concurrency and gives ngspice's accepted time
       points beside the seconds, which do not depend on the machine's load.
       Repeated and interleaved arms were not run.
     - reports/sky130_costs.md.
   * - E8
     - The 550 pF and receive points ran in a few arms only, and no point
       was held to the hang guard.
     - medium
     - The receive point runs in five arms, the 550 pF point in the chosen
       arm, and the receive point at the benches' 20 ps step at tt. The
       report gives the slowest point against the 30-minute guard.
     - reports/sky130_costs.md.
   * - E9
     - The kit gap at 1 and 5 pF depends on how the kit table is
       interpolated across a knee.
     - medium
     - The gap report reads the kit with the project's one bilinear
       interpolation and states it. The grid loads 2.345 and 14.46 pF,
       which need no interpolation, are not in the gap study; the cost study
       runs them at 0.26 ns on both netlists.
     - reports/sky130_netlist.md; reports/sky130_costs.md.
   * - E10
     - Any fitted offset passed and was only flagged.
     - low
     - As D4, unlisted offsets fail.
     - tests/test_load_index.py.
   * - E11
     - Magic's warnings were not read, netgen's property parser had never
       run, and sorting the ends of every two-terminal device would hide a
       reversed diode.
     - low
     - Every Magic warning line and every feedback entry is a listed fact
       with its count. Property entries with unequal names, values that are
       not numbers or one device fail. Only resistors are written with
       sorted ends. The reviewer also read the eight local-interconnect
       devices as 237 to 278 Ohm; at 12.8 Ohm a square, 0.23 um wide and
       0.005 um long they are about 0.3 Ohm, and each has both ends on one
       net.
     - tests/test_extraction.py: property rows and garbled entries;
       tests/test_flat.py: a diode keeps its order.
   * - E12
     - The cache key left out netgen's version, netlist.py and the model
       files, and the floating-node count was not held.
     - low
     - All three join the key, and the count of nodes that touch only
       capacitors is a kit data figure that the extraction holds. The
       findings report states the device-count rule: netgen's merged counts
       (967 on both sides) together with the listed facts.
     - tests/test_extraction.py: the key and a changed count.


Closing the timed-paths findings
--------------------------------

The pad-ring step closes D3 of the review of the extraction, refinement and timed-paths plan, with R1 and R5
above. Building it showed three more cases, which are listed here with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D3
     - OpenSTA's falling pad path from the enable of InOut30mA runs through
       the ``three_state_disable`` arc, 42% to 83% slower than the enable fall
       at 1 pF, and a pad turning off on a board net crosses no threshold for
       ngspice to measure.
     - medium
     - Enable paths are timed with ``-rise_from`` on the enabling edge, which
       the written ``three_state`` (``!c2p_en``) gives, the disable arcs stay
       with the direct runs, and the ngspice run holds the pad's port at the
       opposite rail until the enable crosses its threshold.
     - tests/test_ring_findings.py::test_enable_paths_start_at_the_enabling_edge
       and ::test_written_three_state_enables_on_the_rising_c2p_en; the gated
       paths ``in_en_to_tri4_high`` and ``in_en_to_tri4_low``.
   * - T1
     - A lumped SPEF net whose only capacitor sits on the port is dropped by
       OpenSTA 3.1.0 without a warning (wire capacitance 0), so the 1 pF and
       5 pF cases were timed unloaded, up to 71% fast.
     - high
     - The lumped net puts its capacitor on the pad pin and joins the port
       through 1 mOhm.
     - tests/test_board.py (the committed SPEF with the capacitor on the port
       reads 0 pF, the project's reads 5 pF, and every board net's total is
       read back with ``report_net``).
   * - T2
     - The xor's side input is free in STA, which took its slower
       ``B == 1`` arc while ngspice held ``B`` at 0.
     - medium
     - The held inputs of each path are set by case analysis in STA as in
       ngspice.
     - The ``in_a_xor_to_outx`` path, printed stage by stage in every CI run.
   * - T3
     - The ring's operating point fails at ngspice's default ``gmin`` once a
       standard cell loads a ``p2c`` net ("trouble with padmodels_darea" at
       an input pad's DCNDiode).
     - medium
     - The ring decks add ``.option gmin=1e-11`` from the kit data file. The
       pad libraries are characterised without it. With the xor replaced by a
       resistor, the deck of ``in_a_to_out16`` at typ and 5 pF reaches its
       operating point at the default ``gmin`` (through ngspice's transient
       start-up), and ``gmin=1e-11`` moves its path delays by at most 6 fs.
     - That one-off comparison; tests/test_path_crosscheck.py, whose
       independently written deck of the same path agrees with the ring deck
       within 0.04%.


Review after the refinement, Liberty and sky130 extraction steps
----------------------------------------------------------------

These findings came from trying about 25 hostile inputs and mutants on the refinement, Liberty
completeness and sky130 extraction steps after they landed with CI green. Each failing case below was
reproduced on the code before the fix, and each fix comes with the test named beside it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - ``padmodels:kit:median_error``, ``padmodels:analysis:timed_path`` and
       ``padmodels:analysis:unseen_points`` as ``unmet:`` rows, and a
       ``tool:`` row keyed on ``sg13g2_io:spec:kit_median``, each passed the
       pending check with 0 faults, because a key named a gate only through
       the exact words of a spec row or bench.
     - high
     - A key also names a gate by its own words (split at every non-letter
       and change of case, a plural ``s`` dropped, neighbours joined), from a
       word list per gate, and a check part of ``kit`` alone names the kit
       comparison. A ``tool:`` row keyed on a gate fails as an ``unmet:`` one
       does, while a gate named only as a stand-in stays allowed. The IBIS
       playback and I-V checks joined the gates, waiting for
       ``padmodels:format:ibis``, and the sky130 kit comparison row went into
       the row of the tables that it guards.
     - tests/test_pending.py::test_issue_spellings_of_a_gate_fail_the_check_script,
       ::test_key_past_every_row_naming_a_gate_fails,
       ::test_tool_row_keyed_on_a_gate_fails,
       ::test_tool_row_naming_a_gate_only_as_stand_in_passes,
       ::test_words_that_only_look_like_a_gate_name_none and
       ::test_ibis_gates_wait_for_the_ibis_format.
   * - H2
     - A refined index entry of ``sg13g2_IOPadIn_`` was read as absent, a
       stray added point was found in ``Index.get`` after 240 points of other
       arcs, an index cut at an entry boundary read as whole, and a pad and
       corner with no entry ran on the kit's grid unasked.
     - high
     - ``prepare`` checks the whole index against the kit data (pad, corner,
       arc and grid of every entry, all faults listed at once) before any
       netlist is prepared. The index states its entries per pad and corner in
       ``[count]``, which the reader checks both ways. A pad and corner with no
       entry runs only with ``--kit-grid``, and its Liberty header then says
       that the grid is the kit's, unprobed.
     - tests/test_refine_index.py; tests/test_cli_input.py (renamed pad, stray
       load in another pad and corner, cut index and missing entries refused
       before the build folder exists; ``--kit-grid`` header).
   * - H3
     - Under a file-size limit the refined index and the refinement report
       were left cut short.
     - medium
     - Both are written through ``output.write_text``, under a temporary name
       and renamed.
     - tests/test_output.py with tests/cases/size_limit.py (the earlier
       index survives byte for byte and still reads back).
   * - H4
     - A ``nan`` in a sky130 PAD timing or power index was read at the pin
       capacitance, since every comparison with NaN is false, and a power
       table at the pin capacitance was said to be "neither" of two equal
       numbers.
     - medium
     - Every number that ``kitlib`` reads (indices, values, header, pin
       capacitance, LEF size) is refused when not finite, with its file and
       line. The offset message names the rule that a table breaks.
     - tests/test_load_index.py and tests/test_kit_reading.py (every spelling
       of a non-finite value, at the first and last place).
   * - H5
     - A prepared netlist cut to half, emptied or with a capacitor set to
       1 nF came back from the extraction cache, and a truncated
       ``differences.json`` or one without ``summary`` ended in a traceback.
     - high
     - The record holds a SHA-256 digest of every file of its entry. An entry
       whose files differ is extracted again with a message naming the files;
       a record that cannot be read stops with one line naming it.
     - tests/test_extraction_cache.py;
       tests/test_extraction.py::test_record_holds_a_digest_of_every_file.
   * - H6
     - With both edges of an arc left out the writer wrote a timing group with
       no table, and OpenSTA warned "no table models found in timing group"
       (Warning 1311).
     - medium
     - An arc whose four tables are left out is left out whole, with its
       template, and gives no ``max_capacitance`` or ``max_transition``; its
       header lines and ``unmet:`` rows stay. A default arc is built only from
       the arcs still written.
     - tests/test_left_out_arc.py (OpenSTA reads with each arc kind left out,
       limits in every order, garbled left-out records refused).
   * - H7
     - ``direct_*_capacitance`` read 0.000% at every corner, since it
       repeated the characterisation's charge-over-swing run.
     - high
     - The written capacitance is compared with a second method: the
       small-signal capacitance (10 MHz admittance at 17 or more DC levels,
       at least 9) integrated over the swing, plus the charge of any
       regenerative flip, measured by a step across the window between the
       rising and falling trips at a fixed input. Without the flip term
       ``c2p`` of Out4mA and Out16mA missed by 17.6% to 20.2% (run
       ``capacitance methods 2026-12-24``), which is the charge of their
       level shifter's flip; with it every compared pin lies within 3.84%
       (run ``capacitance methods 2026-12-24c``). On InOut30mA's pad at typ
       the window runs from 0.37 V to the rail, because the largest current of
       its rising ramp is the junction's near 3.3 V, so that comparison rests
       mostly on the step's charge.
     - tests/test_capacitance_methods.py: a 1 pF capacitor, a reverse-biased
       junction and a hysteretic switch against their closed forms (the
       small-signal integral alone reads 1.5 pF against 1.9167 pF there),
       the integration with 8 levels refused and 9 taken, the trip with
       unequal peaks in both orders, the window, settling and closure
       limits just inside and past, and every missing or garbled value
       failing.
   * - H8
     - ``-j 1_6`` ran 16 workers; ``reports/session_sharing.md`` named a
       module that no longer exists; ``cli.py``, ``checks/direct.py`` and
       ``studies/stoptime.py`` imported one another.
     - low
     - ``-j`` takes ASCII digits only. The report was regenerated by its
       generator (run ``session sharing 2026-12-24``). The ``workers`` type
       moved to ``padmodels.options``.
     - tests/test_cli_input.py::test_workers_refuses_others (``1_6``, ``+8``,
       blanks, Arabic-Indic digits) and
       ::test_commands_below_the_cli_do_not_import_it.
   * - H9
     - The left-out limit of ``refine.misses`` changed to 3.0, the worst miss
       of the refinement report taken by ``min``, and the sky130 offset rule
       taking power tables at any offset or timing tables at zero offset, each
       passed the tests.
     - medium
     - Cases at 0.5005 and 0.4995 of the bound through every round, report
       entries with unequal ratios in both orders, and both offset cases.
       Each mutant was applied to a copy of the source and failed the new
       tests.
     - tests/test_refine.py::test_left_out_limit_after_the_last_round_in_either_direction,
       ::test_report_totals_take_the_worst_miss_of_unequal_entries_in_either_order;
       tests/test_load_index.py (power at the pin capacitance, timing at zero).
