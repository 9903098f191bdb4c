.. ============================================================================
.. datasheet.rst         Method and first figures of atterm
.. ============================================================================

================
atterm datasheet
================


1 Design
========

1.1 Measurement
---------------

atterm measures the terminal capacitance of ASAP7 sequential cells in ngspice
on the kit's extracted transistor netlists, and writes the result as Liberty.
Rails and inputs are driven by ideal voltage sources. Two quantities are
measured in every static state of the cell. The first is the terminal
capacitance matrix. Every port, outputs included, is held by a source, and
column j of the matrix holds the charge that each source delivers per volt of
a small excitation on port j. This is the N-conductor
construction of *Calculating capacitance by finite element method* (section
"Multiple-conductors capacitors"), with the rails counted as ports. The second
is the Liberty capacitance of every input pin, which is the charge delivered
into the pin between the slew thresholds of a rail-to-rail edge, divided by
the swing between them.

The device model is BSIM-CMG loaded through OSDI. Two rewrites make a kit
netlist legal for it. Every transistor instance name gains the prefix ``N``,
and the ``W=`` parameter is dropped because the model takes ``nfin``. Nothing
else in the netlist is changed, and the ``PM_`` subcircuits of the extracted
wiring come along with the cell. Every run folder holds a ``.spiceinit`` with
``set num_threads=1`` and the ``osdi`` line, because ngspice otherwise runs two
OpenMP threads whatever ``OMP_NUM_THREADS`` says. Each deck loads the model
card once and runs its points one after another with ``alterparam`` and
``reset``.

1.2 States and preamble
-----------------------

A static state assigns a level to every input and a value to the stored bit
that the cell holds steady. The states are enumerated from the Liberty state
group of the cell's family. Where the storage element is transparent, the bit
follows its data input and one state exists. Where it is opaque, both values
exist, and an asserted asynchronous pin forces the bit. A state is named by
its input levels and its first state variable (``CLK0_D1_IQN0``). The two
cells characterized so far are listed in the following table, with the
device-side nets that carry the stored bit.

====================  ======  ================  ==============================  ======  ==============================
cell                  family  ports             state group                     states  storage nodes
====================  ======  ================  ==============================  ======  ==============================
DFFHQNx2_ASAP7_75t_R  DFFHQN  VSS VDD CLK D QN  ``ff``, clocked on CLK, ``!D``  8       N_M9_g (IQN), N_M11_g (!IQN)
DHLx1_ASAP7_75t_SL    DHL     VSS VDD CLK D Q   ``latch``, enable CLK, data D   6       N_M5_g (IQ), N_M6_g (!IQ)
====================  ======  ================  ==============================  ======  ==============================

Each state is written once, by a preamble transient of its own. The rails and
inputs first ramp up from 0 V over 20 ps, because the operating point of the
powered cell does not always converge from scratch. With the storage element
opaque, the data inputs are then set so that the next-state function gives the
wanted bit, and the bit is written by the capturing edge or by opening the
latch. Where the state rests at the capturing level of the clock, that edge is
the last clock move. The other inputs move to the state's levels only after
the element is opaque again and 60 ps have passed (a 10 ps edge and a 50 ps
hold margin). The run then settles for 400 steps of 1 ps. Every node must move
by less than 20 mV over the last 100 steps. The outputs are loaded as in
section 1.3.

After the preamble, every output and every storage node must sit within 10% of
VDD of the level that the state expects. The final node voltages are written
as ``.nodeset`` lines, and every measurement deck of the state starts from
them. The stored bit is checked again at the operating point of every
measurement deck, so a state that is lost there fails the run. The measurement
decks carry ``.options abstol=1e-10 gminsteps=0``. With the default abstol of
1 pA, Newton did not converge from the nodesets on the kit cells, and the
fall-back to gmin stepping dropped the nodesets and could flip the stored bit.
With gmin stepping off, a failed solve stops the run.

1.3 Pin capacitance
-------------------

