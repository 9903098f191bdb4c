.. ============================================================================
.. design_review.rst     Review table of the plan and the build
.. ============================================================================

====================
atterm design review
====================


1 Review of the plan
====================

The design review of the plan lists sixteen cases, DR-1 to DR-16. Each is
given in the following table with its severity, the fix as it stands in the
repository, and the test or run that covers it. A test is named by file and
function. The run named in the table is the run of 30ec0fc, a ``.ci/run`` of
commit 30ec0fc in a clean clone on 2026-12-19 on an 8-core machine, whose
figures are in the datasheet. Where the part that would cover a case is not built, the table names
its row on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - DR-1
     - critical
     - An output held at its level is tied to a rail through an on
       transistor, so a step on it also draws a conducted current. On
       DFFHQNx2_ASAP7_75t_R at tt with QN at 0.7 V, a 10 mV step drew 7.4 uA
       more (0.74 mS), which integrates to 218 fF over the 300 ps window
       against about 0.35 fF of capacitance.
       Rail columns and the energy form suffer the same, the energy form the
       more so through its longer windows and the extrapolation.
     - The charge and energy forms subtract the DC current along the
       excitation. It is solved at 0, half and the full step, and the
       quadratic through the three points is removed
       (``atterm/matrix.py``). Every excitation runs up and down and the two
       are averaged. The DC slope is reported as G, and the AC form gives G as
       its real part.
     - ``tests/test_cases.py::test_conductance_is_removed`` and
       ``tests/test_cases.py::test_hand_conductance`` on the 1 kOhm network.
       On the cells, ``tests/test_matrix_sample.py::test_sample_state_passes``
       for ``charge_energy``, ``charge_ac`` and the three column sums passed in
       all four sample states of the run of 30ec0fc, where G between VDD and QN
       of DFFHQNx2_ASAP7_75t_R read 733 uS in CLK1_D1_IQN1. Partly covered.
       The sign and frequency checks of the same states miss (R-4, R-5), and
       the sample is two states of each of two cells.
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
       The ``matrix_transposed`` fault of ``signoff/atterm.toml`` passed
       signoff's faults check in the run of 30ec0fc, and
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
       open window. Where the state rests at the capturing level, that edge is
       the last clock move. The other inputs move only after the element is
       opaque again and an edge and the 50 ps hold margin have passed.
     - ``tests/test_states.py::test_preamble_writes_the_bit_then_moves_data``
       replays the schedule of every state against the Liberty state group,
       and ``tests/test_states.py::test_flop_resting_high_captures_last``
       holds the CLK=1 case. ``tests/test_cells_tt.py::test_state_is_written``
       writes every state in ngspice at tt and checks that the opposite bit
       fails the level check. Partly covered. These tests run on
       DFFHQNx2_ASAP7_75t_R and DHLx1_ASAP7_75t_SL only. The SDFH, DLL, ICG
       and DFFASRHQN families have states and schedules in the code, but no
       test runs them (``unbuilt:cells_sdfh_dll_icg_dffasrhqn``).
   * - DR-4
     - high
     - The cause classifier of the findings tried missing range before Miller
       omission. Every shipped ASAP7 input has ranges, so a shipped value equal
       to the output-held value would be called a missing range, and Miller
       omission could never be reported.
     - Not built.
     - ``unbuilt:findings``, which needs the output-held value of
       ``unbuilt:held_output``.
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
       listed in ``signoff/atterm.toml`` with a rebuild of the one cell by
       ``make cell-lib`` and signoff's rebuilt check as the check that must
       fail.
     - ``tests/test_faults.py::test_clk_length_doubled_changes_the_clock_devices``
       holds that exactly NM0 and NM13 change, with L doubled and nothing
       else, and that another cell is untouched.
       ``tests/test_faults.py::test_clk_length_doubled_applies_to_the_netlist_only``
       holds that the patch touches ``atterm/netlist.py`` alone. Partly
       covered. signoff's faults check has not run this entry yet, because
       the run of 30ec0fc predates it, and the pending list still holds
       ``unbuilt:fault_clk_length_doubled``.
   * - DR-6
     - high
     - With one process per cell, every fault build simulated every cell
       again, about 37 core-minutes per fault and corner.
     - The ``Makefile`` has one target per cell, corner and state, each
       leaving its JSON file, and one Liberty target per cell and corner that
       only reads them. ``atterm/liberty.py`` and ``atterm/cli.py`` are left
       out of the prerequisites of the state targets, so a change to the
       writer remakes the Liberty only. ``make cell-lib`` reruns the states of
       one cell and remakes the library with the other cells held old, which
       is the build of the ``clk_length_doubled`` fault.
     - The run of 30ec0fc, where signoff's faults check took 14.4 s for
       ``matrix_transposed``, which builds no cell. Partly covered. The
       ``clk_length_doubled`` build has not been timed. The eight state
       targets that it reruns took 26.6 core-seconds in the run of 30ec0fc.
       ``range_swapped`` is not built (``unbuilt:fault_range_swapped``), so the
       5 core-minute budget of the fault builds is not yet measured.
   * - DR-7
     - high
     - ``.ci/run`` stopped at its first failing step, so a listed miss turned
       CI red and the later steps never ran.
     - ``tests/check.sh`` runs every step and decides at the end.
       ``tests/conftest.py`` turns a test marked with ``miss(CASE)`` into a
       strict expected failure while ``miss:CASE`` stands on the pending
       list. A listed test that passes is reported as a failure, so its row
       must come off the list.
     - ``tests/test_listed_miss.py::test_listed_miss_does_not_fail``,
       ``tests/test_listed_miss.py::test_unlisted_miss_fails`` and
       ``tests/test_listed_miss.py::test_listed_case_that_passes_fails``. The
       run of 30ec0fc had nine listed misses, ran signoff to ``SIGNOFF PASS``
       and ended with ``ci: 203 passed, 0 failed``.
   * - DR-8
     - medium
     - Replaying the preamble in every measurement transient cost about 0.9 s
       a run, 16 core-minutes a corner.
     - One preamble per state. Its final node voltages go into
       ``nodeset.inc``, which every pin-capacitance and matrix deck of the
       state includes.
     - The run of 30ec0fc, with a mean of 3.32 core-seconds per state target
       of DFFHQNx2_ASAP7_75t_R and 1.67 of DHLx1_ASAP7_75t_SL, each holding
       one preamble and 14 transients (datasheet, section 3). Partly covered,
       because two of the six cells are built.
   * - DR-9
     - medium
     - The budgets did not add up, and energy ramps of 400 ps and 800 ps made
       the energy form 32 times the cost of the charge form.
     - Energy ramps of 100 ps and 200 ps with windows of twice the ramp,
       extrapolated as 2 W(200) - W(100) (``atterm/method.toml``).
     - ``tests/test_cases.py::test_series_resistors_energy_converges_with_ramp``,
       where the over-read halves from 100 ps to 200 ps and the
       extrapolation leaves less than a tenth of the 200 ps error. The CI
       step times of the run of 30ec0fc and the 2-core estimate are in the
       datasheet, section 3. Partly covered. The run holds two cells at one
       corner, and no 2-core run was made.
   * - DR-10
     - medium
     - ``make -j8`` over six unequal per-cell jobs left the wall time to the
       largest one (SDFHx2_ASAP7_75t_L, about 15 core-minutes).
     - One target per state, 84 per corner when all six cells are in and 14
       now.
     - The run of 30ec0fc, where ``make lib`` took 25 s for 59.8 s of summed
       target wall time, the longest target 6.67 s. Partly covered, because
       SDFHx2_ASAP7_75t_L is not characterized
       (``unbuilt:cells_sdfh_dll_icg_dffasrhqn``).
   * - DR-11
     - low
     - The free output was loaded by the template's 0.72 fF, while the tables
       of DFFHQNx2_ASAP7_75t_R start at 1.44 fF.
     - The load is the least ``index_2`` of the cell's own shipped output
       tables (``atterm/shipped.py``).
     - ``tests/test_pincap.py::test_free_load_is_the_cells_own_least_index``
       (1.44 fF and 0.72 fF for DHLx1_ASAP7_75t_SL). Every state result of the
       run of 30ec0fc records these loads.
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
       network, is dropped by ngspice's AC analysis, so the AC form could never
       reproduce the network.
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
       rising CLK of ICGx3_ASAP7_75t_R peaked at 160 ps, not 320 ps. A one-slew
       library would have read about 20% low on every clock pin, and every
       shipped range would have become a finding.
     - Every state runs at every slew of the ``index_1`` of the cell's own
       input tables. The curve of every pin, edge and state is kept, and the
       written values are the greatest over states and slews.
     - ``tests/test_sample.py::test_rising_clock_spans_the_slew_dependence``
       holds, in all four rising-CLK states, a 160 ps value above 1.3 times
       the 5 ps value, a written ``rise_capacitance`` at least the greatest
       value, and a least 5 ps value under 0.8 of it.
       ``tests/test_pincap.py::test_slews_are_the_cells_own_index`` holds the
       index. Partly covered. The ranges are not written
       (``unbuilt:ranges``), so the test holds the scalar and not a range. The
       checks between the index points are ``unbuilt:unseen_points``, and
       ICGx3_ASAP7_75t_R is not characterized
       (``unbuilt:cells_sdfh_dll_icg_dffasrhqn``).
   * - DR-16
     - medium
     - ngspice kept two OpenMP threads with ``OMP_NUM_THREADS=1`` (3.7 s wall
       and 7.0 s user for 10 transients), so N workers would load 2N threads
       and every timing could be off by up to a factor of 2.
     - ``atterm/spice.py`` writes ``set num_threads=1`` into the
       ``.spiceinit`` of every run folder before each run.
     - The run of 30ec0fc, where the ngspice CPU time of every target stayed
       below its wall time, at most 0.70 of it on state targets and 0.98 on
       matrix targets (datasheet, section 3). Partly covered. The setting is
       shown by timing only, and no test reads the ``.spiceinit``.


