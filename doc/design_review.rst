.. ============================================================================
.. design_review.rst     Review table of the plan and the build
.. ============================================================================

====================
atterm design review
====================


1 Review of the plan
====================

The design review of the plan lists thirty-three cases. DR-1 to DR-16 were
found in the first review, DR-17 to DR-24 in the second, after the first
build, and DR-25 to DR-33 in the third, after the gates ran at every corner. Each is given in the following table with its severity, the fix as it
stands in the repository, and the test or pending row that covers it. A test
is named by file and function. DR-1 to DR-16 cite the run of f7cb29e and the
signoff run of the same tree, DR-17 to DR-24 the run of
f1b8859, and DR-25 to DR-33 the clean-clone CI run and the main job of
section 13 of the datasheet, all described in the atterm datasheet. Where the part that
would cover a case is not built, or its test is a listed miss, the table names
the row of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - test or pending row
   * - DR-1
     - critical
     - An output held at its level is tied to a rail through an on
       transistor, so a step on it also draws a conducted current. On
       DFFHQNx2_ASAP7_75t_R at tt with QN at 0.7 V, a 10 mV step drew 7.4 uA
       more (0.74 mS), which integrates to 218 fF over the 300 ps window
       against about 0.35 fF of capacitance. Rail columns and the energy form
       suffer the same, the energy form the more so through its longer
       windows and the extrapolation.
     - The charge and energy forms subtract the DC current along the
       excitation. It is solved at 0, half and the full step, and the
       quadratic through the three points is removed (``atterm/matrix.py``).
       Each excitation runs at +10 mV and -10 mV and the two are averaged.
       The DC slope is reported as G, and the AC form gives G as its real
       part.
     - ``tests/test_cases.py::test_conductance_is_removed`` and
       ``tests/test_cases.py::test_hand_conductance`` on the 1 kOhm network.
       On the cells, ``tests/test_matrix_sample.py::test_sample_states_pass_every_check``
       judges form agreement and column sums with the other checks. In the
       run of f7cb29e they held in 19 of the 22 solved sample states, where G
       between VDD and QN of DFFHQNx2_ASAP7_75t_R read 733 uS in
       CLK1_D1_IQN1. Partly covered. The test runs as a strict expected
       failure on 17 of the 18 cell and corner pairs
       (``miss:matrix:CELL:CORNER``), because the sign and frequency checks
       miss (R-4, R-5) and DFFASRHQNx1_ASAP7_75t_SL misses form agreement with
       both asynchronous pins asserted.
   * - DR-2
     - high
     - The non-reciprocal test network has C_ij unequal to C_ji on purpose.
       Under the 2% symmetry rule, either its clean test fails or the
       ``matrix_transposed`` fault goes unseen.
     - Each test network states in its case file whether it is reciprocal and
       whether its port set is complete. A non-reciprocal network skips the
       symmetry and sign checks and is compared element by element with its
       analytic matrix, and solving it without that matrix is an error. The
       network injects twice the current of a 1 fF sensing capacitor, so
       C(a,b) = -3 fF against C(b,a) = -1 fF. The 2 fF difference is half the
       larger diagonal and more than ten times the 0.15 fF bound of that
       element.
     - ``tests/test_cases.py::test_non_reciprocal``,
       ``tests/test_cases.py::test_reproduced`` (``charge-non_reciprocal``,
       ``energy-non_reciprocal``, ``ac-non_reciprocal``) and
       ``tests/test_cases.py::test_non_reciprocal_needs_its_analytic_matrix``.
       In the signoff run of f7cb29e the ``matrix_transposed`` fault made
       ``tests/test_cases.py::test_non_reciprocal`` fail, and
       ``tests/test_faults.py::test_matrix_transposed_fails_the_non_reciprocal_case``
       holds the same on a copy of the package.
   * - DR-3
     - high
     - A preamble that pulses the clock with the writing data and then
       returns clock and data to the state's levels passes a second capturing
       edge or an open window with the data opposite to the bit. On
       DFFHQNx2_ASAP7_75t_R in CLK=1, D=0, QN=1 it would store 0. Every state
       whose clock rests at its capturing or open level with data unlike the
       bit is exposed.
     - The schedule of ``atterm/cells.py`` sets the writing data while the
       element is opaque, then writes the bit by the capturing edge or the
       open window, which lasts 200 ps (R-9). Where the state rests at the
       capturing level, that edge is the last clock move. The other inputs
       move only after the element is opaque again and a 10 ps edge and the
       50 ps hold margin have passed.
     - ``tests/test_states.py::test_preamble_writes_the_bit_then_moves_data``
       replays the schedule of each state of the six cells against the
       Liberty state group, and
       ``tests/test_states.py::test_flop_resting_high_captures_last`` holds
       the CLK=1 case. ``tests/test_cells_tt.py::test_state_is_written`` reads
       the preamble voltages of all 84 states that the build wrote at tt and
       checks that the state's bit passes the level check and the opposite
       bit fails it, and ``test_preamble_writes_its_state`` runs one preamble
       in ngspice itself. At ff and ss the 168 state targets of the run of
       f7cb29e reached their levels, and no test writes every state at those
       corners.
   * - DR-4
     - high
     - The cause classifier of the findings tried missing range before Miller
       omission. All shipped ASAP7 inputs have ranges, so a shipped value equal
       to the output-held value would be called a missing range, and Miller
       omission could not be reported.
     - ``atterm/findings.py`` tries unit scale, swapped edge, Miller omission
       and missing range in that order. Miller omission compares the shipped
       value with the held value of the worst state and slew, and missing
       range needs the shipped scalars to agree.
     - ``tests/test_findings.py::test_planted_cause_is_named`` on a shipped
       library with each cause planted alone,
       ``tests/test_findings.py::test_miller_omission_is_picked_over_missing_range``,
       ``tests/test_findings.py::test_unequal_values_in_both_orders`` and
       ``tests/test_findings.py::test_clean_library_has_no_finding``. In the
       run of f7cb29e the 17 findings of the three corners are named missing
       range or swapped edge. R-15 gives a cause that no rule names.
   * - DR-5
     - high
     - The ``clk_length_doubled`` fault as first written looked for a gate on
       the CLK net. In the extracted netlist the CLK gates sit on the
       device-side nodes of ``PM_DFFHQNx2_ASAP7_75t_R%CLK`` (M0 and M13), so
       the patch would change nothing and signoff's faults check would fail.
     - ``tests/faults/clk_length_doubled.patch`` finds the single instance of
       ``PM_DFFHQNx2_ASAP7_75t_R%CLK``, takes its nodes that are not cell
       ports, and doubles L of every transistor whose gate sits on one of
       them. A patched extraction with no such transistor fails. The fault is
       listed in ``signoff/atterm.toml`` with the build
       ``make -j3 cell-lib CELL=DFFHQNx2_ASAP7_75t_R CORNER=tt``, which reruns
       the states of the cell and remakes the measured tt library, and with
       signoff's rebuilt check of ``lib/measured/atterm_tt.lib`` as the check
       that must fail, because the written library holds no cell.
     - ``tests/test_faults.py::test_clk_length_doubled_changes_the_clock_devices``
       holds that NM0 and NM13 alone change, with L doubled and nothing else,
       and that another cell is untouched.
       ``tests/test_faults.py::test_clk_length_doubled_applies_to_the_netlist_only``
       holds that the patch touches ``atterm/netlist.py`` alone. In the
       signoff run of f7cb29e the faults check caught the fault, with the CLK
       ``capacitance`` of DFFHQNx2_ASAP7_75t_R at 0.577201 fF against the
       committed 0.500251 fF.
   * - DR-6
     - high
     - With one process per cell, every fault build simulated every cell
       again, about 37 core-minutes per fault and corner.
     - The ``Makefile`` has one target per cell, corner and state, each
       leaving its JSON file, and one Liberty target per cell and corner that
       only reads them. ``atterm/liberty.py`` and ``atterm/cli.py`` are left
       out of the prerequisites of the state targets, so a change to the
       writer remakes the Liberty only. ``make cell-lib`` reruns the states of
       one cell and remakes the measured library with the other cells held
       old, which is the build of the ``clk_length_doubled`` fault.
     - The signoff run of f7cb29e, whose faults check took 155.7 s for four
       entries. The ``clk_length_doubled`` build took 35.4 s on 3 jobs and the
       ``range_swapped`` build 104.1 s on one job, which bounds the four
       entries at about 3.8 core-minutes against the 5 core-minute budget
       (the atterm datasheet, section 12). Partly covered. The core-seconds
       of the fault builds were not recorded.
   * - DR-7
     - high
     - ``.ci/run`` stopped at its first failing step, so a listed miss turned
       CI red and the later steps never ran.
     - ``tests/check.sh`` runs every step and decides at the end.
       ``tests/conftest.py`` turns a test marked with ``miss(CASE)`` into a
       strict expected failure while ``miss:CASE`` stands on the pending
       list, and a test marked with ``left_out(CELL, CORNER)`` while
       ``left_out:CELL:CORNER`` stands there. A listed test that passes is
       reported as a failure, so its row must come off the list.
     - ``tests/test_listed_miss.py::test_listed_miss_does_not_fail``,
       ``tests/test_listed_miss.py::test_unlisted_miss_fails`` and
       ``tests/test_listed_miss.py::test_listed_case_that_passes_fails``.
       Partly covered. The run of f7cb29e ran the make steps and not
       ``tests/check.sh``, so no CI run of this commit shows the listed rows
       passing through it.
   * - DR-8
     - medium
     - Replaying the preamble in every measurement transient cost about 0.9 s
       a run, 16 core-minutes a corner.
     - One preamble per state. Its final node voltages go into
       ``nodeset.inc`` and ``ic.inc``, which every pin-capacitance,
       unseen-point and timed-path deck of the state includes. The matrix and
       playback decks include ``nodeset.inc``.
     - The run of f7cb29e, where a state target at tt took 0.18 core-seconds
       per transient with its preamble and model loads included, and the 84
       state targets of a corner 457 to 475 core-seconds (the atterm
       datasheet, section 3).
   * - DR-9
     - medium
     - The budgets did not add up, and energy ramps of 400 ps and 800 ps made
       the energy form 32 times the cost of the charge form.
     - Energy ramps of 100 ps and 200 ps with windows of twice the ramp,
       extrapolated as 2 W(200) - W(100) (``atterm/method.toml``). The CI
       matrix sample is two states per cell at tt and one at ff and ss.
     - ``tests/test_cases.py::test_series_resistors_energy_converges_with_ramp``,
       where the over-read halves from 100 ps to 200 ps and the extrapolation
       leaves less than a tenth of the 200 ps error. The CI time of the run of
       f7cb29e and the 2-core estimate of about 35 minutes without pytest and
       set-up are in the atterm datasheet, section 13. Partly covered. No
       2-core run was made, and pytest was not timed.
   * - DR-10
     - medium
     - ``make -j8`` over six unequal per-cell jobs left the wall time to the
       largest one (SDFHx2_ASAP7_75t_L, about 15 core-minutes).
     - One target per state, 84 per corner and 252 over the three corners.
     - The run of f7cb29e, where ``make -k -j8 states`` took 4 min 9 s of wall
       time for 1924 s of CPU time, 7.7 cores busy on average, and the longest
       target 11.56 s.
   * - DR-11
     - low
     - The free output was loaded by the template's 0.72 fF, while the tables
       of DFFHQNx2_ASAP7_75t_R start at 1.44 fF.
     - The load is the least ``index_2`` of the cell's own shipped output
       tables (``atterm/shipped.py``).
     - ``tests/test_pincap.py::test_free_load_is_the_cells_own_least_index``
       (1.44 fF, and 0.72 fF for DHLx1_ASAP7_75t_SL). Each state result of
       the run of f7cb29e records its load, 0.72 fF on DHLx1_ASAP7_75t_SL and
       DFFASRHQNx1_ASAP7_75t_SL and 1.44 fF on the other cells at every
       corner.
   * - DR-12
     - low
     - The ``.cdl`` netlists list ports in another order and case
       (``RESETn``) and write ``w=`` in lower case.
     - Not built.
     - ``unbuilt:wiring_share``.
   * - DR-13
     - low
     - The 0.5% rule between the two AC frequencies had no floor, so
       off-diagonal terms near zero failed it.
     - The bound is the larger of 0.5% of the larger value and 0.1 aF
       (``atterm/checks.py``).
     - ``tests/test_checks.py::test_frequency_floor_on_near_zero_terms`` and
       ``tests/test_checks.py::test_frequency_share_of_the_larger_value``,
       each just inside and just past the bound, in both orders. On the cells
       the check still misses by far more than the floor (R-5).
   * - DR-14
     - medium
     - A B-source with ``ddt()``, the first plan for the non-reciprocal
       network, is dropped by ngspice's AC analysis, so the AC form could
       not reproduce the network.
     - The network uses an F element that senses a 0 V source in series with
       the 1 fF capacitor on port b and injects into port a. It is linear in
       AC and transient alike.
     - ``tests/test_cases.py::test_non_reciprocal``, where the charge and AC
       forms both give C(a,b) = -3 fF and C(b,a) = -1 fF within 1%, and
       ``tests/test_cases.py::test_reproduced`` (``ac-non_reciprocal``).
   * - DR-15
     - high
     - The plan measured one slew. The rising CLK of DFFHQNx2_ASAP7_75t_R at
       tt read 0.335 fF at 5 ps and 0.500 fF at 160 ps in one state, and the
       rising CLK of ICGx3_ASAP7_75t_R peaked at 160 ps, not 320 ps. A
       one-slew library would have read about 20% low on every clock pin, and
       every shipped range would have become a finding.
     - Each state runs at each slew of the ``index_1`` of the cell's own
       input tables. The curve of every pin, edge and state is kept, the
       written values are the greatest over states and slews, and the written
       ranges run from the least to the greatest. The curve is checked
       between the index points (R-6 to R-8).
     - ``tests/test_sample.py::test_rising_clock_spans_the_slew_dependence``
       holds, on the measured tt library, a 160 ps value above 1.3 times the
       5 ps value in all four rising-CLK states, a ``rise_capacitance`` at
       least the greatest value, and a least 5 ps value under 0.8 of it.
       ``tests/test_liberty.py::test_range_over_states_and_slews`` holds the
       ranges with the least and the greatest in both orders, and
       ``tests/test_pincap.py::test_slews_are_the_cells_own_index`` the index.
       In the run of f7cb29e the rising CLK of ICGx3_ASAP7_75t_R reads
       2.2225 fF at 160 ps and 2.2178 fF at 320 ps. Partly covered. The checks
       between the index points miss behind the resistive driver (R-14).
   * - DR-16
     - medium
     - ngspice kept two OpenMP threads with ``OMP_NUM_THREADS=1`` (3.7 s wall
       and 7.0 s user for 10 transients), so N workers would load 2N threads
       and every timing could be off by up to a factor of 2.
     - ``atterm/spice.py`` writes ``set num_threads=1`` into the
       ``.spiceinit`` of every run folder before each run.
     - The run of f7cb29e, where the ngspice CPU time of every target stayed
       below its wall time, at most 0.88 of it on state targets and 0.96 on
       matrix targets. Partly covered. The setting is shown by timing only,
       and no test reads the ``.spiceinit``.

   * - DR-17
     - critical
     - The first plan held one grounded capacitor C_free(slew) behind 5, 20
       and 80 kOhm to the transistor pin's 50% time and slew within 5% or
       2 ps. In the run of f7cb29e every cell missed at tt, 660 of 4152
       comparisons, all behind the resistor, so every cell was left out and
       the written libraries held no cell (R-14). On the rising CLK of
       DFFHQNx2_ASAP7_75t_R at 7.07 ps behind 20 kOhm the capacitor gave a
       slew of 18.2 ps against 30.3 ps on the transistors. A capacitance
       defined by the threshold charge of an ideal ramp misses the charge that
       the cell draws after the ramp has passed 90%.
     - ``split_charge`` in ``atterm/pincap.py`` splits the threshold charge of
       every free run at the input threshold into C1 and C2, kept per state
       in ``result.json``. ``receiver_tables`` and ``receiver_lines`` in
       ``atterm/liberty.py`` write them as a pin-level
       ``receiver_capacitance`` group. The unseen-point gate compares the
       capacitance models with direct runs (``atterm/unseen.py``, DR-21). The
       driver comparisons became the receiver playback of
       ``atterm/receiver.py``, which gates the receiver tables alone (DR-20).
       The timed paths play both range ends.
     - ``tests/test_pincap.py::test_split_capacitor_only_case`` and
       ``tests/test_pincap.py::test_receiver_split_voltage_dependent`` hold
       the split. The ``receiver_halves_swapped`` fault must fail the second,
       which ``tests/test_faults.py::test_receiver_halves_swapped_fails_the_split_test``
       holds on a copy of the package, and signoff's rebuilt check of the
       measured tt library after the fault's rebuild of that library.
       ``tests/test_unseen.py::test_no_point_between_the_index_misses``
       holds the gate on every cell. In the run of f1b8859 the
       gate holds on every cell at tt, 0 of 9632 comparisons missing, and all
       six cells are written to the tt library. The receiver tables stay out
       (DR-20). In the three-corner run it holds on every cell at ff and ss
       as well (the atterm datasheet, section 7.4).
   * - DR-18
     - medium
     - The plan held the kit median to the 25% bound for plain netlists,
       while the ``.sp`` netlists carry the kit's extraction. The median was
       5.12% at tt in the run of f7cb29e, so the looser bound hid nothing yet,
       but it would have passed a library four times worse.
     - ``kit_median_pct`` in ``spec/limits.toml`` is 10, the bound for
       extracted netlists, and ``atterm/findings.py`` reads it from there.
     - ``tests/test_findings.py::test_kit_median_is_the_bound_for_extracted_netlists``,
       ``tests/test_findings.py::test_kit_median_gate`` just inside and just
       past the bound in both signs, and
       ``tests/test_findings.py::test_kit_median_of_every_built_corner``.
       In the run of f1b8859 the median reads 5.19% at tt,
       5.00% at ff and 4.94% at ss.
   * - DR-19
     - medium
     - The findings named five tt pins "missing range" where the shipped pin
       has a range. Each least end came from a state in which the pin cannot
       reach a storage node, at 5 ps (R-15).
     - Missing range holds only where the shipped pin has no range. The new
       cause state set holds where every missed range end is reproduced
       within the bound by a named subset, the sensitized states of the pin
       (``sensitized`` in ``atterm/families.toml``) or one slew, and the
       finding lists every subset that reproduces each end. A finding that
       no rule explains is unexplained, with the end of every subset tried.
       In a local run of 2026-12-20 every former missing-range finding at
       every corner is a state set. D and SI of SDFHx2_ASAP7_75t_L, D of
       DFFHQNx2_ASAP7_75t_R and ENA of ICGx3_ASAP7_75t_R are reproduced by
       their sensitized states, and SE of SDFHx2_ASAP7_75t_L by single slews
       from 20 ps alone (the atterm datasheet, section 10).
     - ``tests/test_findings.py`` on the planted cases ``state_set_states``,
       ``state_set_slew``, ``range_least_high`` and ``range_least_low``, a
       subset just inside and just past the bound, unequal ends in both
       orders, ``tests/test_findings.py::test_one_finding_by_hand`` on the
       least sensitized end of D of SDFHx2_ASAP7_75t_L at tt, and
       ``tests/test_states.py::test_sensitized_states_follow_the_function``.
   * - DR-20
     - critical
     - A receiver table written where its playback misses cannot be trusted,
       and its row could never clear. On the rising CLK of
       DFFHQNx2_ASAP7_75t_R behind INVxp33_ASAP7_75t_R at 7 ps, the probe of
       the design review of the plan gave a slew of 16.5 ps on the
       transistors against 13.5 ps from the two-piece model, and the run of
       f1b8859 16.55 against 13.63 ps in CLK0_D1_IQN1.
     - The receiver playback is the gate of the receiver tables.
       ``pending_rows`` in ``atterm/receiver.py`` gives a
       ``left_out:receiver:CELL:PIN:EDGE:CORNER`` row with the worst delay and
       slew for each pin and edge that misses. ``receiver_left_out`` in
       ``atterm/liberty.py`` reads those rows, and the ``Makefile`` writes
       ``build/written/CORNER/CELL.lib`` without the listed tables and
       ``build/cells/CORNER/CELL.lib`` with all of them. A pin that loses
       both edges carries no ``receiver_capacitance`` group.
     - ``tests/test_liberty.py::test_pin_with_both_edges_listed_has_no_receiver_group``,
       ``tests/test_liberty.py::test_pin_with_one_edge_listed_keeps_the_other``
       on both edges, and
       ``tests/test_liberty.py::test_built_library_carries_the_receiver_tables``
       on the measured and the written tt library.
       ``tests/test_receiver.py::test_receiver_playback_holds`` runs as a
       strict expected failure keyed by each ``left_out:receiver`` row. In
       the run of f1b8859 every pin and edge misses at tt, 1326
       of 5424 comparisons, and all 34 stand as
       ``left_out:receiver`` rows. The written tt library carries no
       ``receiver_capacitance`` group and the measured one carries 17. Open.
   * - DR-21
     - high
     - The unseen-point check compared each state's own curve and not what
       is written. Two states whose C1 cross between 5 and 10 ps each pass at
       7.07 ps, while the written per-slew greatest reads 0.40 fF there
       against about 0.38 fF from the direct runs. OpenSTA reads the table
       linearly in slew.
     - ``atterm/unseen.py`` makes three comparisons at each midpoint, each
       within 5%. ``range_records`` holds every direct C_free inside the
       written range widened by 5% at each end, ``receiver_records`` the
       receiver tables read linearly in slew against the greatest direct C1
       and C2 over the states, and ``curve_records`` each state's C_free, C1
       and C2 against its own direct values. The receiver playback plays
       every state that sets a value of either table.
     - ``tests/test_unseen.py::test_each_curve_passes_and_the_written_table_misses``
       on the two-state case ``tests/cases/unseen/two_states.json``, where
       each curve passes and the table reads +5.1% against the direct
       0.3806 fF, and ``tests/test_unseen.py::test_planted_case_is_the_generators``.
       ``tests/test_unseen.py::test_receiver_takes_the_greatest_direct_value_in_both_orders``,
       ``tests/test_unseen.py::test_range_just_inside_and_past_both_ends_of_a_pin``
       and ``tests/test_unseen.py::test_curve_just_inside_and_past`` hold the
       bounds. ``tests/test_receiver.py::test_states_that_set_either_table_in_both_orders``
       and ``tests/test_receiver.py::test_gate_reads_every_state_that_sets_a_value``
       hold the played states.
   * - DR-22
     - high
     - Section 14 of the plan counted about 1,000 direct runs a corner where
       284 state, pin and edge pairs at six midpoints are 1,704, and priced
       the runs at 0.45 s, 56 core-minutes a corner against the budget of 45.
     - Section 14 of the plan was recounted at the measured 0.18
       core-seconds per transient with 38% for Python, and the atterm
       datasheet gives the core-minutes of each run against the budget. No
       check was dropped to meet it.
     - The run of f1b8859 (the atterm datasheet, section 13). The
       tt corner took 202.5 ngspice core-minutes against the budget of 45,
       144.1 of them in the receiver playback, which ran 5424 transistor
       transients where the plan counted about 2,400. Open. The budget is
       missed and stands on no pending row.
   * - DR-23
     - medium
     - The shipped NLDM libraries carry no receiver tables, so "present in
       one library only" would have made every input pin a finding at every
       corner.
     - ``atterm/findings.py`` compares only ``capacitance``,
       ``rise_capacitance``, ``fall_capacitance`` and both ranges. The
       receiver tables are listed per pin as not compared, and each findings
       report says so in one sentence.
     - ``tests/test_findings.py::test_measured_receiver_tables_are_not_compared``,
       ``tests/test_findings.py::test_shipped_receiver_tables_are_not_compared``
       in the other order, ``tests/test_findings.py::test_receiver_tables_do_not_hide_a_missing_attribute``
       and ``tests/test_findings.py::test_receiver_tables_found_under_timing``.
       In the run of f1b8859 each findings report lists the
       tables of all 17 measured input pins as not compared, and no shipped
       pin carries them.
   * - DR-24
     - medium
     - At ss the loaded stage of a timed path can miss 5% or 2 ps while the
       path holds 10%, because only the last stage sees the model, and the
       cell would then be left out at ss.
     - No change. The stage bound is the specification's, and a cell that
       misses it is left out by rule with its measured error.
     - ``tests/test_paths.py::test_paths_gate`` at every corner. In the
       three-corner run (the atterm datasheet, section 8.3) the loaded stage
       is the worst comparison of every cell at ss, and ICGx3_ASAP7_75t_R
       misses it on both CLK edges, +2.59 ps against 2 ps on the rising edge
       while its path reads +10.2%. The cell stands as
       ``left_out:ICGx3_ASAP7_75t_R:ss``.
   * - DR-25
     - high
     - The receiver tables hold the greatest C1 and C2 over the states, but
       each state was judged on its own, so a state whose pin reaches less of
       the cell read another state's greater values and came out slow.
     - Every state that measures a pin's edge plays it, and at each driver
       and check slew the model is compared with the greatest transistor
       delay and, on its own, the greatest transistor slew over those states,
       the first state winning a tie (``receiver.slowest``), for the ideal
       and the driven model alike. The study of the sample ran with it at
       tt, ff and ss (set sample, commit 10ec9fa, with 13 targets at ff run
       again at 934e389): one pin and edge holds, with the driven model, and
       101 stand on the pending list with both models' figures (datasheet,
       section 9.2).
     - ``tests/test_receiver.py::test_model_against_the_slowest_state_in_both_orders``
       on the planted cases of ``tests/cases/receiver/slowest_state.json``,
       ``test_tie_goes_to_the_first_state``,
       ``test_missing_or_garbled_transistor_record_fails``,
       ``test_gate_compares_the_model_with_the_slowest_state`` and
       ``test_outcome_names_the_model_that_holds_in_both_orders``; the
       reports *Receiver study at tt*, *at ff* and *at ss*.
   * - DR-26
     - critical
     - The clean-clone ``.ci/run`` of 410576f took 324 core-minutes and 59 min
       42 s on 8 cores, half of each corner receiver playback for tables that
       no run had written, so a 2-core machine could land nothing.
     - CI builds its own part of the sample (``sets/ci.txt``): the six cells
       at tt, and DFFHQNx2_ASAP7_75t_R and DFFASRHQNx1_ASAP7_75t_SL at ff and
       ss, every state of each. The receiver playback is a job of its own.
       ``.ci/run`` prints the CPU time of all its processes and its wall time
       and judges them against the ``[budget]`` table of
       ``atterm/method.toml``. The pin capacitance decks take a lead and a
       tail of 5 ps, the shipped Liberty is parsed a cell at a time, and
       every process takes one numpy thread.
     - The budget step of ``.ci/run``, whose figures the datasheet gives in
       section 13, ``tests/test_budget.py::test_budget_just_inside_and_past``
       and ``tests/test_budget.py::test_budget_row_is_a_strict_listed_miss``.
   * - DR-27
     - high
     - The storage nodes of every cell were listed in
       ``atterm/families.toml`` one cell at a time, from a read of its
       netlist, which does not scale to the 99 cells of the drop.
     - ``atterm/storage.py`` finds them by the rule of the architecture,
       section 5.1, and writes ``atterm/storage.toml`` for every cell of the
       sample and the drop, which the level checks and the ``.ic`` lines of
       every state read. On the six sample cells it finds each listed net
       with its sense, DFFHQNx2_ASAP7_75t_R's N_M11_g as N_M10_g through its
       ``PM_`` subcircuit, and on DFFASRHQNx1_ASAP7_75t_SL one node where two
       were listed on the same net. The hand-written rows are gone.
     - ``tests/test_storage.py::test_rule_finds_every_listed_net_with_its_sense``,
       ``test_committed_table_is_the_rule``,
       ``test_every_sequential_cell_has_one_consistent_output_loop`` (all 99
       cells) and ``test_made_up_cell_fails_with_its_name`` (no loop, two
       loops, an odd loop, a garbled netlist); the preamble of every state of
       the drop at tt in the drop's main job.
   * - DR-28
     - medium
     - The field solver's comparison with the kit had no stack to compare
       with.
     - The solver is compared with the flow's OpenRCX pattern rules through a
       fitted stack, the fit and held-out values fixed in
       ``tests/cases/field_kit/stack.toml`` before any solve; OpenRCX's own
       SPEF confirms the reading of the coupling and ground columns. 30 of
       the 56 held-out values miss 5% (datasheet, section 5.2).
     - ``tests/test_field_rules.py``, ``tests/test_field_stack.py`` and the
       ``miss:field_kit`` rows.
   * - DR-29
     - medium
     - A ``left_out`` row written by a run outside CI could stand unchecked or
       be deleted without a run that passes it, since no CI run renews it.
     - A row that CI's own run cannot renew names the set, commit and date of
       the run that made it (``set sample, commit b95659d, 2026-12-20``). The
       receiver rows keep the figures of their last run, the CI run of
       b95659d, which played the whole sample.
     - ``tests/test_listed_miss.py::test_every_row_from_a_run_outside_ci_names_its_run``,
       ``tests/test_listed_miss.py::test_ci_rows_are_told_from_the_others`` and
       ``tests/test_listed_miss.py::test_run_tag_needs_set_commit_and_date``.
   * - DR-30
     - medium
     - CI's written libraries carry no receiver group, so no tool read one.
     - The OpenSTA load check reads the measured library of every corner of
       CI's set, which carries every receiver group, and fails on any
       warning.
     - ``tests/test_paths.py::test_load_check_passed`` at every corner of
       the set, ``tests/test_paths.py::test_load_check_fails_on_a_warning``,
       and the ``receiver_halves_swapped`` fault on the measured tt library.
   * - DR-31
     - high
     - An interrupted main job resumed after a code change merged results of
       two code versions, and a broad code prerequisite would have made each
       fault build rerun every state.
     - Each state target depends on ``build/digest/state.sha``, the matrix
       targets on ``matrix.sha`` and the cell Liberty on ``cell.sha``, each a
       digest of its stage's code. The Makefile refreshes the digests and the
       method tables when it is read, and rewrites a file only when its
       content changes. A rule that ran for an unchanged table made GNU make
       4.4.1 under ``-j`` remake every state of the sample, although the
       table kept its time, so no rule makes them.
       ``clk_length_doubled`` reran the 8 states of DFFHQNx2_ASAP7_75t_R at
       tt and no other, on a copy of the tree of the CI run of 3ed6db9.
     - ``tests/test_sets.py::test_changed_digest_remakes_its_targets_and_an_unchanged_one_does_not``
       and the fault builds of the CI run (the atterm datasheet, section 12).
   * - DR-32
     - medium
     - Two sets built in one tree wrote into the same library, findings and
       reports.
     - State results and each cell's Liberty belong to the cell and serve
       every set. Every merged output of a set lies under ``build/SET/`` and
       ``reports/SET/``, with the set's list as a prerequisite.
     - ``tests/test_sets.py::test_two_sets_in_one_tree_keep_their_own_libraries``
       and ``tests/test_sets.py::test_set_list_is_a_prerequisite_of_its_libraries``.
   * - DR-33
     - medium
     - The receiver study in every state would push the main job past its
       budget.
     - ``make receiver`` is a job of its own, outside ``make lib`` and CI,
       and leaves an outcome file per set and corner that ``make lib``
       reads. On the sample at three corners it took 95 min 19 s and 669.8
       core-minutes on 8 cores, against its 60 minutes
       (``miss:budget:receiver_study``).
     - ``tests/test_liberty.py::test_written_library_without_an_outcome_has_no_receiver_group``
       and the main job's time in the atterm datasheet, section 13.