Every input pin is driven from every state by an ideal straight ramp between
the rails, rising where the state holds it low and falling where it holds it
high. The other inputs stay at their levels on ideal sources. The slew
thresholds (10% and 90% of VDD) and ``slew_derate_from_library`` (1) are read
from the shipped header of the corner, so the full ramp lasts the slew times
the derate divided by 0.8. The slews are the ``index_1`` of the cell's own
shipped input tables, 5, 10, 20, 40, 80, 160 and 320 ps on both cells. Each
transient has a quiet lead of 20 ps and a tail of 20 ps after the ramp, and
its largest step is a fortieth of the ramp or 2 ps, whichever is smaller.

The output is left free behind the least ``index_2`` of the cell's own shipped
output tables (1.44 fF on DFFHQNx2_ASAP7_75t_R, 0.72 fF on
DHLx1_ASAP7_75t_SL), and the value measured this way is C_free. All
transients of one state run in one deck, which for both cells is 2 pins times
7 slews, 14 transients. The curve C_free(slew) of every pin, edge and state is
kept in the state's ``result.json``. The output-held case and the Miller part
are not built yet (``unbuilt:held_output`` on the pending list).

1.4 Terminal matrix
-------------------

The matrix C of a cell with N ports is N by N in netlist port order, with the
rails included. C_ij is the charge into port i per volt on port j, with every
port held at its DC level in the state. Rails sit at VDD and 0 V, inputs at
their levels, and each output at the voltage that the preamble left on it. The
excitation is 10 mV. An output and a rail are joined by an on transistor, so
an excitation on either also drives a conducted current, and every form
removes it. The current along the excitation is taken from DC solves at 0,
half and the full excitation, and its quadratic through those three points is
subtracted. The slope of the DC current is reported as the conductance G.
Every excitation of the charge and energy forms runs up and down (+10 mV and
-10 mV) and the two results are averaged, which cancels the part of the charge
that grows with the square of the step.

The three forms are solved as described in the following table. The energy
form needs slow ramps, because a fast ramp also delivers the energy that the
channels and wiring dissipate. That share falls as the inverse of the ramp
time, and the extrapolation from two ramps removes it.

======  =====================================================================================================
form    solve
======  =====================================================================================================
charge  Port j ramps in 10 ps after a 5 ps lead. The excess current is integrated over a 300 ps window.
energy  Every port and every pair of ports is excited, N(N+1)/2 groups. Each group runs with ramps of 100 ps
        and 200 ps, each with a window of twice its ramp, and the energy is extrapolated as 2 W(200) - W(100).
        With the step dV, C_jj = 2 W_j / dV² and the symmetric part of C_ij is (W_ij - W_i - W_j) / dV².
AC      ``.ac`` at 100 MHz and at 1 GHz with an AC source of 1 on port j. C is the imaginary part of the
        current divided by 2 pi f, and G is the real part.
======  =====================================================================================================

A state of a 5-port cell takes 83 operating points, 70 transients and 10 AC
solves, in three decks. The matrix is solved by ``make matrix-sample`` for two
states of each cell, the first and the last of its state list, and by
``make matrices`` for every state outside CI. The checks of every solved state
are listed in the following table. Their bounds are the specification's, and
the column sums apply only where the port set is complete, which holds for
every cell.

===================  ==================================================================================
check                rule
===================  ==================================================================================
``ac_symmetry``      abs(C_ij - C_ji) at 100 MHz is at most 2% of the larger of C_ii and C_jj
``signs_*``          every diagonal term reaches 0.1 aF and every off-diagonal term stays below 0.1 aF
``charge_energy``    diagonal and pair means agree within 5% of the charge form or 0.05 fF, whichever
                     is larger
``charge_ac``        every element agrees with the 100 MHz AC form within the same bound
``column_sums_*``    abs(sum of column j) is at most 0.5% of C_jj
``frequency``        every element at 100 MHz and 1 GHz agrees within 0.5% of the larger value or
                     0.1 aF, whichever is larger
===================  ==================================================================================

The sign and column-sum checks run on the charge, energy and AC forms alike. A
state whose checks all pass is written as ``matrix_charge.csv``,
``matrix_energy.csv``, ``matrix_ac.csv`` (100 MHz) and ``conductance.csv``,
with the port names as header and values in farads or siemens. A matrix
target records a missed check in ``matrix.json`` instead and writes no CSV
file, and the tests judge the record against the pending list (section 5).
Every sample state of the run of 30ec0fc missed at least one check, so that
run wrote no matrix CSV for a cell. The linear playback of the matrix is not
built yet (``unbuilt:matrix_playback``).