2 Cases found while building
============================

The cases found while building, and the three cases of the second review of
the plan, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 30

   * - id
     - severity
     - failing case
     - fix as built
     - covered by
   * - R-1
     - high
     - On DFFHQNx2_ASAP7_75t_R in CLK0_D1_IQN0, the operating point of a
       measurement deck did not converge from the preamble's nodesets at the
       default abstol of 1 pA. ngspice fell back to gmin stepping, which
       dropped the nodesets and flipped the bit, leaving QN at 0.70 V where the
       state wants 0 V.
     - ``abstol=1e-10 gminsteps=0`` in ``[spice]`` of ``atterm/method.toml``,
       carried by every pin-capacitance and matrix deck. A failed solve is now
       an error.
     - The level checks after every operating point, ``cells.check_levels``
       at the start of every pin-capacitance transient and the matrix watch on
       the storage nodes, passed in all 14 state targets and 4 matrix targets
       of the run of 30ec0fc. ``tests/test_states.py::test_level_check_rejects_the_wrong_bit``
       and ``tests/test_cases.py::test_lost_state_fails`` hold the checks
       themselves. ``tests/test_cells_tt.py`` writes every state of both cells,
       but it runs the preamble deck, which carries no options line, so it
       does not exercise this setting.
   * - R-2
     - high
     - The operating point of the preamble itself failed from scratch on
       DLLx2_ASAP7_75t_R, in three of its six states.
     - Rails and inputs ramp up from 0 V over ``power_up_ps`` (20 ps), and the
       bit is written after that.
     - Every preamble of ``tests/test_cells_tt.py::test_state_is_written`` and
       of the run of 30ec0fc uses the ramp. Partly covered. No test or target
       runs DLLx2_ASAP7_75t_R yet (``unbuilt:cells_sdfh_dll_icg_dffasrhqn``).
   * - R-3
     - medium
     - Stack nodes between two off devices drift by leakage for nanoseconds,
       up to 8.2 mV per 100 ps on DFFHQNx2_ASAP7_75t_R, so a settle bound of
       1 mV failed every state.
     - The settle bound is 20 mV over the last 100 of the 400 settle steps.
       The operating point of every measurement deck settles those nodes, and
       the stored bit is checked there again.
     - Every preamble of ``tests/test_cells_tt.py::test_state_is_written`` and
       of the run of 30ec0fc passed the bound. Partly covered. No test holds a
       node just past 20 mV.
   * - R-4
     - medium
     - The sign rule cannot hold where an on transistor joins two ports at
       Vds = 0, because its channel couples them by a positive
       transcapacitance. C(Q,VDD) of DHLx1_ASAP7_75t_SL in CLK1_D1_IQ1 read
       about +26 aF in all three forms, and C(VDD,QN) of
       DFFHQNx2_ASAP7_75t_R in CLK1_D1_IQN1 +47 aF to +51 aF.
     - Listed on the pending list as ``miss:matrix_signs_charge``,
       ``miss:matrix_signs_energy`` and ``miss:matrix_signs_ac`` of each cell,
       with the measured values. No bound was changed.
     - ``tests/test_matrix_sample.py::test_sample_state_passes`` for the three
       sign checks of both cells, run as strict expected failures in the run
       of 30ec0fc.
   * - R-5
     - medium
     - The rule between 100 MHz and 1 GHz misses on both cells at nodes with
       poles near 100 MHz, by 4.1 aF against 0.1 aF on C(QN,VSS) of
       DFFHQNx2_ASAP7_75t_R and by 26.8 aF against 0.39 aF on C(D,VDD) of
       DHLx1_ASAP7_75t_SL. The AC symmetry of DHLx1_ASAP7_75t_SL in
       CLK1_D1_IQ1 misses on the pair that holds C(D,VDD), by 31.5 aF against
       25.2 aF at 100 MHz, where 1 GHz gives 6.3 aF.
     - Listed as ``miss:matrix_frequency`` of each cell and
       ``miss:matrix_ac_symmetry:DHLx1_ASAP7_75t_SL``, with the measured
       values. No bound was changed.
     - ``tests/test_matrix_sample.py::test_sample_state_passes`` for
       ``frequency`` of both cells and ``ac_symmetry`` of DHLx1_ASAP7_75t_SL,
       run as strict expected failures in the run of 30ec0fc.
   * - R-6
     - high
     - Second review of the plan. The checks at unseen slews and on timed
       paths ran on one edge of each pin and at tt only, so the other edge and
       the other corners went unchecked.
     - Not built. The rule is written into both pending rows: both edges of
       every input pin at every written corner.
     - ``unbuilt:unseen_points`` and ``unbuilt:timed_paths``.
   * - R-7
     - high
     - Second review of the plan. Index points added after a miss at an
       unseen slew can land on the old check slews, which turns the check into
       one on fitted points.
     - Not built. The rule is written into the pending row: the check slews
       are recomputed as the midpoints of every interval of the new index,
       and a check slew that is also a characterization slew fails.
     - ``unbuilt:unseen_points``.
   * - R-8
     - medium
     - Second review of the plan. The resistive-driver check took the
       capacitance at the slew of the source, not at the slew the pin sees.
       On the CLK of ICGx3_ASAP7_75t_R behind 80 kOhm that is about 270 ps at
       the source against about 390 ps at the pin.
     - Not built. The linear load is to be iterated to C_free at the slew seen
       at the pin, and the driver resistances chosen per pin so that this slew
       stays within the index.
     - ``unbuilt:unseen_points``. Partly written. The row carries the
       iteration but not the choice of driver resistances per pin.


3 The asynchronous flop
=======================

ASYNC_DFFHx1_ASAP7_75t_SL is in neither the kit's netlists nor its Liberty,
and the tool refuses it by name
(``tests/test_netlist.py::test_sample_names_fail_on_the_missing_cell``).
DFFASRHQNx1_ASAP7_75t_SL stands in for it as the asynchronous flop of the
sample and is not characterized yet
(``unbuilt:cells_sdfh_dll_icg_dffasrhqn``).