2 Cases found while building
============================

The cases found while building, and the three cases of the second review of
the plan (R-6 to R-8), are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - test or pending row
   * - R-1
     - high
     - On DFFHQNx2_ASAP7_75t_R in CLK0_D1_IQN0, the operating point of a
       measurement deck did not converge from the preamble's nodesets at the
       default abstol of 1 pA. ngspice fell back to gmin stepping, which
       dropped the nodesets and flipped the bit, leaving QN at 0.70 V where the
       state wants 0 V.
     - ``abstol=1e-10 gminsteps=0`` in ``[spice]`` of ``atterm/method.toml``,
       carried by every deck of a state, the preamble included. A failed
       solve is an error.
     - The level checks after every operating point, which passed in all 252
       state targets, 84 unseen-point, 84 path and 12 playback targets of the
       run of f7cb29e and in 22 of its 24 matrix targets (R-13 gives the
       other two). ``tests/test_states.py::test_level_check_rejects_the_wrong_bit``
       and ``tests/test_cases.py::test_lost_state_fails`` hold the checks
       themselves. Every state target of a build runs the preamble with the
       options, and ``tests/test_cells_tt.py`` judges its voltages.
   * - R-2
     - high
     - The operating point of the preamble itself failed from scratch on
       DLLx2_ASAP7_75t_R, in three of its six states.
     - Rails and inputs ramp up from 0 V over ``power_up_ps`` (20 ps), and the
       bit is written after that.
     - The 18 state targets of DLLx2_ASAP7_75t_R in the run of f7cb29e, at the
       three corners, and the build's 6 states at tt judged by
       ``tests/test_cells_tt.py::test_state_is_written``. Partly covered. No
       test runs a preamble without the ramp.
   * - R-3
     - medium
     - Stack nodes between two off devices drift by leakage for nanoseconds,
       up to 8.2 mV per 100 ps on DFFHQNx2_ASAP7_75t_R at tt, so a settle
       bound of 1 mV failed every state.
     - The settle bound is 20 mV over the last 100 settle steps, now 100 of
       2000 (R-12). The operating point of every measurement deck settles
       those nodes, and the stored bit is checked there again.
     - The 252 preambles of the run of f7cb29e passed the bound. Partly
       covered. No test holds a node just past 20 mV.
   * - R-4
     - medium
     - The sign rule cannot hold where an on transistor joins two ports at
       Vds = 0, because its channel couples them by a positive
       transcapacitance. In the run of f7cb29e this gives +25.9 aF to
       +79.0 aF between an output and its rail at tt on every cell, +25.7 aF
       on SDFHx2_ASAP7_75t_L at ff and +9.2 aF on DFFHQNx2_ASAP7_75t_R at ss.
       Smaller positive terms between two signal ports, +0.11 aF to +10.8 aF,
       appear at ff and ss.
     - Listed on the pending list as ``miss:matrix:CELL:CORNER``, one row per
       cell and corner with the measured values. No bound was changed. The
       two output transistors of DFFHQNx2_ASAP7_75t_R alone give +43.7 aF of
       the cell's +47.0 aF in CLK1_D1_IQN1 at tt (the atterm datasheet,
       section 5). Of the terms between signal ports, four are the energy
       form's own at the resolution, as the AC form reads them at or below 0
       from 1 MHz to 10 GHz, and two depend on frequency (the atterm
       datasheet, section 5).
     - ``tests/test_matrix_sample.py::test_sample_states_pass_every_check``,
       run as a strict expected failure keyed by those rows, and
       ``tests/test_matrix_sample.py::test_output_rail_element_is_channel_transcapacitance``.
   * - R-5
     - medium
     - The rule between 100 MHz and 1 GHz misses on 14 of the 16 cells and
       corners that solved, by up to 100.2 aF against 1.8 aF on C(VDD,D) of
       DFFASRHQNx1_ASAP7_75t_SL at tt. The AC symmetry misses on
       DHLx1_ASAP7_75t_SL at tt (31.5 aF against 25.2 aF on the pair VDD and
       D), on SDFHx2_ASAP7_75t_L at ss and on DFFASRHQNx1_ASAP7_75t_SL at every
       corner. That cell also misses form agreement and column sums in its
       state with both asynchronous pins asserted.
     - Listed in the ``miss:matrix:CELL:CORNER`` rows with the measured
       values. No bound was changed. ``make sweeps`` sweeps each missed state
       from 1 MHz to 10 GHz and gives each row the midpoint frequency of its
       element and the node that moves furthest (the atterm datasheet,
       section 5.1). The stack node N_M10_d of DHLx1_ASAP7_75t_SL at tt
       falls off with its midpoint at 816 MHz, beside its element's 451 MHz.
     - ``tests/test_matrix_sample.py::test_sample_states_pass_every_check``,
       run as a strict expected failure keyed by those rows, and
       ``tests/test_sweep.py::test_rc_pole_by_hand`` for the sweep.
   * - R-6
     - high
     - Second review of the plan. The checks at unseen slews and on timed
       paths ran on one edge of each pin and at tt only, so the other edge and
       the other corners went unchecked.
     - Both edges of every input pin run in the unseen-point and the
       timed-path checks at tt, ff and ss, and a cell is written at a corner
       where both hold there.
     - ``tests/test_unseen.py::test_no_point_between_the_index_misses``, which
       fails where any pin, edge, kind or check slew of a gated cell is not
       run, and ``tests/test_paths.py::test_paths_gate``, which requires every
       pin, edge and range end to be gated in exactly one state, both at
       every corner.
   * - R-7
     - high
     - Second review of the plan. Index points added after a miss at an
       unseen slew can land on the old check slews, which turns the check into
       one on fitted points.
     - The check slews are the geometric midpoints of every interval of the
       index read from the results, and a check slew equal to a
       characterization slew fails the run. The gate test computes them again
       from each ``unseen.json``. Two points, 56.6 and 113.1 ps, were added
       after the shipped-index run (the atterm datasheet, section 7.3), and
       the check slews moved to the midpoints of the new index.
     - ``tests/test_unseen.py::test_check_slews_are_the_midpoints_of_the_index``,
       ``tests/test_unseen.py::test_added_points_give_new_check_slews``,
       ``tests/test_unseen.py::test_old_check_slew_on_a_new_index_point_fails``
       and ``tests/test_pincap.py::test_index_gains_the_added_points``.
   * - R-8
     - medium
     - Second review of the plan. The resistive-driver check took the
       capacitance at the slew of the source, not at the slew the pin sees.
       On the CLK of ICGx3_ASAP7_75t_R behind 80 kOhm that is about 270 ps at
       the source against about 390 ps at the pin.
     - The check is now the receiver playback (DR-17). Its loads are iterated
       to the tables at the slew that their own run gives the pin, to 0.1% in
       at most 12 iterations. Each pin and edge caps its resistors at the
       largest resistance on a 0.1 kOhm grid that keeps the one-capacitor pin
       slew under 95% of the last index point.
     - ``tests/test_receiver.py::test_models_settle_at_the_pins_slew``,
       ``tests/test_receiver.py::test_unsettled_model_fails``,
       ``tests/test_receiver.py::test_table_read_past_the_index_holds_its_end``,
       ``tests/test_receiver.py::test_resistance_limit_keeps_the_pin_inside``
       and ``tests/test_receiver.py::test_source_slew_past_the_headroom_fails``.
       In the run of f1b8859 the cap replaced 80 kOhm on five
       pin edges, with 40.3 and 41.3 kOhm on the CLK of ICGx3_ASAP7_75t_R,
       and no load needed more than 8 iterations. The playback still misses
       on every pin and edge (DR-20).
   * - R-9
     - medium
     - A capturing pulse of 60 ps wrote DFFHQNx2_ASAP7_75t_R at tt but not at
       ss, where the slave had not flipped when the clock fell.
     - The capturing level or open window lasts ``write_ps`` (200 ps) before
       the clock closes the element.
     - The 84 preambles at ss and the 84 at ff in the run of f7cb29e reached
       their levels, and ``tests/test_corners.py::test_rising_clock_by_a_second_deck``
       writes CLK0_D1_IQN0 of DFFHQNx2_ASAP7_75t_R at ss through that pulse.
       Partly covered. No test holds the pulse length.
   * - R-10
     - medium
     - The preamble of SDFHx2_ASAP7_75t_L at ff, run without the deck options,
       stalled on picosecond steps near 258 ps.
     - The preamble carries the options of R-1. Every transient carries
       ``stop after`` 20000 points, and ``atterm/spice.py`` reports the
       interrupted run as an error, so a stall fails its target.
     - ``tests/test_pincap.py::test_transient_past_its_point_count_fails``
       holds the point limit, and the 32 preambles of SDFHx2_ASAP7_75t_L at ff
       in the run of f7cb29e ended. Partly covered. No test runs that
       preamble without the options.
   * - R-11
     - high
     - From the nodesets alone, the operating point of the measurement
       transients of SDFHx2_ASAP7_75t_L at ss settled on the metastable point
       of its latch, with QN at 0.34 V.
     - Every state also writes ``ic.inc``, whose ``.ic`` lines hold the
       outputs and storage nodes at their preamble voltages in the operating
       point of every pin-capacitance, unseen-point and timed-path transient,
       while the nodesets lead the other nodes to their static values.
     - The level check at the start of every transient, which passed in every
       state, unseen-point and path target of the run of f7cb29e, and
       ``tests/test_states.py::test_level_check_rejects_the_wrong_bit``.
       Partly covered. No test reproduces the metastable point.
   * - R-12
     - medium
     - After 400 settle steps, three states at ss still moved by 26 to 33 mV
       per 100 ps, on DHLx1_ASAP7_75t_SL and DFFASRHQNx1_ASAP7_75t_SL, past
       the 20 mV bound of R-3.
     - The preamble settles for 2000 steps of 1 ps. A node that has not
       settled fails the state with the run folder and the worst node named.
     - The 252 preambles of the run of f7cb29e passed the bound. Partly
       covered. No test holds a node just past the bound.
   * - R-13
     - medium
     - Matrix DC solves fail or lose the state at ff and ss. At ff the energy
       deck of DFFHQNx2_ASAP7_75t_R in CLK0_D0_IQN0 stopped on a DC solve that
       did not converge. At ss the DC solve of DHLx1_ASAP7_75t_SL in
       CLK0_D0_IQ0 with VSS raised by 10 mV left the storage node N_M5_g at
       0.304 V, where the state wants 0 V.
     - No fix to the solves. gmin stepping stays off in the matrix decks too,
       because its fall-back can flip the stored bit (R-1). A solve that fails
       is recorded in ``matrix.json`` with its error and judged as a miss.
     - ``tests/test_matrix_sample.py::test_sample_states_pass_every_check``,
       run as a strict expected failure keyed by
       ``miss:matrix:DFFHQNx2_ASAP7_75t_R:ff`` and
       ``miss:matrix:DHLx1_ASAP7_75t_SL:ss``. Open.
   * - R-14
     - high
     - In the run of f7cb29e the unseen-point gate missed on every cell at
       tt, 660 of 4152 comparisons, every one behind the resistive driver,
       while the direct runs held within 3.5%. The linear load came out late
       at 50% (302 of 345 delay misses) and fast in slew (291 of 315 slew
       misses), worst -46.6% in slew on ENA of ICGx3_ASAP7_75t_R at 7.07 ps
       behind 20 kOhm and +35.7% in delay on its CLK behind 40.3 kOhm. Every
       cell stood as ``left_out:CELL:tt`` and the written libraries held no
       cell.
     - The plan was revised (DR-17). The driver comparisons left the
       unseen-point gate and became the receiver playback, which gates the
       receiver tables alone (DR-20), and the unseen-point gate checks the
       capacitance models against direct runs (DR-21).
     - ``tests/test_unseen.py::test_no_point_between_the_index_misses``, run as
       a strict expected failure while ``left_out:CELL:CORNER`` is listed,
       and ``tests/test_sample.py::test_written_library_leaves_out_the_listed_cells``
       at the three corners. In the run of f1b8859 the gate holds
       on every cell, no ``left_out:CELL:tt`` row stands and the written tt
       library holds all six cells. In the three-corner run the written ff
       library holds all six and the ss library five, ICGx3_ASAP7_75t_R
       being left out by the timed paths (DR-24).
   * - R-15
     - medium
     - Every missing-range finding has its least value in a state that masks
       the pin, where the scan multiplexer or the enable gate ignores it, CLK
       is high on a flop, the ICG's latch is closed or an asynchronous pin is
       asserted. Without those states the low ends of D of
       DFFHQNx2_ASAP7_75t_R, D and SI of SDFHx2_ASAP7_75t_L and ENA of
       ICGx3_ASAP7_75t_R lie within 6.2% of the shipped ones at tt and 8.2% at
       ff and ss, while SE of SDFHx2_ASAP7_75t_L stays 14.8% to 17.9% low. The
       classifier had no rule for masked states and named them missing
       range.
     - The written ranges keep every static state, as the architecture,
       section 4.3, requires, and each finding names the state of its least
       value. The findings name the subset that reproduces the shipped end
       (DR-19).
     - As DR-19.
   * - R-16
     - low
     - Quiet edges, which leave every output at its level, show Miller parts
       above the 0.1 aF sign resolution. At tt two edges of
       DFFHQNx2_ASAP7_75t_R exceed it, up to -0.32 aF (D rising in
       CLK0_D0_IQN1), and four of SDFHx2_ASAP7_75t_L, up to -0.46 aF (SE
       rising in CLK1_SE0_D1_SI0_IQN0). At ff 15 quiet edges exceed it, up to -0.97 aF,
       and at ss none.
     - None. On ICGx3_ASAP7_75t_R at ff the part is numerical, as it changes
       sign with finer steps. On the other four it is neither a step error
       nor the output's excursion (the atterm datasheet, section 6), and its
       cause is not isolated further.
     - ``tests/test_sample.py::test_quiet_edges_have_no_miller_part`` at
       every corner, run as a strict expected failure keyed by the five
       ``miss:miller_quiet:CELL:CORNER`` rows (tt and ff), and
       ``tests/test_miller.py::test_quiet_edge_residue_cause``.

   * - R-17
     - high
     - The receiver playback took 189.2 of the 253.4 core-minutes of the CI
       set at tt in the clean-clone CI run of 157178a, so the gates at ff and
       ss would have taken ``.ci/run`` past 60 minutes. Each transistor deck
       held every kit inverter of every driven pin, open behind 1 TOhm when
       idle, and each model deck held six inverters for every point, the
       resistor points included. An idle inverter costs as much per time step
       as an active one.
     - One deck per pin and driver, holding that driver alone. The model
       decks behind a resistor hold no transistor. The model is first read
       at the pin's slew of the transistor run. The window after the ramp is
       four R C of the greatest capacitance, not eight, and the lead before
       the ramp 5 ps, not 20. On DFFHQNx2_ASAP7_75t_R CLK0_D0_IQN0 at tt the
       state went from 144.3 to 36.2 ngspice core-seconds in runs that shared
       the machine with a build. No transistor or two-piece delay or slew
       moved by more than 0.07 ps, no one-capacitor figure by more than 0.13
       ps, and the state's 29 misses stayed the same.
     - ``tests/test_receiver.py::test_each_deck_holds_its_own_driver_alone``
       and ``tests/test_receiver.py::test_models_start_at_the_transistor_slew``.
       The receiver playback has left CI since (DR-26).
   * - R-18
     - medium
     - At ff the operating point of a transistor deck behind a kit inverter
       failed in two states, ICGx3_ASAP7_75t_R ENA0_SE1_CLK0_IQ1 behind
       INVx1_ASAP7_75t_R and DLLx2_ASAP7_75t_R CLK0_D0_IQ0 behind
       INVxp33_ASAP7_75t_R, with the inverter's output node set to the pin's
       level. Node sets on every drain and gate of the inverter did not help
       in the second state.
     - The inverter's nodes carry no node set, and the cell's own node sets
       from the preamble hold the state. Both decks converged, and so did the
       first transient of 60 other inverter decks drawn at random from the
       three corners.
     - The receiver targets of every state at the three corners, whose level
       check after each operating point holds the stored bit.
   * - R-19
     - high
     - Two sample states of the matrix did not solve. The operating points
       at the raised levels were solved afresh from the preamble's node
       sets. On DHLx1_ASAP7_75t_SL CLK0_D0_IQ0 at ss, VSS raised by 10 mV
       solved on the latch's metastable point (x1.n_m5_g at 0.304 V), and
       on DFFHQNx2_ASAP7_75t_R CLK0_D0_IQN0 at ff the point with VSS and QN
       raised failed after source stepping and the transient operating
       point. A node set at the raised state's own voltages held the latch,
       one at the held state's voltages did not.
     - Every DC point is one DC sweep step from the held levels, through a
       series source on each port that follows one swept voltage. The rise
       of the port currents within the sweep is added to the transient's own
       first point. A sweep of two steps was tried first and read the VSS
       current of the second state at ff 1.1e-8 A off with VSS and D raised,
       because its second point is extrapolated and stops within the Newton
       tolerance. A grid of two port sweeps was 2.5e-10 A off at half
       delta, which the energy form read as 10 aF. The one-step point agreed
       with the fresh operating point within 6e-13 A. Both states now solve
       at their corners, and on the 22 sample states that solved before, the
       charge form moved by at most 5.8 aF and the energy form by at most
       31 aF (DFFASRHQNx1_ASAP7_75t_SL at ss, both asynchronous pins
       asserted, whose column sums now pass). Three energy-form checks
       that passed now miss by 2 to 7 aF at ff and ss, and three that
       missed now pass.
     - ``tests/test_matrix_sample.py::test_raised_point_is_solved_from_the_held_state``
       (the fresh point lands on the metastable point, the sweep step keeps
       the state), ``tests/test_cases.py::test_dc_rise_refuses_a_sweep_off_its_levels``
       and the test networks of ``tests/test_cases.py``.
   * - R-20
     - medium
     - The charge form was checked against the AC form at 100 MHz. Its 300 ps
       window reads a different share of a capacitance behind a time
       constant than the AC form does at 100 MHz, up to 0.49 of it.
     - The AC deck adds the frequency at which the two shares differ least
       over every single time constant, 338 MHz for the 300 ps window and
       10 ps ramp (at most 0.089 of the slow capacitance), and the charge
       form is checked against it. The frequency check keeps 100 MHz and
       1 GHz, which lie either side of it.
     - ``tests/test_cases.py::test_window_frequency_equalises_the_two_worst_differences``
       and the scaling and hand-computed shares beside it.


3 The asynchronous flop
=======================

ASYNC_DFFHx1_ASAP7_75t_SL is in neither the kit's netlists nor its Liberty,
and the tool refuses it by name
(``tests/test_netlist.py::test_sample_names_fail_on_the_missing_cell``).
DFFASRHQNx1_ASAP7_75t_SL stands in for it as the asynchronous flop of the
sample, and its 20 states are characterized at the three corners.