1.5 Liberty output
------------------

Each cell and corner is written as its own Liberty file from the results of
every state, and ``make lib`` merges the cells of a corner into
``build/lib/atterm_CORNER.lib``. Files are written under a temporary name and
renamed. The header is the shipped header of the corner. The R, L and SL
flavours must agree on every value that is written, and the supply and
temperature must match the corner table. Each cell carries its shipped
``area``, ``pg_pin`` groups, its ``ff`` or ``latch`` group and a ``function``
on each output. The input pins carry the attributes in the following table.
No timing, power or constraint table is written.

====================  ==========================================================
attribute             value
====================  ==========================================================
``rise_capacitance``  the greatest C_free over the rising-edge states and slews
``fall_capacitance``  the greatest C_free over the falling-edge states and slews
``capacitance``       the larger of the two
====================  ==========================================================

The ranges are not written yet (``unbuilt:ranges``). The writer also takes the
SDFH, DLL, ICG and DFFASRHQN families, with the clock-gating attributes of the
ICG, and ``tests/test_liberty.py`` runs it on generated state results of those
cells. None of the four cells is characterized yet
(``unbuilt:cells_sdfh_dll_icg_dffasrhqn``). The merged tt library is committed
as ``lib/atterm_tt.lib``, and signoff's rebuilt check holds it to the built one
within 1%.


2 The run
=========

Every figure in sections 3 to 6 comes from one run, which is called the run of
30ec0fc below. It is a ``.ci/run`` of commit 30ec0fc in a clean clone on
2026-12-19, on an 8-core machine. Its log, the ``result.json`` and
``matrix.json`` of every state, signoff's ``report.json`` and the built
library were kept outside the repository. The run ended with
``ci: 203 passed, 0 failed``. pytest passed 200 cases and ran 9 listed misses
as strict expected failures, and signoff's last line was ``SIGNOFF PASS``.
The figures were computed from those files by a short script, which is not
part of the repository. The commits after 30ec0fc have not been run for this
datasheet.

Time is given in core-seconds, which are the CPU seconds of the ngspice
processes of a target as recorded in the ``run`` entry of its JSON file. The
Python side of each target is not in that figure, but it is in the wall time
of the target, which is given beside it.


3 Run time
==========

The state targets of the run of 30ec0fc at tt are listed in the following
table. Each target runs one preamble and one pin-capacitance deck. Core-seconds
per transient divide the core-seconds of all targets of the cell by their
pin-capacitance transients, so they include the preambles and both model loads
of each target.

====================  ======  =====  ==========  ===========  ==========  ============  ====================  ===========  ==========
cell                  states  pins   transients  core-s mean  core-s max  state of max  core-s per transient  wall s mean  wall s max
====================  ======  =====  ==========  ===========  ==========  ============  ====================  ===========  ==========
DFFHQNx2_ASAP7_75t_R  8       CLK D  112         3.32         4.61        CLK0_D1_IQN1  0.237                 5.17         6.67
DHLx1_ASAP7_75t_SL    6       CLK D  84          1.67         2.23        CLK0_D1_IQ0   0.119                 3.08         3.54
====================  ======  =====  ==========  ===========  ==========  ============  ====================  ===========  ==========

Section 14 of the architecture estimated 0.45 s per transient and 1 s per model
load. A state target of 14 transients and two model loads comes to 8.3 s at
those rates, before the preamble's own transient. The measured means are 3.32
s and 1.67 s. A matrix target of 70 transients in three decks comes to 34.5 s
at the same rates, against 10.2 s to 19.9 s measured (section 5).

The CI set at tt took 36.6 core-seconds in the 14 state targets and 60.5
core-seconds in the 4 matrix targets, 97.1 core-seconds or 1.6 core-minutes
together. The wall times of the same targets sum to 59.8 s and 61.8 s. The
budgets of section 14 of the architecture stand against the run as follows.

==========================================  ======================  ===============================================================
item                                        budget                  run of 30ec0fc
==========================================  ======================  ===============================================================
model loads per deck                        1                       1 in every deck
ngspice threads per run                     1                       core-seconds below the wall time of every target, at most 0.70
                                                                    of it on state targets and 0.98 on matrix targets
one corner of the sample, CI set            30 core-minutes         1.6 core-minutes, two of the six cells
fault builds, all together                  5 core-minutes          14.4 s of wall time in signoff's faults check, for the one fault of 30ec0fc
``.ci/run`` on an 8-core machine            20 minutes              steps of 25 s, 28 s, 27.1 s and 23.6 s, set-up not timed
``.ci/run`` on a 2-core machine             60 minutes              not run, estimated at under 3 minutes after set-up
``make matrices``, every state, 8 cores     40 minutes              not run
peak memory of one worker                   2 GB                    not recorded
committed Liberty sample                    100 kB per corner       2790 bytes
==========================================  ======================  ===============================================================

The four CI steps are ``make lib`` (25 s), ``make matrix-sample`` (28 s),
pytest (27.1 s) and signoff (23.6 s, the sum of the seconds of its checks).
The log does not time the set-up of the virtual environment or the run as a
whole. The 2-core estimate takes each make step at its 8-core time plus half
the summed wall time of its targets, and pytest and signoff as they ran. On
the probe of the design review of the plan, two OpenMP threads gave user
time of nearly twice the wall time, and the ratios above are what one thread
per ngspice run gives. The ``make lib`` step took 25 s of wall time for 59.8 s
of summed target wall time, with the longest target at 6.67 s. The state lists, the Liberty of each
cell and the merge also run in that step, and the log does not break them
down.


4 Pin capacitance at tt
=======================

The written capacitances of the run of 30ec0fc are listed in the following
table next to the shipped ones. The error e is (written - shipped) / shipped.

====================  ===  ====================  ============  ============  =====
cell                  pin  attribute             written (fF)  shipped (fF)  e (%)
====================  ===  ====================  ============  ============  =====
DFFHQNx2_ASAP7_75t_R  CLK  ``capacitance``       0.5003        0.4749        +5.3
DFFHQNx2_ASAP7_75t_R  CLK  ``rise_capacitance``  0.5003        0.4749        +5.3
DFFHQNx2_ASAP7_75t_R  CLK  ``fall_capacitance``  0.4996        0.4745        +5.3
DFFHQNx2_ASAP7_75t_R  D    ``capacitance``       0.5846        0.5590        +4.6
DFFHQNx2_ASAP7_75t_R  D    ``rise_capacitance``  0.5846        0.5590        +4.6
DFFHQNx2_ASAP7_75t_R  D    ``fall_capacitance``  0.5770        0.5559        +3.8
DHLx1_ASAP7_75t_SL    CLK  ``capacitance``       0.5373        0.5064        +6.1
DHLx1_ASAP7_75t_SL    CLK  ``rise_capacitance``  0.5373        0.5064        +6.1
DHLx1_ASAP7_75t_SL    CLK  ``fall_capacitance``  0.5357        0.5058        +5.9
DHLx1_ASAP7_75t_SL    D    ``capacitance``       0.6412        0.6139        +4.4
DHLx1_ASAP7_75t_SL    D    ``rise_capacitance``  0.6412        0.6139        +4.4
DHLx1_ASAP7_75t_SL    D    ``fall_capacitance``  0.6365        0.6127        +3.9
====================  ===  ====================  ============  ============  =====

Every written value lies 3.8% to 6.1% above the shipped one. The least and
greatest C_free of each pin and edge over its states and the 7 slews are
listed in the following table, with the state and slew where each was
measured, beside the shipped range. The last column is the error of the least
value against the lower end of the shipped range. The greatest values are the
written ones of the table above.

====================  ===  ====  ======  ==========  ============  =========  =============  ============  =========  ==================  ===========
cell                  pin  edge  states  least (fF)  state         slew (ps)  greatest (fF)  state         slew (ps)  shipped range (fF)  e least (%)
====================  ===  ====  ======  ==========  ============  =========  =============  ============  =========  ==================  ===========
DFFHQNx2_ASAP7_75t_R  CLK  rise  4       0.3351      CLK0_D0_IQN1  5          0.5003         CLK0_D0_IQN0  160        0.3553 to 0.4749    -5.7
DFFHQNx2_ASAP7_75t_R  CLK  fall  4       0.3330      CLK1_D1_IQN0  5          0.4996         CLK1_D0_IQN0  160        0.3517 to 0.4745    -5.3
DFFHQNx2_ASAP7_75t_R  D    rise  4       0.4378      CLK1_D0_IQN0  5          0.5846         CLK0_D0_IQN0  320        0.4988 to 0.5590    -12.2
DFFHQNx2_ASAP7_75t_R  D    fall  4       0.4381      CLK1_D1_IQN1  5          0.5770         CLK0_D1_IQN0  320        0.4851 to 0.5559    -9.7
DHLx1_ASAP7_75t_SL    CLK  rise  4       0.3873      CLK0_D1_IQ1   5          0.5373         CLK0_D1_IQ0   80         0.4075 to 0.5064    -5.0
DHLx1_ASAP7_75t_SL    CLK  fall  2       0.3799      CLK1_D0_IQ0   5          0.5357         CLK1_D0_IQ0   320        0.3982 to 0.5058    -4.6
DHLx1_ASAP7_75t_SL    D    rise  3       0.4900      CLK0_D0_IQ1   5          0.6412         CLK1_D0_IQ0   320        0.4910 to 0.6139    -0.2
DHLx1_ASAP7_75t_SL    D    fall  3       0.4920      CLK0_D1_IQ0   5          0.6365         CLK1_D1_IQ1   320        0.4942 to 0.6127    -0.4
====================  ===  ====  ======  ==========  ============  =========  =============  ============  =========  ==================  ===========

Every least value was measured at 5 ps. The greatest lies at 160 ps or 320 ps,
except on the rising CLK of DHLx1_ASAP7_75t_SL, where it lies at 80 ps. The
rising CLK of DFFHQNx2_ASAP7_75t_R in state CLK0_D0_IQN0 reads 0.335 fF at
5 ps and 0.500 fF at 160 ps, the values of the probe in the design review of
the plan. The falling CLK of DHLx1_ASAP7_75t_SL has two states only, because
the latch is transparent while CLK is high. Ranges are not written, and the
findings against the shipped library are not built yet (``unbuilt:findings``),
so the gap of -12.2% at the low end of the rising D of DFFHQNx2_ASAP7_75t_R is
not yet classified.


5 Terminal matrix sample
========================

The matrix targets of the run of 30ec0fc are listed in the following table
with their run counts.

====================  ============  ================  ==========  =========  ============  ======
cell                  state         operating points  transients  AC solves  core-seconds  wall s
====================  ============  ================  ==========  =========  ============  ======
DFFHQNx2_ASAP7_75t_R  CLK0_D0_IQN0  83                70          10         19.89         20.22
DFFHQNx2_ASAP7_75t_R  CLK1_D1_IQN1  83                70          10         19.22         19.56
DHLx1_ASAP7_75t_SL    CLK0_D0_IQ0   83                70          10         11.19         11.45
DHLx1_ASAP7_75t_SL    CLK1_D1_IQ1   83                70          10         10.22         10.56
====================  ============  ================  ==========  =========  ============  ======

Each check of section 1.4 records its worst element. For the bounded checks
that is the element with the largest share of its bound, and for the sign
checks it is the element with the least margin to the 0.1 aF resolution. The
checks of DFFHQNx2_ASAP7_75t_R in the run of 30ec0fc are listed in the
following table, with element (row, column).

============  ======================  =======  ==========  ==========  ======
state         check                   element  value (aF)  bound (aF)  result
============  ======================  =======  ==========  ==========  ======
CLK0_D0_IQN0  ``ac_symmetry``         VSS,QN   0.054       49.0        pass
CLK0_D0_IQN0  ``signs_charge``        VSS,QN   1.01        0.1         miss
CLK0_D0_IQN0  ``signs_energy``        VSS,QN   10.1        0.1         miss
CLK0_D0_IQN0  ``signs_ac``            QN,VSS   1.78        0.1         miss
CLK0_D0_IQN0  ``charge_energy``       VDD,VDD  55.2        150         pass
CLK0_D0_IQN0  ``charge_ac``           QN,VSS   3.08        50.0        pass
CLK0_D0_IQN0  ``column_sums_charge``  CLK,CLK  0.057       1.76        pass
CLK0_D0_IQN0  ``column_sums_energy``  QN,QN    0.339       2.00        pass
CLK0_D0_IQN0  ``column_sums_ac``      D,D      < 0.001     2.23        pass
CLK0_D0_IQN0  ``frequency``           QN,VSS   4.12        0.1         miss
CLK1_D1_IQN1  ``ac_symmetry``         VDD,QN   0.015       38.4        pass
CLK1_D1_IQN1  ``signs_charge``        VDD,QN   47.0        0.1         miss
CLK1_D1_IQN1  ``signs_energy``        VDD,QN   51.4        0.1         miss
CLK1_D1_IQN1  ``signs_ac``            QN,VDD   47.3        0.1         miss
CLK1_D1_IQN1  ``charge_energy``       VSS,VDD  18.6        92.9        pass
CLK1_D1_IQN1  ``charge_ac``           QN,VDD   1.14        50.0        pass
CLK1_D1_IQN1  ``column_sums_charge``  D,D      0.033       2.20        pass
CLK1_D1_IQN1  ``column_sums_energy``  QN,QN    0.065       2.07        pass
CLK1_D1_IQN1  ``column_sums_ac``      CLK,CLK  < 0.001     1.76        pass
CLK1_D1_IQN1  ``frequency``           VDD,QN   2.01        0.237       miss
============  ======================  =======  ==========  ==========  ======

The checks of DHLx1_ASAP7_75t_SL in the same run are listed in the following
table.

===========  ======================  =======  ==========  ==========  ======
state        check                   element  value (aF)  bound (aF)  result
===========  ======================  =======  ==========  ==========  ======
CLK0_D0_IQ0  ``ac_symmetry``         VSS,D    24.3        33.5        pass
CLK0_D0_IQ0  ``signs_charge``        D,CLK    0.020       0.1         pass
CLK0_D0_IQ0  ``signs_energy``        D,Q      0.089       0.1         pass
CLK0_D0_IQ0  ``signs_ac``            Q,D      0.109       0.1         miss
CLK0_D0_IQ0  ``charge_energy``       D,D      12.2        50.0        pass
CLK0_D0_IQ0  ``charge_ac``           D,VSS    15.3        50.0        pass
CLK0_D0_IQ0  ``column_sums_charge``  D,D      1.93        2.23        pass
CLK0_D0_IQ0  ``column_sums_energy``  D,D      0.723       2.29        pass
CLK0_D0_IQ0  ``column_sums_ac``      D,D      0.012       2.29        pass
CLK0_D0_IQ0  ``frequency``           D,VSS    24.9        1.03        miss
CLK1_D1_IQ1  ``ac_symmetry``         VDD,D    31.5        25.2        miss
CLK1_D1_IQ1  ``signs_charge``        Q,VDD    25.8        0.1         miss
CLK1_D1_IQ1  ``signs_energy``        VDD,Q    25.5        0.1         miss
CLK1_D1_IQ1  ``signs_ac``            Q,VDD    25.9        0.1         miss
CLK1_D1_IQ1  ``charge_energy``       D,D      47.3        50.0        pass
CLK1_D1_IQ1  ``charge_ac``           D,D      21.2        50.0        pass
CLK1_D1_IQ1  ``column_sums_charge``  Q,Q      0.011       1.49        pass
CLK1_D1_IQ1  ``column_sums_energy``  Q,Q      0.030       1.50        pass
CLK1_D1_IQ1  ``column_sums_ac``      D,D      < 0.001     2.46        pass
CLK1_D1_IQ1  ``frequency``           D,VDD    26.8        0.391       miss
===========  ======================  =======  ==========  ==========  ======

The charge, energy and AC forms agree within their bounds, and every column
sums to zero within its bound, in all four states. This holds with the output
joined to a rail by its on transistor, whose conductance the charge form
reports (733 uS between VDD and QN of DFFHQNx2_ASAP7_75t_R in CLK1_D1_IQN1,
and 954 uS between VSS and QN in CLK0_D0_IQN0). The closest passes are on
DHLx1_ASAP7_75t_SL. Its charge and energy forms of C(D,D) in CLK1_D1_IQ1
differ by 95% of their bound, and its charge-form column sum of D in
CLK0_D0_IQ0 takes 87% of its bound.

Three kinds of miss remain, and every one stands on the pending list as a
``miss:`` row with its measured values. The sign rule fails where an on
output transistor joins the output and a rail at Vds = 0, because its channel
couples the two by a positive transcapacitance. This gives +47 aF to +51 aF
between VDD and QN of DFFHQNx2_ASAP7_75t_R in CLK1_D1_IQN1, +1.0 aF to
+10.1 aF between VSS and QN in CLK0_D0_IQN0, and about +26 aF between Q and
VDD of DHLx1_ASAP7_75t_SL in CLK1_D1_IQ1, in all three forms. The AC form of
DHLx1_ASAP7_75t_SL in CLK0_D0_IQ0 also reads +0.109 aF for C(Q,D), just past
the resolution. The frequency rule fails on both cells at nodes with poles
near 100 MHz. The AC symmetry of DHLx1_ASAP7_75t_SL in CLK1_D1_IQ1 fails on
the pair VDD and D at 100 MHz, where C(D,VDD) also moves by 26.8 aF between
the two frequencies. At 1 GHz the same pair differs by 6.3 aF, inside the
bound. No bound was changed. The nine listed misses ran as strict expected
failures of ``tests/test_matrix_sample.py::test_sample_state_passes``.


6 Sign-off
==========

The verdicts of signoff's checks in the run of 30ec0fc are listed in the
following table. signoff reads the built library and the committed sample,
and its last line was ``SIGNOFF PASS atterm: 6 passed; not applicable:
reference, spec, goals``.

=============  =======  ============  =======  ==============================================================
check          verdict  items passed  seconds  result
=============  =======  ============  =======  ==============================================================
``lock``       pass     2 of 2        0.0      no locked file missing or changed
``logic``      pass     2 of 2        2.7      QN of DFFHQNx2_ASAP7_75t_R and Q of DHLx1_ASAP7_75t_SL agree
                                               with the written function in every step
``liberty``    pass     10 of 10      0.5      OpenSTA and Yosys read the library, no pin disagrees
``arcs``       pass     4 of 4        3.4      each written capacitance within signoff's rough bound
``reference``  n/a      none          2.6      no shipped table of the same arc, the library holds no table
``spec``       n/a      none          0.0      the configuration has no spec row
``rebuilt``    pass     1 of 1        0.0      ``lib/atterm_tt.lib`` within 1% of the built library
``goals``      n/a      none          0.0      no goal has a bound
``faults``     pass     1 of 1        14.4     the copy with ``matrix_transposed`` fails ``test_non_reciprocal``
=============  =======  ============  =======  ==============================================================

The arcs check compares each written capacitance with signoff's own charge
over swing in ngspice, as listed in the following table.

====================  ===  =============  ======================
cell                  pin  written (fF)   signoff's ngspice (fF)
====================  ===  =============  ======================
DFFHQNx2_ASAP7_75t_R  CLK  0.5003         0.4680 to 0.4693
DFFHQNx2_ASAP7_75t_R  D    0.5846         0.4687 to 0.5131
DHLx1_ASAP7_75t_SL    CLK  0.5373         0.4984 to 0.4993
DHLx1_ASAP7_75t_SL    D    0.6412         0.5091 to 0.6062
====================  ===  =============  ======================

signoff notes that this comparison is rough and that a tighter bound is the
project's to prove.


7 The asynchronous flop of the sample
=====================================

The platform group names ASYNC_DFFHx1_ASAP7_75t_SL as one of its six cells,
but that cell is in neither the kit's netlists nor its Liberty. atterm reads
cell names from the netlists, so a run that lists it fails and names the cell
and the netlist searched (``asap7sc7p5t_28_SL.sp``). The refusal is held by
``tests/test_netlist.py::test_sample_names_fail_on_the_missing_cell``.
DFFASRHQNx1_ASAP7_75t_SL, the kit's flop with asynchronous set and reset in
the SL flavour, stands in for it. Its family is described in
``atterm/families.toml`` and gives 20 states, but the cell is not
characterized yet
(``unbuilt:cells_sdfh_dll_icg_dffasrhqn``).
