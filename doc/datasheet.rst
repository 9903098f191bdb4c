.. ============================================================================
.. datasheet.rst         Method and figures of atterm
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
Two quantities are measured in each static state of a cell. The first is the
terminal capacitance matrix. Every port, rails and outputs included, is held by
a voltage source, and column j of the matrix holds the charge that each source
delivers per volt of a small excitation on port j. This is the N-conductor
construction of *Calculating capacitance by finite element method* (section
"Multiple-conductors capacitors"), with the rails counted as ports. The second
is the Liberty capacitance of each input pin, which is the charge delivered
into the pin between the slew thresholds of a rail-to-rail edge, divided by the
swing between them.

The device model is BSIM-CMG loaded through OSDI. Two rewrites make a kit
netlist legal for it. Each transistor instance name gains the prefix ``N``, and
the ``W=`` parameter is dropped because the model takes ``nfin``. Nothing else
in the netlist is changed, and the ``PM_`` subcircuits of the extracted wiring
come along with the cell. Each run folder holds a ``.spiceinit`` with ``set
num_threads=1`` and the ``osdi`` line, because ngspice otherwise runs two
OpenMP threads whatever ``OMP_NUM_THREADS`` says. Each deck loads the model
card once and runs its points one after another with ``alterparam`` and
``reset``.

All decks carry ``.options abstol=1e-10 gminsteps=0``. At the default abstol of
1 pA, Newton did not converge from the nodesets of section 1.3, and the
fall-back to gmin stepping dropped the nodesets and could flip the stored bit.
With gmin stepping off, a solve that fails stops the run. A transient also
stops after 20000 time points, and the run then fails, so a run that stalls on
small steps cannot hold a make target.

1.2 Cells and states
--------------------

The sample holds six cells at the three corners of the following table. Supply
and temperature are read from the shipped header of each corner and checked
against the table.

======  =======  ===============
corner  VDD (V)  temperature (C)
======  =======  ===============
tt      0.70     25
ff      0.77     0
ss      0.63     100
======  =======  ===============

A static state assigns a level to each input and a value to the stored bit that
the cell holds steady. The states are enumerated from the Liberty state group
of the cell's family in ``atterm/families.toml``. Where the storage element is
transparent, the bit follows its data input and one state exists. Where it is
opaque, both values exist, and an asserted asynchronous pin forces the bit. A
state is named by its input levels and its first state variable
(``CLK0_D1_IQN0``). The cells are listed in the following table with the
device-side nets that carry the stored bit, which the measurement decks check.

========================  =================  ======  =========  ======  ==============================
cell                      inputs             output  group      states  storage nodes
========================  =================  ======  =========  ======  ==============================
DFFHQNx2_ASAP7_75t_R      CLK D              QN      ``ff``     8       N_M9_g (IQN), N_M11_g (!IQN)
SDFHx2_ASAP7_75t_L        CLK SE D SI        QN      ``ff``     32      N_M12_g (IQN), N_M13_g (!IQN)
DHLx1_ASAP7_75t_SL        CLK D              Q       ``latch``  6       N_M5_g (IQ), N_M6_g (!IQ)
DLLx2_ASAP7_75t_R         CLK D              Q       ``latch``  6       N_M5_g (IQ), N_M6_g (!IQ)
ICGx3_ASAP7_75t_R         ENA SE CLK         GCLK    ``latch``  12      N_M6_g (IQ), N_M5_g (!IQ)
DFFASRHQNx1_ASAP7_75t_SL  CLK D RESETN SETN  QN      ``ff``     20      N_M14_g (!IQN), N_M32_g (!IQN)
========================  =================  ======  =========  ======  ==============================

The ICG carries the clock-gating attributes of a ``latch_posedge_precontrol``
cell. On DFFASRHQNx1_ASAP7_75t_SL a low SETN forces QN low and a low RESETN
forces it high, and with both low the stored IQN and IQNN both read low.

1.3 Preamble
------------

Each state is written once, by a preamble transient of its own. Rails and
inputs ramp up from 0 V over 20 ps, because the operating point of the powered
cell does not always converge from scratch. With the storage element opaque,
the data inputs are set so that the next-state function gives the wanted bit.
The bit is then written by a capturing edge or by opening the latch, and the
capturing level or the open window lasts 200 ps. Where the state rests at the
capturing level of the clock, that edge is the last clock move. The other
inputs move to the state's levels only after the element is opaque again and 60
ps have passed, a 10 ps edge and a 50 ps hold margin. Where the state asserts
an asynchronous pin, that pin writes the bit itself. The run then settles for
2000 steps of 1 ps, and no node may move by more than 20 mV over the last 100
steps. The outputs are loaded as in section 1.4.

After the preamble, the outputs and storage nodes must sit within 10% of VDD of
the level that the state expects. The final node voltages are then written for
the measurement decks in two forms. The internal nodes become ``.nodeset``
lines, and the outputs and storage nodes become ``.ic`` lines, which hold them
at their preamble voltages in the operating point of the pin-capacitance,
unseen-point, receiver and timed-path transients. The matrix and playback decks
take the nodesets and hold the outputs by sources. The outputs and storage
nodes are checked again at the start of each transient and at each matrix
operating point, so a state that is lost fails the run. The cases behind the
200 ps window, the 2000 settle steps and the ``.ic`` lines are in the atterm
design review, section 2.

1.4 Pin capacitance
-------------------

Each input pin is driven from each state by an ideal straight ramp between the
rails, rising where the state holds it low and falling where it holds it high.
The other inputs stay at their levels on ideal sources. The slew thresholds
(10% and 90% of VDD), the input thresholds (50%) and
``slew_derate_from_library`` (1) are read from the shipped header of the
corner, so the full ramp lasts the slew divided by 0.8. The slews are the
``index_1`` of the cell's own shipped input tables, which is 5, 10, 20, 40, 80,
160 and 320 ps for all six cells at all three corners, with 56.6 and 113.1 ps
added (section 7.3), nine slews in all. Each transient has a quiet lead of 20
ps and a tail of 20 ps, and its largest step is a fortieth of the ramp or 2 ps,
whichever is smaller.

The output is measured in two cases. In the free case it is loaded by the least
``index_2`` of the cell's own shipped output tables, which is 0.72 fF on
DHLx1_ASAP7_75t_SL and DFFASRHQNx1_ASAP7_75t_SL and 1.44 fF on the other four
cells. The value measured this way is C_free, and it is the one written. In the
held case the output is tied to an ideal source at its preamble voltage, and
the value is C_held. In each state where the edge switches an output, the held
case runs at every slew, and elsewhere at the middle slew of 40 ps alone. The
Miller part is C_free - C_held.

The charge of each free transient is also split where the pin crosses the input
threshold. C1 is the charge from the first slew threshold that the edge
crosses to the input threshold, divided by the swing between them, and C2 the
charge from the input threshold to the second slew threshold, divided by its
swing. On a rising edge C1 covers 10% to 50% of VDD, and on a falling edge 90%
down to 50%. With the thresholds at 10%, 50% and 90%, C_free is the mean of C1
and C2. C1 and C2 are the two pieces of the CCS receiver model (section 1.6).

All free transients of a state run in one deck and all held ones in a second.
One corner takes 2556 free and 628 held transients in 84 state targets. The
curves C_free, C1 and C2 of each pin, edge and state, against the slew, are
kept in the state's ``result.json``, and they are the models that section 7
checks between the index points.

1.5 Terminal matrix
-------------------

The matrix C of a cell with N ports is N by N in netlist port order, with the
rails included. C_ij is the charge into port i per volt on port j, with all
ports held at their DC levels in the state. Rails sit at VDD and 0 V, inputs at
their levels, and each output at the voltage that the preamble left on it. The
excitation is 10 mV. An output and a rail are joined by an on transistor, so an
excitation on either also drives a conducted current, and all three forms
remove it. The current along the excitation is taken from DC points at half
and the full excitation, each one DC sweep step from the held levels, so that
the raised point is solved from the held state and the stored bit is carried
along. The rise of the current within each sweep is added to the transient's
own first point, and the quadratic through the three points is subtracted. The
slope of the DC current is reported as the conductance G. Each excitation of
the charge and energy forms runs at +10 mV and at -10 mV, and the two results
are averaged, which cancels the part of the charge that grows with the square
of the step.

An operating point solved afresh at the raised levels can leave the state. On
DHLx1_ASAP7_75t_SL CLK0_D0_IQ0 at ss, VSS raised by 10 mV solved on the
latch's metastable point (x1.n_m5_g at 0.304 V), and DFFHQNx2_ASAP7_75t_R
CLK0_D0_IQN0 at ff did not solve with VSS and QN raised together. A sweep of
more than one step extrapolates each point from the ones before and stops
within the tolerance of its Newton iteration. On the second state, with VSS and
D raised, a two-step sweep read the VSS current 1.1e-8 A away from the one-step
sweep and the fresh operating point, which agreed within 6e-13 A. The ports'
sources carry a series source that follows one swept voltage (``Vsweep`` in
the matrix deck), so that a pair of ports is raised together in one step.

The three forms are solved as described in the following table. The energy form
needs slow ramps, because a fast ramp also delivers the energy that the
channels and wiring dissipate. That share falls as the inverse of the ramp
time, and the extrapolation from two ramps removes it.

======  =====================================================================================================
form    solve
======  =====================================================================================================
charge  Port j ramps in 10 ps after a 5 ps lead. The excess current is integrated over a 300 ps window.
energy  Every port and every pair of ports is excited, N(N+1)/2 groups. Each group runs with ramps of 100 ps
        and 200 ps, each with a window of twice its ramp, and the energy is extrapolated as 2 W(200) - W(100).
        With the step dV, C_jj = 2 W_j / dV² and the symmetric part of C_ij is (W_ij - W_i - W_j) / dV².
AC      ``.ac`` at 100 MHz, at 1 GHz and at 338 MHz with an AC source of 1 on port j. C is the imaginary
        part of the current divided by 2 pi f, and G is the real part.
======  =====================================================================================================

The charge form reads, in its 300 ps window, a share of any capacitance that
sits behind a time constant, and the AC form reads its own share at its own
frequency. The two shares differ least over every single time constant at
338 MHz, where they differ by at most 0.089 of the slow capacitance, against
0.49 at 100 MHz and 0.41 at 1 GHz (``window_frequency`` in the matrix code,
from the window and the 10 ps ramp). The charge form is therefore checked
against the AC form at 338 MHz, and the pair of the frequency check, 100 MHz
and 1 GHz, lies a factor 3.4 below and 2.9 above it.

A state takes 163 DC points, 70 transients and 15 AC solves on a 5-port cell,
219, 96 and 18 on the 6-port ICG, and 283, 126 and 21 on the two 7-port cells,
in three decks. ``make matrix-sample`` solves the first and the last
state of each cell of the set at tt, 12 targets for CI's set, and ``make
matrices`` solves every state outside CI. The tables of section 5 were made
when the matrix sample also solved the first state at ff and ss. The checks of each solved
state are listed in the following table. Their bounds are the specification's,
and the column sums apply because the port set of a cell is complete.

===================  ==================================================================================
check                rule
===================  ==================================================================================
``ac_symmetry``      abs(C_ij - C_ji) at 100 MHz is at most 2% of the larger of C_ii and C_jj
``signs_*``          every diagonal term reaches 0.1 aF and every off-diagonal term stays below 0.1 aF
``charge_energy``    diagonal and pair means agree within 5% of the charge form or 0.05 fF, whichever
                     is larger
``charge_ac``        every element agrees with the 338 MHz AC form within the same bound
``column_sums_*``    abs(sum of column j) is at most 0.5% of C_jj
``frequency``        every element at 100 MHz and 1 GHz agrees within 0.5% of the larger value or
                     0.1 aF, whichever is larger
===================  ==================================================================================

The sign and column-sum checks run on the charge, energy and AC forms alike.
Each matrix target writes ``matrix.json`` with each check and its worst
element. A state whose checks all pass is also written as
``matrix_charge.csv``, ``matrix_energy.csv``, ``matrix_ac.csv`` (100 MHz) and
``conductance.csv``, with the port names as header and values in farads or
siemens. A check that misses, or a solve that fails, is recorded in
``matrix.json`` and no CSV file is written, and
``tests/test_matrix_sample.py::test_sample_states_pass_every_check`` judges the
record of each cell and corner against its row on the pending list.

1.6 Libraries
-------------

Each cell and corner is written as its own Liberty file from the results of all
its states. The header is the shipped header of the corner, the R, L and SL
flavours must agree on every value that is written, and supply and temperature
must match the corner table. Each cell carries its shipped ``area``, ``pg_pin``
groups, its ``ff`` or ``latch`` group, the clock-gating attributes of the ICG
and a ``function`` on each output. The input pins carry the attributes in the
following table. No timing, power or constraint table is written.

==========================  ====================================================================
attribute                   value
==========================  ====================================================================
``rise_capacitance``        the greatest C_free over the rising-edge states and slews
``fall_capacitance``        the greatest C_free over the falling-edge states and slews
``capacitance``             the larger of the two
``rise_capacitance_range``  the least and the greatest C_free over the rising-edge states and slews
``fall_capacitance_range``  the same over the falling-edge states and slews
==========================  ====================================================================

Each input pin also carries a pin-level ``receiver_capacitance`` group, the
two-piece receiver model of CCS. Its four tables are listed in the following
table. They are indexed by ``input_net_transition`` through the one
``lu_table_template`` of the header, ``receiver_capacitance_slew``, whose
``index_1`` holds the nine slews of section 1.4. Each value is taken at its own
slew, so two neighbouring values of one table can come from two states.

==============================  ==================================================
table                           value at each slew
==============================  ==================================================
``receiver_capacitance1_rise``  the greatest C1 over the rising-edge states
``receiver_capacitance2_rise``  the greatest C2 over the rising-edge states
``receiver_capacitance1_fall``  the greatest C1 over the falling-edge states
``receiver_capacitance2_fall``  the greatest C2 over the falling-edge states
==============================  ==================================================

Each cell is written once, to ``build/cells/CORNER/CELL.lib``, with every
receiver table, and that file serves every set. ``make lib`` merges the cells
of a set at each corner into two libraries under ``build/SET/``. The measured
library ``measured/atterm_CORNER.lib`` holds every cell of the set, and the
project's own checks read it. The written library ``lib/atterm_CORNER.lib``
leaves out every cell that the pending list names as ``left_out:CELL:CORNER``,
and it keeps a pin's receiver tables only where the outcome file of the
receiver job, ``build/SET/receiver/outcome_CORNER.json``, passes that pin and
edge, so that without one it carries none. A pin that keeps neither edge
carries no ``receiver_capacitance`` group. A cell is left out where its model
misses the unseen-point or the timed-path gate at that corner, or where a gate
has not run there, and its row gives the measured error or the reason. Files
are written under a temporary name and renamed. CI's libraries are committed,
under ``lib/`` and ``lib/measured/``, and signoff's rebuilt check holds each to
the built one within 1%.

1.7 Checks of the models
------------------------

The matrix and the written values are models that no STA tool reads in full, so
each is played back in ngspice against the transistor netlist. The checks are
listed in the following table and described with their results in sections 7 to
10.

=====================  ======  ======================================================  =========================================
check                  corner  comparison                                              bound
=====================  ======  ======================================================  =========================================
points between index   all     direct runs at the midpoints of the index against       5% on C
                               the written range widened by 5%, the receiver tables
                               read linearly in slew, and each state's own curves
receiver playback      all     receiver tables as a two-piece load against the         5% or 2 ps on the 50% delay and the slew
                               transistors, behind INVxp33, INVx1 and INVx2 and
                               behind 5, 20 and 80 kOhm capped per pin, as
                               ``make receiver`` outside CI and the main job
timed paths            all     INVx1 and INVx2 chain onto the pin, transistors         each stage 5% or 2 ps, the path 10%
                               against both written range ends
matrix playback        tt      linear netlist of the charge form against the           5% or 2 ps on the 50% and 10-90% times,
                               transistors, each input behind 20, 100 and 500 kOhm     5% or 0.05 times the step on neighbour peaks
OpenSTA path report    all     OpenSTA against ngspice on the same paths               none, reported
OpenSTA load check     all     load reported by OpenSTA against both written range     printed precision
                               ends
Yosys mapping          tt      mapping onto the library and proof of equivalence       proof complete
findings               all     measured against shipped Liberty, on the attributes     10% per attribute, kit median 10%
                               that the shipped library carries
=====================  ======  ======================================================  =========================================

The unseen-point gate, the timed-path gate and the kit median are accuracy
gates. A cell whose model misses the unseen-point or the timed-path gate at a
corner is left out of the written library of that corner and listed by name
with its measured error. The receiver playback is the gate of the receiver
tables alone, and it runs as a job of its own. The written library keeps a
pin's receiver tables only where that job's outcome file passes them, and a
pin and edge that misses is listed with its worst figures, while the cell's
other attributes stand on their own gates. The kit median is held to its bound
at every corner of a set by
``tests/test_findings.py::test_kit_median_of_every_built_corner``. The
unseen-point and timed-path gates run at every corner of a set, so a cell is
written at each corner on the same terms. The OpenSTA, Yosys and path checks
read the measured library, so they run whether or not a cell is written.


2 The runs
==========

Unless a section names another source, the figures in sections 3 to 10 come
from one run, called the run of f1b8859 below. It is a local
run, on 2026-12-20 on an 8-core machine, of the working tree that became commit
f1b8859. The commit adds only the removal of each receiver waveform once it has
been read and two narrower fault builds, which move no figure. Other ngspice
work shared the machine during the run, so its times read high. It ran every state
target at the three corners with the nine slews of section 1.4, then the
unseen-point and receiver targets at tt, and then ``make lib``, ``make
matrix-sample`` and ``make proof`` in one timed step. The ``result.json``,
``matrix.json``, ``unseen.json``, ``receiver.json``, ``paths.json`` and
``playback.json`` of each state, the cell files of the unseen-point gate, the
findings, the OpenSTA and Yosys results, both libraries of each corner and the
make logs were kept under ``build/``. The figures were computed from those
files by short scripts, which are not part of the repository.

The run of f7cb29e is a local run of commit f7cb29e on 2026-12-19 on an 8-core
machine, with the seven slews of the shipped index. Sections 11 and 12 quote it
and the signoff run of that tree, and other sections compare with it where they
say so. Section 7.3 quotes the shipped-index run, a local run of the working
tree on 2026-12-20 with the seven shipped slews and the unseen-point gate of
section 7.

The three-corner run is a local run on 2026-12-20 on an 8-core machine of the
working tree that became commit b95659d, which runs the gates at ff and ss.
The commit adds only a shared helper of the two receiver decks, which writes
the same decks, and tests and documents. Its state targets ran first, and its matrix sample,
unseen-point, receiver, path, OpenSTA, Yosys and findings targets ran in later
make steps on the same results. At tt and ff, 132 of its receiver targets ran
with the inverter's nodes of each transistor deck set to their levels, and the
other 120 without, as the repository has it (the atterm design review, R-18);
on DFFHQNx2_ASAP7_75t_R CLK0_D0_IQN0 at tt the two moved no delay or slew by
more than 0.03 ps. Sections 7.4, 8.3, 9.3, 13 and 14 quote it, together with
the committed written libraries of ff and ss and the pending rows of those
corners, and sections 12 and 13 the clean-clone CI run of the same commit. The figures were computed from its JSON files by short scripts, which
are not part of the repository.

Sections 12 to 14 quote the clean-clone CI run of 3ed6db9 and the main job of
bd61586, which section 13 describes, and sections 13.2 and 13.4 take CI's time
from the clean-clone CI run of d7ce04d. Their ``result.json`` files carry
the pin capacitance decks of section 13.2, whose values differ from those of
the earlier runs by at most 0.0024%.

Time is given in core-seconds, which are the CPU seconds of the ngspice
processes of a target as recorded in the ``run`` entry of its JSON file. The
Python side of each target is not in that figure, and the unseen-point and
receiver targets record it beside it. The ``time`` output of the step that ran
``make lib``, ``make matrix-sample`` and ``make proof`` gives the user and
system time of everything in it, Python and make included.


3 State targets
===============

The state targets of the run of f1b8859 are listed in the following
table with their ngspice core-seconds at each corner. Each target runs one
preamble and the free and held pin-capacitance decks at the nine slews. The
transient count holds both cases and is the same at every corner.

========================  ======  ==========  ===========  ===========  ===========
cell                      states  transients  tt (core-s)  ff (core-s)  ss (core-s)
========================  ======  ==========  ===========  ===========  ===========
DFFHQNx2_ASAP7_75t_R      8       176         51.0         55.2         63.0
SDFHx2_ASAP7_75t_L        32      1344        476.0        524.3        641.2
DHLx1_ASAP7_75t_SL        6       152         26.5         28.0         28.3
DLLx2_ASAP7_75t_R         6       152         30.3         32.2         31.6
ICGx3_ASAP7_75t_R         12      416         114.1        130.3        134.3
DFFASRHQNx1_ASAP7_75t_SL  20      944         382.0        413.8        467.9
all six                   84      3184        1079.9       1183.7       1366.4
========================  ======  ==========  ===========  ===========  ===========

The 252 state targets took 3630.0 core-seconds, or 60.5 core-minutes, and 4483.5
s of summed wall time. The longest target took 35.62 s of wall time
(DFFASRHQNx1_ASAP7_75t_SL in CLK0_D0_RESETN0_SETN0_IQN0 at tt). At tt a state
target took 0.34 core-seconds per transient, preamble and model loads included,
against 0.18 in the run of f7cb29e, although the transients are of the same
kind. The matrix sample of this run (section 5) gave the same values as in the
run of f7cb29e for 2.7 times its ngspice time, so each process ran slower in
this run. The load on the machine was not recorded. The ngspice CPU time of a
state target was at most 0.89 of its wall time.


4 Pin capacitance
=================

4.1 Values at tt
----------------

The values that the writer gives each pin at tt are listed in the following
table in fF next to the shipped values. The written and the measured library
hold the same values. The error e is (measured - shipped) / shipped.

========================  ======  ===========  =======  =====  ======  =======  =====  ======  =======  =====
cell                      pin     capacitance  shipped  e (%)  rise    shipped  e (%)  fall    shipped  e (%)
========================  ======  ===========  =======  =====  ======  =======  =====  ======  =======  =====
DFFHQNx2_ASAP7_75t_R      CLK     0.5003       0.4749   +5.3   0.5003  0.4749   +5.3   0.4996  0.4745   +5.3
DFFHQNx2_ASAP7_75t_R      D       0.5845       0.5590   +4.6   0.5845  0.5590   +4.6   0.5770  0.5559   +3.8
SDFHx2_ASAP7_75t_L        CLK     0.5087       0.4812   +5.7   0.5082  0.4812   +5.6   0.5087  0.4811   +5.7
SDFHx2_ASAP7_75t_L        SE      1.1547       1.1105   +4.0   1.1472  1.1046   +3.9   1.1547  1.1105   +4.0
SDFHx2_ASAP7_75t_L        D       0.5748       0.5444   +5.6   0.5622  0.5367   +4.8   0.5748  0.5444   +5.6
SDFHx2_ASAP7_75t_L        SI      0.6117       0.5865   +4.3   0.5997  0.5787   +3.6   0.6117  0.5865   +4.3
DHLx1_ASAP7_75t_SL        CLK     0.5408       0.5064   +6.8   0.5408  0.5064   +6.8   0.5357  0.5058   +5.9
DHLx1_ASAP7_75t_SL        D       0.6412       0.6139   +4.4   0.6412  0.6139   +4.4   0.6365  0.6127   +3.9
DLLx2_ASAP7_75t_R         CLK     0.5051       0.4782   +5.6   0.5012  0.4764   +5.2   0.5051  0.4782   +5.6
DLLx2_ASAP7_75t_R         D       0.5830       0.5631   +3.5   0.5830  0.5631   +3.5   0.5745  0.5572   +3.1
ICGx3_ASAP7_75t_R         ENA     0.4486       0.4272   +5.0   0.4486  0.4272   +5.0   0.4461  0.4263   +4.6
ICGx3_ASAP7_75t_R         SE      0.4411       0.4273   +3.2   0.4308  0.4217   +2.2   0.4411  0.4273   +3.2
ICGx3_ASAP7_75t_R         CLK     2.2800       2.1887   +4.2   2.2236  2.1332   +4.2   2.2800  2.1887   +4.2
DFFASRHQNx1_ASAP7_75t_SL  CLK     0.5291       0.4936   +7.2   0.5275  0.4923   +7.1   0.5291  0.4936   +7.2
DFFASRHQNx1_ASAP7_75t_SL  D       0.6503       0.6213   +4.7   0.6503  0.6213   +4.7   0.6461  0.6201   +4.2
DFFASRHQNx1_ASAP7_75t_SL  RESETN  0.8521       0.7984   +6.7   0.8521  0.7984   +6.7   0.8490  0.7967   +6.6
DFFASRHQNx1_ASAP7_75t_SL  SETN    1.2419       1.1544   +7.6   1.2418  1.1534   +7.7   1.2419  1.1544   +7.6
========================  ======  ===========  =======  =====  ======  =======  =====  ======  =======  =====

Every scalar lies 2.2% to 7.7% above the shipped one. Every written value is
the greatest over the states and the nine slews, and on every pin and edge it
was measured at a slew of 56.6 ps or more. Four greatest values lie at an added
point, the rising CLK of DHLx1_ASAP7_75t_SL at 56.6 ps and the falling CLK of
SDFHx2_ASAP7_75t_L and of DLLx2_ASAP7_75t_R and the rising CLK of
ICGx3_ASAP7_75t_R at 113.1 ps. The rising CLK of DFFHQNx2_ASAP7_75t_R in
CLK0_D0_IQN0 reads 0.3352 fF at 5 ps and 0.5003 fF at 160 ps. The rising CLK of
ICGx3_ASAP7_75t_R in ENA0_SE1_CLK0_IQ1 reads 1.5237 fF at 5 ps, 2.2235 fF at
113.1 ps, 2.2225 fF at 160 ps and 2.2178 fF at 320 ps, so the greatest value
need not lie at the end of the index.

4.2 Ranges at tt
----------------

The written ranges are listed in the following table next to the shipped ones,
with the error of each end.

========================  ======  ====  ================  ==================  ===========  ==============
cell                      pin     edge  range (fF)        shipped range (fF)  e least (%)  e greatest (%)
========================  ======  ====  ================  ==================  ===========  ==============
DFFHQNx2_ASAP7_75t_R      CLK     rise  0.3351 to 0.5003  0.3553 to 0.4749    -5.7         +5.3
DFFHQNx2_ASAP7_75t_R      CLK     fall  0.3330 to 0.4996  0.3517 to 0.4745    -5.3         +5.3
DFFHQNx2_ASAP7_75t_R      D       rise  0.4378 to 0.5845  0.4988 to 0.5590    -12.2        +4.6
DFFHQNx2_ASAP7_75t_R      D       fall  0.4381 to 0.5770  0.4851 to 0.5559    -9.7         +3.8
SDFHx2_ASAP7_75t_L        CLK     rise  0.3519 to 0.5082  0.3723 to 0.4812    -5.5         +5.6
SDFHx2_ASAP7_75t_L        CLK     fall  0.3485 to 0.5087  0.3690 to 0.4811    -5.5         +5.7
SDFHx2_ASAP7_75t_L        SE      rise  0.7494 to 1.1472  0.8960 to 1.1046    -16.4        +3.9
SDFHx2_ASAP7_75t_L        SE      fall  0.8152 to 1.1547  0.8664 to 1.1105    -5.9         +4.0
SDFHx2_ASAP7_75t_L        D       rise  0.3559 to 0.5622  0.4422 to 0.5367    -19.5        +4.8
SDFHx2_ASAP7_75t_L        D       fall  0.3550 to 0.5748  0.4785 to 0.5444    -25.8        +5.6
SDFHx2_ASAP7_75t_L        SI      rise  0.3571 to 0.5997  0.4722 to 0.5787    -24.4        +3.6
SDFHx2_ASAP7_75t_L        SI      fall  0.3635 to 0.6117  0.4783 to 0.5865    -24.0        +4.3
DHLx1_ASAP7_75t_SL        CLK     rise  0.3873 to 0.5408  0.4075 to 0.5064    -5.0         +6.8
DHLx1_ASAP7_75t_SL        CLK     fall  0.3799 to 0.5357  0.3982 to 0.5058    -4.6         +5.9
DHLx1_ASAP7_75t_SL        D       rise  0.4900 to 0.6412  0.4910 to 0.6139    -0.2         +4.4
DHLx1_ASAP7_75t_SL        D       fall  0.4921 to 0.6365  0.4942 to 0.6127    -0.4         +3.9
DLLx2_ASAP7_75t_R         CLK     rise  0.3335 to 0.5012  0.3584 to 0.4764    -7.0         +5.2
DLLx2_ASAP7_75t_R         CLK     fall  0.3312 to 0.5051  0.3503 to 0.4782    -5.5         +5.6
DLLx2_ASAP7_75t_R         D       rise  0.4315 to 0.5830  0.4345 to 0.5631    -0.7         +3.5
DLLx2_ASAP7_75t_R         D       fall  0.4316 to 0.5745  0.4394 to 0.5572    -1.8         +3.1
ICGx3_ASAP7_75t_R         ENA     rise  0.2500 to 0.4486  0.3272 to 0.4272    -23.6        +5.0
ICGx3_ASAP7_75t_R         ENA     fall  0.2512 to 0.4461  0.2911 to 0.4263    -13.7        +4.6
ICGx3_ASAP7_75t_R         SE      rise  0.3241 to 0.4308  0.3449 to 0.4217    -6.0         +2.2
ICGx3_ASAP7_75t_R         SE      fall  0.3287 to 0.4411  0.3502 to 0.4273    -6.1         +3.2
ICGx3_ASAP7_75t_R         CLK     rise  1.3735 to 2.2236  1.4487 to 2.1332    -5.2         +4.2
ICGx3_ASAP7_75t_R         CLK     fall  1.3485 to 2.2800  1.4716 to 2.1887    -8.4         +4.2
DFFASRHQNx1_ASAP7_75t_SL  CLK     rise  0.3755 to 0.5275  0.3832 to 0.4923    -2.0         +7.1
DFFASRHQNx1_ASAP7_75t_SL  CLK     fall  0.3704 to 0.5291  0.3802 to 0.4936    -2.6         +7.2
DFFASRHQNx1_ASAP7_75t_SL  D       rise  0.5012 to 0.6503  0.5569 to 0.6213    -10.0        +4.7
DFFASRHQNx1_ASAP7_75t_SL  D       fall  0.5037 to 0.6461  0.5393 to 0.6201    -6.6         +4.2
DFFASRHQNx1_ASAP7_75t_SL  RESETN  rise  0.6622 to 0.8521  0.6961 to 0.7984    -4.9         +6.7
DFFASRHQNx1_ASAP7_75t_SL  RESETN  fall  0.6586 to 0.8490  0.6501 to 0.7967    +1.3         +6.6
DFFASRHQNx1_ASAP7_75t_SL  SETN    rise  0.9046 to 1.2418  0.8968 to 1.1534    +0.9         +7.7
DFFASRHQNx1_ASAP7_75t_SL  SETN    fall  0.8959 to 1.2419  0.8978 to 1.1544    -0.2         +7.6
========================  ======  ====  ================  ==================  ===========  ==============

The greatest ends follow the scalars. The least ends lie up to 25.8% below the
shipped ones. The eight ends more than 10% low are on D of
DFFHQNx2_ASAP7_75t_R, on D, SE and SI of SDFHx2_ASAP7_75t_L and on ENA of
ICGx3_ASAP7_75t_R. Section 10 gives them as findings and shows that most of
them come from states in which the pin cannot reach the stored bit.

4.3 Corners
-----------

The ``capacitance`` of each pin at ss, tt and ff is listed in the following
table, with the change from tt beside the change of the shipped value.

========================  ======  =======  =======  =======  =========  =========  =================  =================
cell                      pin     ss (fF)  tt (fF)  ff (fF)  ss/tt (%)  ff/tt (%)  shipped ss/tt (%)  shipped ff/tt (%)
========================  ======  =======  =======  =======  =========  =========  =================  =================
DFFHQNx2_ASAP7_75t_R      CLK     0.4736   0.5003   0.5484   -5.3       +9.6       -5.6               +9.9
DFFHQNx2_ASAP7_75t_R      D       0.5468   0.5845   0.6479   -6.4       +10.8      -6.1               +11.2
SDFHx2_ASAP7_75t_L        CLK     0.4778   0.5087   0.5571   -6.1       +9.5       -6.1               +10.0
SDFHx2_ASAP7_75t_L        SE      1.0927   1.1547   1.2504   -5.4       +8.3       -5.2               +8.1
SDFHx2_ASAP7_75t_L        D       0.5284   0.5748   0.6465   -8.1       +12.5      -8.0               +12.5
SDFHx2_ASAP7_75t_L        SI      0.5655   0.6117   0.6834   -7.5       +11.7      -7.3               +11.7
DHLx1_ASAP7_75t_SL        CLK     0.5066   0.5408   0.5926   -6.3       +9.6       -5.8               +9.9
DHLx1_ASAP7_75t_SL        D       0.5904   0.6412   0.7190   -7.9       +12.1      -7.5               +12.1
DLLx2_ASAP7_75t_R         CLK     0.4747   0.5051   0.5516   -6.0       +9.2       -6.0               +9.9
DLLx2_ASAP7_75t_R         D       0.5448   0.5830   0.6458   -6.6       +10.8      -6.7               +11.2
ICGx3_ASAP7_75t_R         ENA     0.4208   0.4486   0.4923   -6.2       +9.7       -6.5               +10.0
ICGx3_ASAP7_75t_R         SE      0.4131   0.4411   0.4844   -6.3       +9.8       -6.2               +9.9
ICGx3_ASAP7_75t_R         CLK     2.1508   2.2800   2.4861   -5.7       +9.0       -6.0               +9.3
DFFASRHQNx1_ASAP7_75t_SL  CLK     0.4931   0.5291   0.5809   -6.8       +9.8       -6.4               +10.2
DFFASRHQNx1_ASAP7_75t_SL  D       0.5996   0.6503   0.7281   -7.8       +12.0      -7.3               +11.9
DFFASRHQNx1_ASAP7_75t_SL  RESETN  0.7999   0.8521   0.9303   -6.1       +9.2       -6.0               +9.1
DFFASRHQNx1_ASAP7_75t_SL  SETN    1.1725   1.2419   1.3465   -5.6       +8.4       -5.6               +8.4
========================  ======  =======  =======  =======  =========  =========  =================  =================

Each pin falls by 5.3% to 8.1% from tt to ss and rises by 8.3% to 12.5% from tt
to ff. Each change agrees with the shipped one within 0.7 percentage points, so
the corner dependence of the kit's libraries is reproduced while the values
themselves lie above the shipped ones at every corner (section 10).

A second simulation holds one value of each kind at ff and ss.
``tests/test_corners.py::test_rising_clock_by_a_second_deck`` runs the rising
CLK of DFFHQNx2_ASAP7_75t_R in CLK0_D1_IQN0 at 40 ps in a deck of its own and
integrates the clock source's current with ngspice's ``.meas`` between the
threshold times of the straight ramp, from 10% to 90% of VDD for C_free, to
50% for C1 and from 50% for C2. Each must agree with the Python integration
of the state deck within 1%, and C1 and C2 must differ by more than 5%, so
that exchanged pieces are seen. A local run of the test on 2026-12-20 gave the
figures of the following table.

======  =====  ========================  ======================  =====
corner  value  ``.meas`` integral (fF)   state deck (fF)         e (%)
======  =====  ========================  ======================  =====
ff      C1     0.38618                   0.38604                 +0.04
ff      C2     0.63975                   0.63952                 +0.04
ss      C1     0.31479                   0.31461                 +0.06
ss      C2     0.43371                   0.43372                 -0.00
======  =====  ========================  ======================  =====


5 Terminal matrix sample
========================

The checks that the matrix sample missed in a local run of 2026-12-20, on the
working tree of this release, are
listed in the following table, with the element of the largest share of its
bound, or of the largest positive off-diagonal value for the sign checks, and
the state where it lies. For the bounded checks the value is the difference
that the rule bounds. The sign checks of the three forms are given on one line
with the worst of the forms. These are the values of the
``miss:matrix:CELL:CORNER`` rows of the pending list.

======  ========================  ==========================  ==========================  ================  ==========  ==========
corner  cell                      missed check                state                       element           value (aF)  bound (aF)
======  ========================  ==========================  ==========================  ================  ==========  ==========
tt      DFFHQNx2_ASAP7_75t_R      signs (ac, charge, energy)  CLK1_D1_IQN1                C(VDD,QN)         +51.5       0.1
tt      DFFHQNx2_ASAP7_75t_R      frequency                   CLK0_D0_IQN0                C(QN,VSS)         +4.1        0.1
tt      SDFHx2_ASAP7_75t_L        signs (ac, charge, energy)  CLK1_SE1_D1_SI1_IQN1        C(VDD,QN)         +53.3       0.1
tt      SDFHx2_ASAP7_75t_L        frequency                   CLK0_SE0_D0_SI0_IQN0        C(SI,D)           +5.0        0.1
tt      DHLx1_ASAP7_75t_SL        ac_symmetry                 CLK1_D1_IQ1                 C(VDD,D)          +31.5       25.2
tt      DHLx1_ASAP7_75t_SL        signs (ac, charge, energy)  CLK1_D1_IQ1                 C(Q,VDD)          +25.9       0.1
tt      DHLx1_ASAP7_75t_SL        frequency                   CLK1_D1_IQ1                 C(D,VDD)          +26.8       0.4
tt      DLLx2_ASAP7_75t_R         signs (ac, charge, energy)  CLK1_D1_IQ1                 C(VDD,Q)          +47.9       0.1
tt      DLLx2_ASAP7_75t_R         frequency                   CLK1_D1_IQ1                 C(VDD,Q)          +2.0        0.2
tt      ICGx3_ASAP7_75t_R         signs (ac, charge, energy)  ENA1_SE1_CLK1_IQ1           C(GCLK,VDD)       +79.0       0.1
tt      ICGx3_ASAP7_75t_R         frequency                   ENA1_SE1_CLK1_IQ1           C(VDD,VSS)        +26.8       9.4
tt      DFFASRHQNx1_ASAP7_75t_SL  ac_symmetry                 CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,VDD)        +132.0      71.4
tt      DFFASRHQNx1_ASAP7_75t_SL  signs (ac, charge, energy)  CLK1_D1_RESETN1_SETN1_IQN1  C(VDD,QN)         +27.2       0.1
tt      DFFASRHQNx1_ASAP7_75t_SL  charge_energy               CLK0_D0_RESETN0_SETN0_IQN0  C(SETN,SETN)      +51.8       50.0
tt      DFFASRHQNx1_ASAP7_75t_SL  frequency                   CLK0_D0_RESETN0_SETN0_IQN0  C(VDD,D)          +100.2      1.8
ff      DFFHQNx2_ASAP7_75t_R      signs (ac, charge, energy)  CLK0_D0_IQN0                C(VSS,QN)         +27.6       0.1
ff      DFFHQNx2_ASAP7_75t_R      frequency                   CLK0_D0_IQN0                C(VSS,QN)         +2.9        0.1
ff      SDFHx2_ASAP7_75t_L        signs (ac, charge, energy)  CLK0_SE0_D0_SI0_IQN0        C(VSS,QN)         +29.1       0.1
ff      SDFHx2_ASAP7_75t_L        column_sums_energy          CLK0_SE0_D0_SI0_IQN0        C(QN,QN)          +6.5        2.0
ff      SDFHx2_ASAP7_75t_L        frequency                   CLK0_SE0_D0_SI0_IQN0        C(VSS,QN)         +2.4        0.1
ff      DHLx1_ASAP7_75t_SL        signs (energy)              CLK0_D0_IQ0                 C(D,Q)            +2.4        0.1
ff      DHLx1_ASAP7_75t_SL        frequency                   CLK0_D0_IQ0                 C(D,VSS)          +11.8       1.0
ff      DLLx2_ASAP7_75t_R         signs (energy)              CLK0_D0_IQ0                 C(D,Q)            +0.11       0.1
ff      ICGx3_ASAP7_75t_R         none missed                 ENA0_SE0_CLK0_IQ0           none              none        none
ff      DFFASRHQNx1_ASAP7_75t_SL  ac_symmetry                 CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,VDD)        +112.7      78.7
ff      DFFASRHQNx1_ASAP7_75t_SL  signs (ac, energy)          CLK0_D0_RESETN0_SETN0_IQN0  C(RESETN,QN)      +2.3        0.1
ff      DFFASRHQNx1_ASAP7_75t_SL  frequency                   CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,D)          +43.7       1.0
ss      DFFHQNx2_ASAP7_75t_R      signs (energy)              CLK0_D0_IQN0                C(VSS,QN)         +9.8        0.1
ss      DFFHQNx2_ASAP7_75t_R      frequency                   CLK0_D0_IQN0                C(QN,VSS)         +8.4        0.1
ss      SDFHx2_ASAP7_75t_L        ac_symmetry                 CLK0_SE0_D0_SI0_IQN0        C(SE,SI)          +28.5       16.3
ss      SDFHx2_ASAP7_75t_L        signs (ac, energy)          CLK0_SE0_D0_SI0_IQN0        C(SI,SE)          +10.8       0.1
ss      SDFHx2_ASAP7_75t_L        column_sums_energy          CLK0_SE0_D0_SI0_IQN0        C(D,D)            +2.7        2.1
ss      SDFHx2_ASAP7_75t_L        frequency                   CLK0_SE0_D0_SI0_IQN0        C(SI,SE)          +26.4       0.1
ss      DHLx1_ASAP7_75t_SL        ac_symmetry                 CLK0_D0_IQ0                 C(VSS,D)          +68.2       32.2
ss      DHLx1_ASAP7_75t_SL        signs (ac, charge, energy)  CLK0_D0_IQ0                 C(Q,D)            +3.9        0.1
ss      DHLx1_ASAP7_75t_SL        frequency                   CLK0_D0_IQ0                 C(D,VSS)          +68.5       1.3
ss      DLLx2_ASAP7_75t_R         signs (energy)              CLK0_D0_IQ0                 C(D,Q)            +0.42       0.1
ss      DLLx2_ASAP7_75t_R         frequency                   CLK0_D0_IQ0                 C(VDD,D)          +3.1        1.1
ss      ICGx3_ASAP7_75t_R         signs (energy)              ENA0_SE0_CLK0_IQ0           C(CLK,GCLK)       +0.18       0.1
ss      ICGx3_ASAP7_75t_R         frequency                   ENA0_SE0_CLK0_IQ0           C(CLK,VDD)        +9.4        4.1
ss      DFFASRHQNx1_ASAP7_75t_SL  ac_symmetry                 CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,VDD)        +164.6      66.7
ss      DFFASRHQNx1_ASAP7_75t_SL  signs (ac, charge, energy)  CLK0_D0_RESETN0_SETN0_IQN0  C(QN,SETN)        +3.7        0.1
ss      DFFASRHQNx1_ASAP7_75t_SL  charge_energy               CLK0_D0_RESETN0_SETN0_IQN0  C(VDD,D)          +78.4       50.0
ss      DFFASRHQNx1_ASAP7_75t_SL  frequency                   CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,D)          +46.9       0.9
======  ========================  ==========================  ==========================  ================  ==========  ==========

Every sample state solves at every corner, with the DC points of section 1.5.
ICGx3_ASAP7_75t_R passes every check in ENA0_SE0_CLK0_IQ0 at tt and at ff, and
these two states were written as CSV files.

The charge, energy and AC forms agree within their bounds in 23 of the 24
states, and every column sums to zero within its bound in 21. The agreement
holds with the output joined to a rail by its on transistor, whose conductance
the charge form reports (733 uS between VDD and QN of DFFHQNx2_ASAP7_75t_R in
CLK1_D1_IQN1 at tt). The forms differ in the state of DFFASRHQNx1_ASAP7_75t_SL
with both asynchronous pins asserted, by up to 78.4 aF against the 50.0 aF
bound (C(VDD,D) at ss). Its misses of symmetry and frequency sit on the stack
node of NM2 and NM3 (N_M2_d, N_M3_s), which rests 29 mV below VDD at tt.
Holding that node alone at its DC voltage in the AC form (``atterm hold-scan``)
takes the asymmetry and the frequency difference of C(VDD,D) at tt from 70.1
and 100.2 aF to 0.0 aF while 64% of the element stays, and the asymmetry of
C(VSS,VDD) from 132.0 to 62.0 aF, inside its 71.4 aF bound. The net of N_M4_d,
N_M5_d, N_M5_s and N_M6_s, which in that state alone rests between the rails
(0.293 V at tt, 0.345 V at ff and 0.198 V at ss), moves neither by more than
2 aF when held alike. The column sums of the energy form miss on
SDFHx2_ASAP7_75t_L at ff and ss by 6.5 and 2.7 aF, where the charge and AC
forms meet them. The positive energy-form values between two signal ports
change by 41% or more for each doubling of the ramp (report *Energy-form
elements repeated at other ramps and steps*), so they are the form's own and
not a capacitance.

The sign rule fails where an on output transistor joins the output and a rail
at Vds = 0, because its channel couples the two by a positive transcapacitance.
A second simulation shows it on DFFHQNx2_ASAP7_75t_R in CLK1_D1_IQN1 at tt,
where NM24 and NM25 (pmos_rvt, three fins each) hold QN high.
``tests/test_matrix_sample.py::test_output_rail_element_is_channel_transcapacitance``
solves the matrix of the two transistors alone, gate at 0 V and the other
terminals at 0.7 V as in the state, and their C(s,d) of +43.7 aF must lie
between 85% and 100% of the cell's C(VDD,QN), +47.0 aF in the charge form in a
local run of the test on 2026-12-20. The rest comes from the wiring and the
other devices on those nets.
This gives +25.9 aF to +79.0 aF between an output and its rail at tt on every
cell, +25.7 aF on SDFHx2_ASAP7_75t_L at ff and +9.2 aF on DFFHQNx2_ASAP7_75t_R
at ss. Smaller positive terms between two signal ports, +0.11 aF to +10.8 aF,
appear at ff and ss. Each was swept from 1 MHz to 10 GHz with ``atterm sweep
--element`` in a local run on 2026-12-20. In four of them (C(D,Q) of
DLLx2_ASAP7_75t_R at ff and ss, C(SETN,QN) of DFFASRHQNx1_ASAP7_75t_SL at ff
and C(CLK,GCLK) of ICGx3_ASAP7_75t_R at ss) the AC form reads the element
between 0 and -0.01 aF at 100 MHz and at or below 0 across the sweep, so the
positive value, +0.1 to +0.4 aF, is the energy form's own at the resolution.
They have not yet been repeated with other ramps. The other two depend on
frequency. C(SI,SE) of SDFHx2_ASAP7_75t_L at ss goes from +22.2 aF at 1 MHz to
-20.9 aF at 10 GHz with its midpoint at 167 MHz, and C(QN,SETN) of
DFFASRHQNx1_ASAP7_75t_SL at ss from +3.8 aF to -2.5 aF with its midpoint at
2.1 GHz. The frequency rule fails
on 14 of the 16 cell and corner pairs that solved, by up to 100.2 aF against
1.8 aF (C(VDD,D) of DFFASRHQNx1_ASAP7_75t_SL at tt), so those elements are not
quasi-static at 100 MHz. The AC symmetry fails on DHLx1_ASAP7_75t_SL at tt, on
SDFHx2_ASAP7_75t_L at ss and on DFFASRHQNx1_ASAP7_75t_SL at every corner. No
bound was changed. Every value of the table equals that of the run of f7cb29e
to the digits given. The matrix sample took 1630.1 core-seconds, 793.6 at tt,
422.4 at ff and 414.2 at ss, against 601.1 in the run of f7cb29e.


5.1 Frequency sweep
-------------------

``make sweeps``, outside CI, sweeps each sample state whose frequency check
missed from 1 MHz to 10 GHz at 20 points per decade (``[sweep]`` in
``atterm/method.toml``) and writes the report *Matrix sweep of the missed
frequency checks*. For the element that the check found worst it gives C at
the ends of the sweep and at 100 MHz and 1 GHz, and the frequency at which C
lies halfway between its ends. It also names the internal node whose AC
voltage moves furthest across the sweep with the column's port driven, with
that node's own midpoint frequency. That node is picked by the size of its
move alone, so it is the node behind the element's pole only where the two
midpoints lie close. ``tests/test_sweep.py::test_rc_pole_by_hand`` holds the
sweep to the closed form of a resistor and capacitor, C(a,b) = -1 fF - 10 fF /
(1 + (w R C)^2) with R = 100 kOhm and C = 10 fF, within 0.1% at every
frequency, and the midpoint to 1/(2 pi R C) = 159.2 MHz within 1%.

A local run of ``make sweeps`` on 2026-12-20, on the matrix sample of
section 5, swept the 20 states that miss the frequency check. The results fall
into three groups.

- An element between an output and the rail that its on transistor joins
  (C(VDD,QN) or C(QN,VSS) on the flops, C(VDD,Q) of DLLx2_ASAP7_75t_R, C(VSS,QN)
  of SDFHx2_ASAP7_75t_L at ff) changes sign, or grows many times over at ss,
  between 1 GHz and 10 GHz, with its midpoint at 4.1 to 5.8 GHz, and C(VDD,VSS)
  of ICGx3_ASAP7_75t_R at tt halves with its midpoint at 4.8 GHz. These are the
  on channels of the output stage. Between 100 MHz and 1 GHz they move by 1.7
  to 26.8 aF.
- A storage or stack node charged through an off or weak device gives a pole
  between 17 and 774 MHz, inside or near the compared band. On
  DHLx1_ASAP7_75t_SL at tt in CLK1_D1_IQ1, C(D,VDD) goes from -79.7 aF at
  1 MHz to -47.3 aF at 10 GHz with its midpoint at 451 MHz, and the stack node
  N_M10_d moves from 0.69 to 0.01 of the VDD excitation with its midpoint at
  816 MHz. The same group holds C(D,VSS) of DHLx1_ASAP7_75t_SL at tt, ff and ss
  (63, 38 and 313 MHz), C(VDD,D) and C(VSS,D) of DFFASRHQNx1_ASAP7_75t_SL (113 to
  774 MHz, node N_M2_d with both asynchronous pins asserted and N_M18_d in
  CLK1_D1_RESETN1_SETN1_IQN1), C(SI,D) and C(SI,SE) of SDFHx2_ASAP7_75t_L (50 and
  167 MHz) and C(VDD,D) of DLLx2_ASAP7_75t_R at ss (17 MHz).
- C(CLK,VDD) of ICGx3_ASAP7_75t_R at ss moves by 14.3 aF over four decades,
  9.3 aF of it between 100 MHz and 1 GHz. Its midpoint at 129 MHz lies far from
  that of the node that moves furthest (N_M19_d, 16 MHz), so its pole is not
  named.

The capacitance of these elements depends on frequency across the compared
band, so the rows stay on the pending list, now with the swept figures. The
choice of the compared pair of frequencies against the 300 ps window of the
charge form is not made yet.


5.2 Field solver
----------------

The same N-conductor construction serves wires. ``atterm/field`` solves the
Laplace problem on a 2D cross-section, one solve per port at 1 V with the other
conductors at 0 V, with quadratic elements of scikit-fem on a mesh of gmsh.
Conductors are holes in the mesh, dielectrics are layers with their own
permittivity, and the outer boundary is a grounded conductor (a port), open
with the first-order absorbing condition of the reference *Calculating
capacitance by finite element method* or mirrored (zero flux). The flux form
takes the charge on each conductor as the residual of the assembled system on
its nodes (Equation 7), and the energy form is the volume integral of
Equation 8. ``atterm field CASE.toml --out FILE.csv`` writes both as CSV in F/m
with the conductor names as header, and both pass the matrix checks of
section 1.5 that apply, the column sums where the port set is complete.

The cases of ``tests/cases/field`` have closed forms and are written by their
generator. A local run of ``make field`` on 2026-12-20 (report *Field cases*)
reproduced every one by both forms within 0.07%, against the specification's
1%, as listed in the following table. The tests run the same cases in CI, in
15 to 21 s of wall time in local runs.

=================  ==================================================  =========  =========
case               closed form                                         flux (%)   energy (%)
=================  ==================================================  =========  =========
coax               2 pi eps / ln(b / a), b / a = 2                     -0.022     +0.022
concentric         three cylinders, neighbours as coax, nil between    +0.022     +0.022
                   the inner and the outer
two_wire           pi eps / acosh(d / 2 a), zero-flux edge at 20 d     +0.068     +0.068
wire_over_plane    2 pi eps / acosh(h / a), open edge at 40 h          -0.036     -0.062
plates_two_layer   w / (d1 / eps1 + d2 / eps2), eps_r 3.9 and 1        -0.000     +0.000
=================  ==================================================  =========  =========

On the coax the error of the flux form falls from -0.32% at an element size of
0.2 of the inner radius to +0.006% at 0.025, an order of 1.9 to 2.0 between
sizes, as the polygons of the round conductors converge with the square of
the element size. On a closed domain the two forms are the same number, since
the charge that the residual gives is the energy of the same solution. They
differ where the outer edge is open, because the absorbing condition stands
for the field beyond it and the volume integral holds only the field within.
The kit gives no vertical stack, so the solver is compared with the flow's
OpenRCX pattern rules through a stack fitted to three of their values (report
*Field solver against the flow's extraction rules*, a local run of ``make
field-kit`` at 5d69b43 on 2026-12-21). The fit values and the held-out values
were fixed in ``tests/cases/field_kit/stack.toml`` before any solve. OpenRCX
itself, run on two generated layouts of three M2 lines and one isolated line,
wrote each of the 16 coupling and ground figures within 0.01% of the reading of
the DIST columns. Its resistance is the RESOVER table's value, twice the
fourth column, so that column's reading stands as ``miss:field_kit:rcx_resistance``.
The fitted stack is a result of the fit and no kit data, as listed in the
following table, with one dielectric above a grounded plane and an open edge.

=====================  ============  =================  ====================  ==========================
line width             permittivity  M1-to-M2 gap (nm)  M2 over substrate     held-out values that miss
                                                        (nm)                  5%
=====================  ============  =================  ====================  ==========================
18 nm (drawn)          3.463         39.77              153.39                10 of 28
13 nm (extracted)      4.247         61.10              289.26                20 of 28
=====================  ============  =================  ====================  ==========================

At 18 nm every C_ii over the M1 plane holds within 3.3%, while the coupling
falls faster with spacing than the rules' (-7.07% at 72 nm). Over the
substrate the rules' own C_ii rises at 72 and 90 nm, where the solver's falls,
and those two values miss by -18.6% and -17.7%. At 13 nm the coupling reads
10 to 17% high. Each of the 30 held-out values that misses stands on the
pending list as ``miss:field_kit:WIDTH:PLANE:SPACING:QUANTITY`` with its error.
Every fitted case lies within 0.054% of the finest mesh at an element size of
0.2 of the line width, and a domain from 5 to 80 times moves no value by more
than 0.002%. The tests of the fit and the comparison took 49 to 83
core-seconds in local runs on the loaded machine.


6 Miller part
=============

The Miller part at tt in the run of f1b8859 is listed per cell in
the following table. The switching points are the state and slew pairs where
the edge switches an output, which run held at every slew. The quiet edges are
those that leave every output at its level, which run held at 40 ps. Each group
gives the Miller part of largest magnitude and where it lies.

========================  ================  ============  =============  ==============================================  ===========  ============  =======================================
cell                      switching points  largest (aF)  of C_free (%)  where                                           quiet edges  largest (aF)  where
========================  ================  ============  =============  ==============================================  ===========  ============  =======================================
DFFHQNx2_ASAP7_75t_R      18                -0.27         -0.05          CLK rise at 160 ps, CLK0_D0_IQN0                14           -0.32         D rise, CLK0_D0_IQN1
SDFHx2_ASAP7_75t_L        72                -0.33         -0.06          CLK rise at 113.1 ps, CLK0_SE1_D0_SI0_IQN0      120          -0.46         SE rise, CLK1_SE0_D1_SI0_IQN0
DHLx1_ASAP7_75t_SL        36                -6.00         -0.98          D fall at 56.6 ps, CLK1_D1_IQ1                  8            +0.03         CLK rise, CLK0_D1_IQ1
DLLx2_ASAP7_75t_R         36                -6.14         -1.11          D fall at 113.1 ps, CLK0_D1_IQ1                 8            -0.02         CLK rise, CLK0_D0_IQ0
ICGx3_ASAP7_75t_R         63                -46.27        -2.09          CLK fall at 80 ps, ENA1_SE0_CLK1_IQ1            29           -0.06         CLK rise, ENA0_SE0_CLK0_IQ0
DFFASRHQNx1_ASAP7_75t_SL  162               -8.10         -0.74          SETN rise at 80 ps, CLK1_D1_RESETN0_SETN0_IQN0  62           -0.04         RESETN fall, CLK1_D0_RESETN1_SETN0_IQN0
========================  ================  ============  =============  ==============================================  ===========  ============  =======================================

Where the edge switches an output, the Miller part at tt is at most 2.1% of
C_free, on the CLK of ICGx3_ASAP7_75t_R, as in the run of f7cb29e. Its GCLK
follows the clock, so the free output moves with the pin and the Miller part is
negative. ``tests/test_miller.py`` holds its sign, and its size within 10%,
against a second simulation with a 500 fF load in place of the held source.
Where the edge leaves every output at its level, the Miller part should stay
below the 0.1 aF sign resolution. The quiet edges above it are listed per
corner in the following table.

======  ====================  =======================  ============  =============================
corner  cell                  quiet edges over 0.1 aF  largest (aF)  where
======  ====================  =======================  ============  =============================
tt      DFFHQNx2_ASAP7_75t_R  2 of 14                  -0.32         D rise, CLK0_D0_IQN1
tt      SDFHx2_ASAP7_75t_L    4 of 120                 -0.46         SE rise, CLK1_SE0_D1_SI0_IQN0
ff      DFFHQNx2_ASAP7_75t_R  2 of 14                  -0.72         D rise, CLK0_D0_IQN0
ff      SDFHx2_ASAP7_75t_L    12 of 120                -0.97         SE rise, CLK1_SE0_D1_SI1_IQN0
ff      ICGx3_ASAP7_75t_R     1 of 29                  -0.12         CLK rise, ENA0_SE0_CLK0_IQ0
======  ====================  =======================  ============  =============================

``tests/test_sample.py::test_quiet_edges_have_no_miller_part`` judges every
corner. The five cells and corners of the table stand as ``miss:miller_quiet``
rows with their worst values. At ss no quiet edge exceeds the resolution.

``tests/test_miller.py::test_quiet_edge_residue_cause`` measures each worst
edge of the table again with four times finer steps, and with the held output
driven by the free run's own output waveform. The figures of a local run of
the same procedure on 2026-12-20 are listed in the following table, where the
excursion is the free output's move between the pin's slew thresholds.

======  ====================  ==============  ===================  ==========  ===================
corner  cell                  part (aF)       finer steps (aF)     excursion   played - held (aF)
                                                                   (mV)
======  ====================  ==============  ===================  ==========  ===================
tt      DFFHQNx2_ASAP7_75t_R  -0.322          -0.321               +0.39       +0.115
tt      SDFHx2_ASAP7_75t_L    -0.460          -0.460               -0.14       +0.257
ff      DFFHQNx2_ASAP7_75t_R  -0.716          -0.725               +0.25       +0.111
ff      SDFHx2_ASAP7_75t_L    -0.969          -0.968               -0.05       +0.202
ff      ICGx3_ASAP7_75t_R     -0.124          +0.174               -0.12       +0.358
======  ====================  ==============  ===================  ==========  ===================

On ICGx3_ASAP7_75t_R at ff the part changes sign with the steps, and reads
-0.090 aF at sixteen times finer steps, so it is numerical. On the other four
it moves by at most 0.009 aF, so it is not a step error. Nor is it the output's
excursion, because the played waveform moves the held value away from the free
one in every case, where a part caused by the excursion would move it towards
it. A coupling C(pin, output) of the terminal matrix would have to reach
hundreds of aF to give these parts from excursions under 0.4 mV, far above
any signal-to-output element of the matrix sample (at most 2.2 aF, C(SE,QN) of
SDFHx2_ASAP7_75t_L in CLK1_SE1_D1_SI1_IQN1 at tt). The cause of those four is
not isolated further. The held value is sensitive to the held level itself.
With QN held at 0.69999986 V, the preamble's voltage to full precision, in
place of the written 0.7 V, the held value of DFFHQNx2_ASAP7_75t_R at tt moved
by 0.18 aF at four times finer steps in the same local run.


7 Points between the index
==========================

7.1 Method
----------

The models of a pin, edge and state are its curves C_free, C1 and C2, read
linearly in slew as OpenSTA reads a one-dimensional table. They are checked at
the geometric midpoint of every interval of the index read from the results,
7.07, 14.1, 28.3, 47.6, 67.3, 95.1, 134.5 and 226 ps, and a check slew that
equals a characterization slew fails the run. At each check slew the direct
runs measure C_free, C1 and C2 in every state, on the edge that the state gives
each pin, with the deck and the measurement of section 1.4. Three comparisons
are made, each with a bound of 5%, and together they are the unseen-point gate.
They are listed in the following table.

==============  ===============================================  ====================================================
comparison      model                                            direct value
==============  ===============================================  ====================================================
range           the written range of the pin and edge, widened   every direct C_free of the pin and edge
                by 5% at each end
receiver table  each receiver table, linear in slew              the greatest direct C1 or C2 over the states of the
                                                                 edge
curve           C_free, C1 and C2 of one state, linear in slew   the direct value in the same state
==============  ===============================================  ====================================================

The range comparison holds the written ends, which OpenSTA takes for max and
min paths. The receiver comparison holds a table whose neighbouring values come
from two states, which neither state's own curve shows (the atterm design
review, DR-21). The curve comparison holds each state's own measurement. The
unseen-point gate runs at every corner on both edges of every input pin.

7.2 Results at tt
-----------------

The comparisons of the run of f1b8859 are counted per cell in the
following table.

========================  ======  =====  ==============  =====  ======
cell                      states  range  receiver table  curve  misses
========================  ======  =====  ==============  =====  ======
DFFHQNx2_ASAP7_75t_R      8       128    64              384    0
SDFHx2_ASAP7_75t_L        32      1024   128             3072   0
DHLx1_ASAP7_75t_SL        6       96     64              288    0
DLLx2_ASAP7_75t_R         6       96     64              288    0
ICGx3_ASAP7_75t_R         12      288    96              864    0
DFFASRHQNx1_ASAP7_75t_SL  20      640    128             1920   0
all six                   84      2272   544             6816   0
========================  ======  =====  ==============  =====  ======

Every comparison holds. The worst comparison of each kind, by share of its
bound, is listed in the following table. For the range, the model is the
nearer written end and e is how far the direct value lies past it, negative
inside. For the other two kinds, e is (model - direct) / direct.

========================  ==============  ======  ========  =========  ==========================  =================  ===========  ======
cell                      comparison      value   pin       slew (ps)  state                       model (fF)         direct (fF)  e (%)
========================  ==============  ======  ========  =========  ==========================  =================  ===========  ======
DFFHQNx2_ASAP7_75t_R      range           C_free  CLK fall  134.5      CLK1_D0_IQN0                0.4996 (greatest)  0.5070       +1.48
DFFHQNx2_ASAP7_75t_R      receiver table  C2      CLK fall  134.5      CLK1_D0_IQN0                0.6402             0.6606       -3.10
DFFHQNx2_ASAP7_75t_R      curve           C2      CLK fall  134.5      CLK1_D0_IQN0                0.6402             0.6606       -3.10
SDFHx2_ASAP7_75t_L        range           C_free  CLK rise  134.5      CLK0_SE1_D0_SI0_IQN0        0.5082 (greatest)  0.5101       +0.38
SDFHx2_ASAP7_75t_L        receiver table  C2      CLK rise  28.3       CLK0_SE0_D0_SI1_IQN0        0.5367             0.5468       -1.84
SDFHx2_ASAP7_75t_L        curve           C2      SE rise   28.3       CLK0_SE0_D1_SI1_IQN1        0.9409             0.9719       -3.18
DHLx1_ASAP7_75t_SL        range           C_free  CLK fall  226        CLK1_D0_IQ0                 0.5357 (greatest)  0.5356       -0.01
DHLx1_ASAP7_75t_SL        receiver table  C2      CLK fall  28.3       CLK1_D1_IQ1                 0.5478             0.5588       -1.97
DHLx1_ASAP7_75t_SL        curve           C2      CLK rise  28.3       CLK0_D1_IQ1                 0.5878             0.6007       -2.15
DLLx2_ASAP7_75t_R         range           C_free  CLK fall  134.5      CLK1_D0_IQ1                 0.5051 (greatest)  0.5070       +0.37
DLLx2_ASAP7_75t_R         receiver table  C2      D rise    7.07       CLK0_D0_IQ0                 0.5405             0.5516       -2.01
DLLx2_ASAP7_75t_R         curve           C2      D rise    7.07       CLK0_D0_IQ0                 0.5405             0.5516       -2.01
ICGx3_ASAP7_75t_R         range           C_free  CLK rise  134.5      ENA0_SE1_CLK0_IQ1           2.2236 (greatest)  2.2243       +0.03
ICGx3_ASAP7_75t_R         receiver table  C2      CLK rise  28.3       ENA0_SE1_CLK0_IQ1           2.2984             2.3564       -2.46
ICGx3_ASAP7_75t_R         curve           C2      CLK fall  28.3       ENA0_SE0_CLK1_IQ1           2.2287             2.3044       -3.29
DFFASRHQNx1_ASAP7_75t_SL  range           C_free  CLK rise  95.1       CLK0_D0_RESETN1_SETN0_IQN0  0.5275 (greatest)  0.5280       +0.09
DFFASRHQNx1_ASAP7_75t_SL  receiver table  C2      CLK rise  28.3       CLK0_D0_RESETN1_SETN1_IQN0  0.5601             0.5717       -2.04
DFFASRHQNx1_ASAP7_75t_SL  curve           C2      CLK rise  28.3       CLK0_D0_RESETN1_SETN1_IQN0  0.5596             0.5717       -2.11
========================  ==============  ======  ========  =========  ==========================  =================  ===========  ======

The largest error is -3.29%, on the C2 curve of the falling CLK of
ICGx3_ASAP7_75t_R at 28.3 ps in ENA0_SE0_CLK1_IQ1. In every cell the worst
receiver and curve comparisons are on C2, which the tables and curves read low.
The direct C_free of the falling CLK of DFFHQNx2_ASAP7_75t_R at 134.5 ps in
CLK1_D0_IQN0 lies 1.48% above the written greatest end, 0.5070 against 0.4996
fF, so the written value can sit a little under what the pin reaches between
the index points.

The 84 unseen-point targets ran 2272 direct transients in 691.6 core-seconds,
with 225.3 s of Python beside them.

7.3 Added index points
----------------------

With the shipped index alone, the gate missed on the C2 curve of two cells.
These misses come from the shipped-index run, a local run of the working tree
on 2026-12-20 with the check slews at the midpoints of the shipped index (7.07,
14.1, 28.3, 56.6, 113 and 226 ps), and are listed in the following table.

========================  ========  =========  ==============================================  ==========  ===========  =====
cell                      pin       slew (ps)  state                                           curve (fF)  direct (fF)  e (%)
========================  ========  =========  ==============================================  ==========  ===========  =====
SDFHx2_ASAP7_75t_L        SE fall   56.6       CLK0_SE1_D1_SI0_IQN0 and CLK0_SE1_D1_SI0_IQN1   0.9755      1.0305       -5.34
DLLx2_ASAP7_75t_R         CLK fall  113        CLK1_D0_IQ1                                     0.6241      0.6583       -5.20
========================  ========  =========  ==============================================  ==========  ===========  =====

C2 peaks between the shipped points there. Each interval that missed gained
its geometric midpoint, 56.6 ps between 40 and 80 ps and 113.1 ps between 80
and 160 ps, and the check slews moved to the midpoints of the new index. The
two points are added to the index of every cell (``added_slews_ps`` in
``atterm/method.toml``), so one receiver template serves the library. In the
run of f1b8859 the worst C2 curve comparison of the falling SE of
SDFHx2_ASAP7_75t_L reads +2.56% at 95.1 ps in CLK0_SE1_D1_SI0_IQN0, and that of
the falling CLK of DLLx2_ASAP7_75t_R -1.35% at 28.3 ps in CLK1_D0_IQ1.


7.4 Results at ff and ss
------------------------

The gate runs at ff and ss as at tt, on the same index and check slews. The
comparisons of the three-corner run are counted per cell in the following
table, with the worst comparison of each cell by share of its bound.

======  ========================  =====  ==============  =====  ======  ==============  =====  ===========  =========  ==========================  =====
corner  cell                      range  receiver table  curve  misses  worst           value  pin          slew (ps)  state                       e (%)
======  ========================  =====  ==============  =====  ======  ==============  =====  ===========  =========  ==========================  =====
ff      DFFHQNx2_ASAP7_75t_R      128    64              384    0       curve           C2     CLK rise     28.3       CLK0_D0_IQN1                -2.32
ff      SDFHx2_ASAP7_75t_L        1024   128             3072   0       curve           C2     SE fall      28.3       CLK0_SE1_D1_SI0_IQN1        -2.78
ff      DHLx1_ASAP7_75t_SL        96     64              288    0       curve           C2     CLK rise     28.3       CLK0_D1_IQ0                 -1.60
ff      DLLx2_ASAP7_75t_R         96     64              288    0       curve           C2     CLK rise     28.3       CLK0_D1_IQ1                 -3.37
ff      ICGx3_ASAP7_75t_R         288    96              864    0       curve           C2     CLK fall     28.3       ENA1_SE1_CLK1_IQ0           -3.66
ff      DFFASRHQNx1_ASAP7_75t_SL  640    128             1920   0       curve           C2     CLK rise     28.3       CLK0_D1_RESETN1_SETN0_IQN0  -2.27
ss      DFFHQNx2_ASAP7_75t_R      128    64              384    0       receiver table  C2     CLK fall     226        CLK1_D0_IQN0                -3.39
ss      SDFHx2_ASAP7_75t_L        1024   128             3072   0       curve           C2     CLK fall     134.5      CLK1_SE1_D0_SI0_IQN0        -2.27
ss      DHLx1_ASAP7_75t_SL        96     64              288    0       curve           C2     CLK rise     28.3       CLK0_D0_IQ1                 -2.15
ss      DLLx2_ASAP7_75t_R         96     64              288    0       receiver table  C2     D rise       14.1       CLK0_D0_IQ0                 -2.49
ss      ICGx3_ASAP7_75t_R         288    96              864    0       curve           C2     CLK fall     226        ENA1_SE0_CLK1_IQ0           -2.50
ss      DFFASRHQNx1_ASAP7_75t_SL  640    128             1920   0       curve           C2     RESETN fall  226        CLK1_D1_RESETN1_SETN1_IQN0  +2.20
======  ========================  =====  ==============  =====  ======  ==============  =====  ===========  =========  ==========================  =====

No comparison misses at either corner, so the gate holds on every cell at all
three corners. The largest error is -3.66%, on the C2 curve of the falling CLK
of ICGx3_ASAP7_75t_R at 28.3 ps at ff, and as at tt the worst comparisons are
on C2, read low. The direct C_free lies above the written greatest end by at
most 0.48% at ff (rising CLK of DFFHQNx2_ASAP7_75t_R at 134.5 ps in
CLK0_D0_IQN0) and 0.43% at ss (falling CLK of the same cell at 226 ps in
CLK1_D0_IQN0), against 1.48% at tt. Each corner ran 2272 direct transients,
in 748.4 core-seconds at ff and 694.6 at ss (693.5 at tt in the same run).


8 Timed paths and the tools
===========================

8.1 Timed paths
---------------

A path is a chain of two kit inverters, INVx1_ASAP7_75t_R driving
INVx2_ASAP7_75t_R from the kit's netlist, ending on the measured pin and driven
by a 20 ps ramp. One deck holds the chain onto the transistor netlist and a
second chain onto a linear capacitor of one written range end. OpenSTA times
max paths with the greatest end (``rise_capacitance`` or
``fall_capacitance``) and min paths with the least, so both ends are played.
The greatest end runs in every state and the least end in the state that sets
it. Each end is gated in the state that sets it, where each stage must agree
within 5% or 2 ps and the path within 10%, and the other states are reported.
OpenSTA times the same max and min paths from the kit's inverter tables with
the measured library as the load, and its difference to ngspice is reported
and gates nothing.

The gated paths of the run of f1b8859 are listed per pin class,
range end and edge in the following table. The path delay is that of the
transistor chain, the worst entry is the comparison with the largest share of
its bound, and the last column is OpenSTA's path delay against ngspice's, max
paths on the greatest end and min paths on the least.

==========================  ========  ====  ====  ==============  ==========  =======================================  ===========================
pin class                   end       edge  pins  path (ps)       gated pass  worst share of bound (ps)                OpenSTA against ngspice (%)
==========================  ========  ====  ====  ==============  ==========  =======================================  ===========================
clock                       greatest  rise  6     15.91 to 19.08  6 of 6      path +1.67 of 1.91 (ICGx3 CLK)           +21.1 to +21.4
clock                       greatest  fall  6     17.02 to 20.05  6 of 6      path +1.70 of 2.00 (ICGx3 CLK)           +21.2 to +22.0
clock                       least     rise  6     15.90 to 18.74  6 of 6      path +0.11 of 1.60 (DHLx1 CLK)           +2.8 to +7.5
clock                       least     fall  6     17.02 to 19.54  6 of 6      path +0.22 of 1.95 (ICGx3 CLK)           +4.1 to +7.7
data                        greatest  rise  5     16.22 to 16.42  5 of 5      path +0.50 of 1.62 (DLLx2 D)             +19.6 to +20.2
data                        greatest  fall  5     17.32 to 17.54  5 of 5      path +0.48 of 1.73 (DLLx2 D)             +19.8 to +20.4
data                        least     rise  5     16.14 to 16.39  5 of 5      path -0.12 of 1.61 (SDFHx2 D)            +6.2 to +6.9
data                        least     fall  5     16.98 to 17.50  5 of 5      path +0.15 of 1.70 (SDFHx2 D)            +6.7 to +8.3
scan enable                 greatest  rise  1     17.33           1 of 1      path +0.90 of 1.73 (SDFHx2 SE)           +19.7
scan enable                 greatest  fall  1     18.44           1 of 1      path +0.86 of 1.84 (SDFHx2 SE)           +19.8
scan enable                 least     rise  1     16.99           1 of 1      path +0.20 of 1.70 (SDFHx2 SE)           +5.7
scan enable                 least     fall  1     18.43           1 of 1      path +0.03 of 1.84 (SDFHx2 SE)           +4.7
scan in                     greatest  rise  1     16.28           1 of 1      path +0.49 of 1.63 (SDFHx2 SI)           +20.0
scan in                     greatest  fall  1     17.41           1 of 1      path +0.50 of 1.74 (SDFHx2 SI)           +20.3
scan in                     least     rise  1     15.85           1 of 1      path +0.18 of 1.59 (SDFHx2 SI)           +8.1
scan in                     least     fall  1     17.02           1 of 1      path +0.14 of 1.70 (SDFHx2 SI)           +8.1
clock-gate enable           greatest  rise  1     15.78           1 of 1      path +0.54 of 1.58 (ICGx3 ENA)           +21.7
clock-gate enable           greatest  fall  1     16.92           1 of 1      path +0.50 of 1.69 (ICGx3 ENA)           +21.7
clock-gate enable           least     rise  1     15.55           1 of 1      path +0.12 of 1.55 (ICGx3 ENA)           +8.8
clock-gate enable           least     fall  1     16.87           1 of 1      path -0.09 of 1.69 (ICGx3 ENA)           +7.7
clock-gate test             greatest  rise  1     15.90           1 of 1      path +0.37 of 1.59 (ICGx3 SE)            +20.5
clock-gate test             greatest  fall  1     16.99           1 of 1      path +0.41 of 1.70 (ICGx3 SE)            +21.1
clock-gate test             least     rise  1     15.90           1 of 1      path +0.02 of 1.59 (ICGx3 SE)            +7.4
clock-gate test             least     fall  1     17.00           1 of 1      path +0.05 of 1.70 (ICGx3 SE)            +7.8
asynchronous set and reset  greatest  rise  2     16.90 to 17.52  2 of 2      path +0.94 of 1.75 (DFFASRHQNx1 SETN)    +18.9 to +19.5
asynchronous set and reset  greatest  fall  2     17.97 to 18.55  2 of 2      path +0.96 of 1.85 (DFFASRHQNx1 SETN)    +19.3 to +20.1
asynchronous set and reset  least     rise  2     16.86 to 17.48  2 of 2      path +0.12 of 1.75 (DFFASRHQNx1 SETN)    +4.6 to +5.4
asynchronous set and reset  least     fall  2     17.97 to 18.58  2 of 2      path +0.09 of 1.86 (DFFASRHQNx1 SETN)    +4.7 to +5.6
==========================  ========  ====  ====  ==============  ==========  =======================================  ===========================

All 68 gated paths pass. On the greatest end the worst is +8.75% against the
10% path bound on the rising CLK of ICGx3_ASAP7_75t_R in ENA1_SE0_CLK0_IQ1,
and the worst stage is the loaded one, +1.67 ps against 2.00 ps (+20.5%) on its
falling CLK. The linear chain is slower on all 34 loaded stages of the greatest
end, because the written value is the greatest over states and slews while the
pin sees a single edge. On the least end the worst path is +1.17% on the rising
SE of SDFHx2_ASAP7_75t_L and the worst stage +0.22 ps against 2.00 ps. In five
states that do not set the greatest end, the CLK paths of ICGx3_ASAP7_75t_R
read over 10% slow, as listed in the following table. These are reported and
not gated.

==========================  =================  ==============  ===========  ================  =========  ==========
pin and edge                state              missed          linear (ps)  transistors (ps)  path (%)   bound (ps)
==========================  =================  ==============  ===========  ================  =========  ==========
ICGx3_ASAP7_75t_R CLK fall  ENA0_SE0_CLK1_IQ0  stage2, path    21.74        19.54             +11.3      1.95
ICGx3_ASAP7_75t_R CLK fall  ENA0_SE1_CLK1_IQ0  stage2, path    21.74        19.55             +11.2      1.96
ICGx3_ASAP7_75t_R CLK fall  ENA1_SE0_CLK1_IQ0  stage2, path    21.74        19.55             +11.2      1.96
ICGx3_ASAP7_75t_R CLK fall  ENA1_SE1_CLK1_IQ0  stage2, path    21.74        19.56             +11.2      1.96
ICGx3_ASAP7_75t_R CLK rise  ENA0_SE0_CLK0_IQ0  path            20.75        18.74             +10.8      1.87
==========================  =================  ==============  ===========  ================  =========  ==========

OpenSTA reads each max path 18.9% to 22.0% slower than ngspice and each min
path 2.8% to 8.8% slower. The driver tables are the kit's, so the difference is
reported and gates nothing. The 84 path targets ran 318 transients in
473.6 core-seconds.

8.2 OpenSTA load check and Yosys mapping
----------------------------------------

``sta/load.tcl`` reads the kit's inverter library and the measured tt library,
loads a net that ends on each input pin, and checks that OpenSTA reports the
written values as the net's load. All 170 values of the 17 pins, ten per pin,
agree within the printed precision.

``synth/design.v`` holds an enabled register, an enabled bank of four
registers, a positive and a negative latch, a register with asynchronous set
and reset, and an instance of SDFHx2_ASAP7_75t_L, because Yosys infers no scan
flop. Yosys maps it with ``clockgate`` and ``dfflibmap`` on the measured tt
library and ``abc`` on the kit's combinational libraries, and ``clockgate``
gives the bank its ICGx3_ASAP7_75t_R. The mapped netlist holds 21 cells, every
sample cell among them (5 DFFHQNx2_ASAP7_75t_R and one of each other), and
``equiv_make`` with ``equiv_induct`` proves all 15 ``$equiv`` cells.


8.3 Timed paths at ff and ss
----------------------------

The paths run at ff and ss as at tt, and each range end is gated in the state
that sets it. The gated paths of the three-corner run are counted per cell in
the following table, with the comparison that uses the largest share of its
bound.

======  ========================  ==========  ==================  ==========================  ========  =============  =====
corner  cell                      gated pass  worst path          state                       quantity  error (ps)     e (%)
======  ========================  ==========  ==================  ==========================  ========  =============  =====
ff      DFFHQNx2_ASAP7_75t_R      8 of 8      CLK rise greatest   CLK0_D0_IQN0                path      +0.41 of 1.25  +3.3
ff      SDFHx2_ASAP7_75t_L        16 of 16    SE rise greatest    CLK0_SE0_D0_SI1_IQN1        path      +0.64 of 1.35  +4.7
ff      DHLx1_ASAP7_75t_SL        8 of 8      CLK rise greatest   CLK0_D1_IQ0                 path      +0.42 of 1.26  +3.3
ff      DLLx2_ASAP7_75t_R         8 of 8      CLK rise greatest   CLK0_D1_IQ1                 path      +0.42 of 1.25  +3.3
ff      ICGx3_ASAP7_75t_R         12 of 12    CLK fall greatest   ENA0_SE1_CLK1_IQ1           path      +1.26 of 1.56  +8.1
ff      DFFASRHQNx1_ASAP7_75t_SL  16 of 16    SETN fall greatest  CLK0_D0_RESETN0_SETN1_IQN1  path      +0.71 of 1.44  +5.0
ss      DFFHQNx2_ASAP7_75t_R      8 of 8      CLK rise greatest   CLK0_D0_IQN0                stage 2   +0.87 of 2.00  +11.7
ss      SDFHx2_ASAP7_75t_L        16 of 16    SE rise greatest    CLK0_SE0_D0_SI1_IQN1        stage 2   +1.37 of 2.00  +14.3
ss      DHLx1_ASAP7_75t_SL        8 of 8      CLK rise greatest   CLK0_D1_IQ0                 stage 2   +0.90 of 2.00  +11.8
ss      DLLx2_ASAP7_75t_R         8 of 8      CLK rise greatest   CLK0_D1_IQ1                 stage 2   +0.89 of 2.00  +11.9
ss      ICGx3_ASAP7_75t_R         10 of 12    CLK rise greatest   ENA1_SE0_CLK0_IQ1           stage 2   +2.59 of 2.00  +21.3
ss      DFFASRHQNx1_ASAP7_75t_SL  16 of 16    SETN rise greatest  CLK0_D0_RESETN0_SETN0_IQN0  stage 2   +1.39 of 2.00  +14.0
======  ========================  ==========  ==================  ==========================  ========  =============  =====

At ff every gated path passes, and the worst is +8.1% against the 10% path
bound on the falling CLK of ICGx3_ASAP7_75t_R. At ss the loaded stage sets the
worst comparison of every cell, as the atterm design review, DR-24, foresaw,
and ICGx3_ASAP7_75t_R misses on both edges of CLK at the greatest end. On the
rising edge in ENA1_SE0_CLK0_IQ1 the written 2.0918 fF, the greatest C_free
over states and slews, which this state gives at 160 ps, makes the loaded stage
14.77 ps against 12.18 ps on the transistors, +2.59 ps against the 2 ps bound,
and the path 28.31 ps against 25.69 ps (+10.2%). On the falling edge in
ENA0_SE1_CLK1_IQ1 the written 2.1508 fF, set at 320 ps, makes the loaded stage
15.22 ps against 12.72 ps (+2.50 ps) while the path holds at +9.2%. The pin sees
an edge of about 20 ps on the path, where its C_free is lower than at the slew
that sets the end, so a single capacitance cannot hold both the range end and
this path. The cell is left out of the written ss library and stands on the
pending list as ``left_out:ICGx3_ASAP7_75t_R:ss`` with these figures, and the
other five cells are written at ss. No bound was changed.

OpenSTA reads each max path 16.6% to 21.0% slower than ngspice at ff and 17.6%
to 21.7% at ss, and each min path 2.0% to 6.0% and 0.2% to 7.3% slower. The
load check passes on all 170 values at both corners. The path targets of each
corner ran 318 transients, in 399.7 core-seconds at ff and 434.9 at ss.

9 Playback
==========

9.1 Matrix playback
-------------------

The linear netlist of a state holds, for each pair of ports i and j, a
capacitor of -(C_ij + C_ji) / 2, and from each port to ground the sum of its
row, taken from the charge form. Playback reads the matrix whether or not its
checks passed. Each input is driven through R_d from a 10 mV step, every other
input is held through its own R_d, and the rails and outputs are held by ideal
sources. The transistor netlist is driven in the same way. R_d is 20, 100 and
500 kOhm.

The playback of the 12 tt sample states in the run of f1b8859 is
listed in the following table. Each worst entry gives the driven input, R_d,
the linear and the transistor value, and the error against its bound.

========================  ==========================  ===========  ======  ==========  =====================================  ==========================================  =========================
cell                      state                       comparisons  misses  negative C  worst 50% time (ps)                    worst 10-90% time (ps)                      worst neighbour peak (mV)
========================  ==========================  ===========  ======  ==========  =====================================  ==========================================  =========================
DFFHQNx2_ASAP7_75t_R      CLK0_D0_IQN0                18           0       3           CLK 20k 4.90/4.70 (+0.20 of 2.00)      CLK 20k 15.52/15.91 (-0.39 of 2.00)         CLK to D -0.03 of 0.50
DFFHQNx2_ASAP7_75t_R      CLK1_D1_IQN1                18           0       5           CLK 20k 4.87/4.73 (+0.15 of 2.00)      CLK 20k 15.45/15.82 (-0.37 of 2.00)         CLK to D -0.02 of 0.50
SDFHx2_ASAP7_75t_L        CLK0_SE0_D0_SI0_IQN0        60           0       7           SI 100k 30.74/30.43 (+0.31 of 2.00)    SE 20k 36.96/37.78 (-0.82 of 2.00)          SI to SE -0.09 of 0.50
SDFHx2_ASAP7_75t_L        CLK1_SE1_D1_SI1_IQN1        60           0       9           D 20k 6.12/5.94 (+0.18 of 2.00)        D 20k 19.41/20.19 (-0.78 of 2.00)           D to SI -0.16 of 0.50
DHLx1_ASAP7_75t_SL        CLK0_D0_IQ0                 18           0       5           D 100k 30.90/30.45 (+0.44 of 2.00)     D 500k 489.70/503.70 (-14.00 of 25.19)      D to CLK -0.03 of 0.50
DHLx1_ASAP7_75t_SL        CLK1_D1_IQ1                 18           2       6           D 100k 32.60/30.34 (+2.26 of 2.00)     D 500k 516.66/547.44 (-30.78 of 27.37)      CLK to D -0.03 of 0.50
DLLx2_ASAP7_75t_R         CLK0_D0_IQ0                 18           0       3           CLK 20k 4.87/4.66 (+0.21 of 2.00)      CLK 20k 15.45/15.90 (-0.46 of 2.00)         CLK to D -0.03 of 0.50
DLLx2_ASAP7_75t_R         CLK1_D1_IQ1                 18           0       3           CLK 20k 4.85/4.70 (+0.16 of 2.00)      CLK 20k 15.39/15.80 (-0.41 of 2.00)         CLK to D -0.02 of 0.50
ICGx3_ASAP7_75t_R         ENA0_SE0_CLK0_IQ0           36           0       6           ENA 100k 22.34/21.83 (+0.51 of 2.00)   ENA 100k 71.00/72.67 (-1.67 of 3.63)        SE to ENA -0.17 of 0.50
ICGx3_ASAP7_75t_R         ENA1_SE1_CLK1_IQ1           36           0       6           CLK 20k 22.94/22.58 (+0.37 of 2.00)    CLK 20k 72.73/74.11 (-1.38 of 3.71)         SE to ENA -0.01 of 0.50
DFFASRHQNx1_ASAP7_75t_SL  CLK0_D0_RESETN0_SETN0_IQN0  60           2       6           SETN 100k 60.05/57.78 (+2.28 of 2.89)  SETN 500k 954.35/1025.94 (-71.59 of 51.30)  CLK to D -0.03 of 0.50
DFFASRHQNx1_ASAP7_75t_SL  CLK1_D1_RESETN1_SETN1_IQN1  60           0       12          D 100k 31.72/30.97 (+0.75 of 2.00)     D 500k 502.72/514.32 (-11.60 of 25.72)      SETN to CLK -0.02 of 0.50
========================  ==========================  ===========  ======  ==========  =====================================  ==========================================  =========================

Ten of the twelve states pass every comparison. DHLx1_ASAP7_75t_SL in
CLK1_D1_IQ1 misses the 50% time on D behind 100 kOhm and the 10-90% time behind
500 kOhm. DFFASRHQNx1_ASAP7_75t_SL with both asynchronous pins asserted misses
the 10-90% time behind 500 kOhm on D and on SETN. Both stand as
``miss:playback`` rows, which give as likely cause a diagonal term that falls
with frequency through stack nodes, so that no single capacitor holds from 20
to 500 kOhm. Each linear netlist holds some negative capacitors, the largest
between an output and its rail (-78.9 aF on ICGx3_ASAP7_75t_R in
ENA1_SE1_CLK1_IQ1). Both of their ports are held, and those that reach an input
are below 0.2 aF. Every value equals that of the run of f7cb29e to the digits
given. Playback took 465.2 core-seconds, against 154.9 in the run of f7cb29e.

9.2 Receiver study
------------------

The receiver tables are played back where a driver, not an ideal ramp, moves
the pin. In the transistor deck the cell is driven as in section 1.4, with the
other inputs held, and the pin is moved by each driver of the following table
at every check slew of section 7, after a quiet lead of 5 ps. Each deck holds
one driver of one pin, because an idle kit inverter costs as much per time
step as an active one.

==================================================  ==============================================================
driver                                              source
==================================================  ==============================================================
INVxp33_ASAP7_75t_R, INVx1_ASAP7_75t_R and          the kit inverter from its netlist, fed by the opposite ramp,
INVx2_ASAP7_75t_R                                   its output joined to the pin through 1 Ohm
5, 20 and 80 kOhm                                   a resistor from a full-swing ramp, capped per pin and edge so
                                                    that the one-capacitor pin slew stays below 95% of the last
                                                    index point (304 ps)
==================================================  ==============================================================

The model deck drives three loads through the same driver: the two-piece model
of the ideal-ramp tables (ideal), the two-piece model of the driven tables
(driven) and one capacitor of C_free. A two-piece load is a capacitor of C1 and
a second piece that adds C2 - C1 once the pin has crossed the input threshold,
placed as the charge (C2 - C1) F(v) of a B source on a unit capacitor, F the
integral of a tanh step 0.1% of VDD wide. Each load reads its tables at the
pin's slew of its own last run, from the transistor run's slew, until no value
moves by more than 0.1%, in at most 12 iterations.
``tests/test_receiver.py::test_model_deck_against_numpy`` integrates both
two-piece loads behind 20 kOhm in numpy, with the pieces of the driven load
exchanged against the ideal one, and holds the ngspice figures within 2%.

The driven tables are the greatest over the states of C1 and C2 of the pin
driven through the resistor that gives it each index slew, found by a secant
search on the pin's own 10-90% time within 0.1%, from a 2 ps source ramp, and
split at the input threshold as in section 1.4. On CLK rising of
DFFHQNx2_ASAP7_75t_R in CLK0_D0_IQN0 at tt they read C2 0.6173 fF behind 13.45
kOhm at 20 ps against 0.4410 fF under the ideal ramp, and a second deck that
takes ngspice's own measures agrees within 0.023% (report *Driven receiver
pieces of one sample pin*). A resistor-driven pin is set to its source's level
at the operating point, where the resistor carries no current, because
without it Newton found no operating point at ff in two decks. Where no
resistor gives the slew, the pin and edge has no driven tables and the reason
is kept. On ENA falling of ICGx3_ASAP7_75t_R in ENA1_SE0_CLK0_IQ1 at ff the
slew jumps from 18.16 ps behind 14.93 kOhm to 21.66 ps behind 15.21 kOhm, so
20 ps is not reached.

At each driver and check slew, each model's 50% time and slew are compared
with the greatest transistor figure over every state that measures the pin's
edge, each figure on its own (the atterm design review, DR-25), within 5% or 2
ps, whichever is larger. A pin and edge holds with a model where every
comparison holds. The outcome file of the corner names the model, the one
with the lesser worst share of its bound where both hold, and the written
library takes that model's tables. Where neither holds, the pin and edge is
written without its tables and stands on the pending list as
``left_out:receiver:CELL:PIN:EDGE:CORNER`` with both models' worst figures and
the run.

The study ran on the sample at tt, ff and ss as ``make -k -j8 receiver`` (set
sample, commit 10ec9fa, 2026-12-21) on the 8-core machine. Its 13 targets at ff
that failed or waited on a failed one, the 12 of ICGx3_ASAP7_75t_R and one
transistor deck of DFFHQNx2_ASAP7_75t_R, were run again with ``atterm driven``
and ``atterm receiver run`` outside make at commit 934e389, which adds the
operating-point level above and the pins without driven tables and changes
nothing else, and the outcome files and reports were written there (reports
*Receiver study at tt*, *at ff* and *at ss*). The results per corner are given
in the following table.

======  ===========  ============  ====================  ================  =================  ============
corner  pins and     held ideal /  comparisons           misses ideal /    ngspice core-min,  driven
        edges        driven        per model             driven / one C    receiver, driven   unmeasured
======  ===========  ============  ====================  ================  =================  ============
tt      34           0 / 0         1632                  349 / 268 / 637   135.6, 69.0        none
ff      34           0 / 0         1632                  327 / 284 / 535   135.0, 91.3        ICGx3 ENA fall
ss      34           0 / 1         1632                  322 / 226 / 698   134.8, 94.9        none
======  ===========  ============  ====================  ================  =================  ============

One pin and edge holds, the falling D of DHLx1_ASAP7_75t_SL at ss with the
driven model (worst delay -3.0% and slew -5.3% of 27.8 ps, within 2 ps),
where the ideal model misses three comparisons. A merge of the ss cells with
that outcome (``atterm merge --written``, in the study's tree) writes its
driven tables and OpenSTA reads the library, but no main job has run with the
outcome since. The other 101 pins and edges stand on the pending list. The
misses of the three corners by driver are given in the following table.

===================  ===========  =====  ======  =============
driver               comparisons  ideal  driven  one capacitor
===================  ===========  =====  ======  =============
INVxp33_ASAP7_75t_R  816          128    22      456
INVx1_ASAP7_75t_R    816          25     8       107
INVx2_ASAP7_75t_R    816          11     4       36
5 kOhm               816          39     13      66
20 kOhm              816          350    241     499
80 kOhm or its cap   816          445    490     706
===================  ===========  =====  ======  =============

The driven model removes most misses behind the kit inverters and 5 kOhm,
where the ideal model came out short in slew (DR-17), and a third of those
behind 20 kOhm. Behind 80 kOhm and its caps both models miss more than half
of the comparisons. There the transistor pin arrives later at 50% than either
model, by up to 19% on the rising CLK of DHLx1_ASAP7_75t_SL at ss at the
slowest source, and the driven model comes out long in slew at the fastest
source (+8.8% on the same pin). The cause of those misses is not isolated. By pin
class the misses of the ideal / driven models are 490 / 377 of 1728 on
clocks, 170 / 137 of 1440 on data pins and 95 / 87 of 576 on the asynchronous
pins.

The job took 95 min 19 s of wall and 669.8 core-minutes (record
``reports/sample/receiver_job.txt``), and the run again 5 min 3 s and 28.4
core-minutes, against the 60 minutes of section 13.4. Two builds at the lowest
priority ran beside it and took the cores it left idle. The study stands as
``miss:budget:receiver_study``.

10 Findings
===========

For each corner, cell and input pin, the measured attributes of section 1.6
that the shipped library also carries (``capacitance``, ``rise_capacitance``,
``fall_capacitance`` and both ends of each range) are compared with the shipped
ones. The shipped NLDM libraries carry no receiver model, so the receiver
tables are listed as not compared. All 17 measured input pins carry them at
every corner and no shipped pin does. A pin is a finding where abs(e) exceeds
10% on any compared attribute, and its likely cause is the first rule that
holds on the measured data of unit scale, swapped edge, Miller omission,
missing range (the shipped pin has no range) and state set. A finding that no
rule explains is unexplained, with the measured end of every subset tried. The
kit median is the median of abs(e) over every compared attribute, and it must
be at most 10%, the bound for extracted netlists. The results per corner of a
local run of 2026-12-20 on the state results of the three-corner run are listed
in the following table.

======  ==========  =================  ==========  ========  =============  ========  ===========================
corner  attributes  median abs(e) (%)  gate (10%)  past 10%  scalars e (%)  findings  causes
======  ==========  =================  ==========  ========  =============  ========  ===========================
tt      119         5.19               met         8         +2.2 to +7.7   5         5 state set
ff      119         5.00               met         9         +1.9 to +7.7   6         5 state set, 1 swapped edge
ss      119         4.94               met         10        +2.3 to +7.6   6         5 state set, 1 swapped edge
======  ==========  =================  ==========  ========  =============  ========  ===========================

The kit median meets its gate at every corner, at about half the bound. The
findings are listed in the following table, with the attribute of the largest
gap, the state that sets the measured value and the subsets of the states or
slews whose end reproduces the shipped end within 10%. All lie at the low end
of a range, and all are measured at 5 ps.

======  ========================  ===  ================  ==========================  ============  =============  =====  =============  ==============================
corner  cell                      pin  attribute         state                       shipped (fF)  measured (fF)  e (%)  cause          subsets
======  ========================  ===  ================  ==========================  ============  =============  =====  =============  ==============================
tt      DFFHQNx2_ASAP7_75t_R      D    rise range least  CLK1_D0_IQN0                0.4988        0.4378         -12.2  state set      sensitized states, 6 slews
tt      SDFHx2_ASAP7_75t_L        SE   rise range least  CLK0_SE0_D1_SI1_IQN0        0.8960        0.7494         -16.4  state set      20 ps to 113.1 ps
tt      SDFHx2_ASAP7_75t_L        D    fall range least  CLK0_SE1_D1_SI0_IQN0        0.4785        0.3550         -25.8  state set      sensitized states
tt      SDFHx2_ASAP7_75t_L        SI   rise range least  CLK0_SE0_D1_SI0_IQN0        0.4722        0.3571         -24.4  state set      sensitized states
tt      ICGx3_ASAP7_75t_R         ENA  rise range least  ENA0_SE1_CLK0_IQ1           0.3272        0.2500         -23.6  state set      sensitized states
ff      DFFHQNx2_ASAP7_75t_R      D    rise range least  CLK1_D0_IQN0                0.5621        0.5005         -11.0  state set      sensitized states, 7 slews
ff      SDFHx2_ASAP7_75t_L        SE   rise range least  CLK0_SE0_D1_SI1_IQN0        0.9960        0.8168         -18.0  state set      20 ps
ff      SDFHx2_ASAP7_75t_L        D    fall range least  CLK0_SE1_D1_SI0_IQN0        0.5445        0.3890         -28.6  state set      sensitized states
ff      SDFHx2_ASAP7_75t_L        SI   fall range least  CLK0_SE0_D0_SI1_IQN0        0.5494        0.3954         -28.0  state set      sensitized states
ff      ICGx3_ASAP7_75t_R         ENA  rise range least  ENA0_SE1_CLK0_IQ1           0.3807        0.2731         -28.3  state set      sensitized states
ff      ICGx3_ASAP7_75t_R         CLK  fall range least  ENA0_SE0_CLK1_IQ0           1.6838        1.5097         -10.3  swapped edge   none
ss      DFFHQNx2_ASAP7_75t_R      D    rise range least  CLK1_D0_IQN0                0.4507        0.3958         -12.2  state set      sensitized states, 8 slews
ss      SDFHx2_ASAP7_75t_L        SE   rise range least  CLK0_SE0_D1_SI1_IQN1        0.8272        0.7030         -15.0  state set      20 ps to 320 ps
ss      SDFHx2_ASAP7_75t_L        D    fall range least  CLK0_SE1_D1_SI0_IQN0        0.4275        0.3349         -21.7  state set      sensitized states
ss      SDFHx2_ASAP7_75t_L        SI   rise range least  CLK0_SE0_D1_SI0_IQN0        0.4322        0.3334         -22.9  state set      sensitized states
ss      ICGx3_ASAP7_75t_R         ENA  rise range least  ENA0_SE1_CLK0_IQ1           0.2926        0.2326         -20.5  state set      sensitized states
ss      DFFASRHQNx1_ASAP7_75t_SL  D    rise range least  CLK1_D0_RESETN1_SETN0_IQN0  0.5051        0.4534         -10.2  swapped edge   none
======  ========================  ===  ================  ==========================  ============  =============  =====  =============  ==============================

A state set names a subset of the pin's states or slews. The sensitized states
of a pin are those in which an edge on it reaches a storage node, given per
family and pin in ``atterm/families.toml`` and tested against each family's
function (``tests/test_states.py::test_sensitized_states_follow_the_function``).
Data pins reach the storage where the latch or master that they feed is open
and the scan multiplexer or the enable gate selects them (D with SE low, SI
with SE high, SE with D unlike SI, ENA with SE low). Clocks and asynchronous
pins reach it in every state. The other subsets are the single slews. The
reports *Findings at tt*, *Findings at ff* and *Findings at ss* give every
subset that reproduces each missed end, with its measured end.

On D of DFFHQNx2_ASAP7_75t_R, D and SI of SDFHx2_ASAP7_75t_L and ENA of
ICGx3_ASAP7_75t_R, the sensitized states reproduce the shipped least end at
every corner, on both edges where both miss, so the shipped range leaves out
the states in which the pin cannot reach the storage. D of
DFFHQNx2_ASAP7_75t_R is also reproduced by every single slew from 40 ps up at
tt, from 20 ps at ff and from 10 ps at ss, because its least end lies at 5 ps
in a state that does not reach the storage. SE of SDFHx2_ASAP7_75t_L is reproduced by no state subset. Its least
end over the sensitized states is 16.3% low at tt, and the single slews from
20 ps reproduce it (20 to 113.1 ps at tt, 20 ps alone at ff, 20 to 320 ps at
ss), while 5 and 10 ps do not, so the shipped SE range leaves out the fastest
slews. The label holds on the data, but a different slew set at each corner
suggests that the shipped range was not taken over a slew set either. The two
swapped-edge findings lie 0.34 and 0.24 percentage points past the bound.
The histograms of each pin class are in the findings reports, section 4. No
compared attribute lies more than 10% above the shipped value at any corner.


10.1 Wiring share
-----------------

``make wiring``, outside CI, measures every input pin at tt on the kit's
``.cdl`` netlist, which holds the transistors alone, in the first state in
which the pin reaches a storage node, and compares it with the same state on
the ``.sp`` netlist that the state runs use. The ``.cdl`` ports are matched to
the ``.sp`` ones without regard to case (RESETn and SETn of
DFFASRHQNx1_ASAP7_75t_SL), and the ``.cdl`` states are checked on their
outputs, because its storage nets carry other names. The report *Wiring share
at tt* gives each pin from a local run of 2026-12-20. The extracted wiring is
32 to 58% of C_free at 40 ps, least on D of SDFHx2_ASAP7_75t_L (31.8%) and
greatest on CLK of ICGx3_ASAP7_75t_R (58.3%), and the share grows by up to 6
points towards 320 ps, where the wire resistance no longer shields the far
capacitance.

The difference at 320 ps is compared with the net's own wiring, summed from
the capacitors to the rails in the pin's ``PM_`` subcircuit plus its coupling
capacitors to other nets, each coupling counted between nil and twice over by
the Miller effect. On D of SDFHx2_ASAP7_75t_L the difference is 0.205 fF
against 0.119 fF to the rails and 0.055 fF coupled, inside the band of 0.119
to 0.229 fF (``tests/test_wiring.py::test_d_of_the_scan_flop_against_its_wiring_by_hand``).
On the CLK pins of the five cells other than the ICG the difference exceeds
the band by 0.009 to 0.012 fF (0.261 fF against 0.249 fF on
SDFHx2_ASAP7_75t_L). The wiring of the internal clock nets, which the pin's
own net does not hold, also slows the nodes that the pin's transistors couple
to, which is a likely cause that was not measured on its own.


11 Peer comparison
==================

Two peers are run outside CI by ``make peer`` on the six cells at tt, each in
an environment of its own, with the kit's model card and the netlists that
atterm simulates. Neither gates anything.

11.1 CharLib
------------

CharLib 1.0.0 measures one capacitance per input pin, as the slope of the
admittance over an AC sweep with every input at 0 V. Its README asks for a
PySpice fork that cannot be reached. PySpice 1.5 and 1.4.3 from PyPI take
ngspice's notes on gmin stepping as a failed command and stop every pin run,
so PySpice 1.4.2 is used. In the local run of 2026-12-20 CharLib wrote a
capacitance for 15 of the 17 pins. On the two pins of DLLx2_ASAP7_75t_R
ngspice finds no operating point in CharLib's deck, and CharLib stops with
``NameError: Invalid plot name``. Every written value lies within 0.4 aF of
CharLib's own deck run again in batch mode, which is inside the rounding of
the six decimals of pF that CharLib writes. The 15 values lie 0.6 aF to
11.0 aF below atterm's AC diagonal in the state with every input low, 23.4% to
34.7% below atterm's ``capacitance`` and 20.4% to 31.1% below the shipped one.
They lie inside atterm's ranges on 8 pins and below them on 7. The report
*CharLib peer comparison at tt* gives every pin, and what is still missing
stands on the pending list as ``miss:peer_charlib``.

The cost on one thread is given in the following table, from the same run and
over the five cells for which CharLib wrote every pin. The atterm figures are
the ngspice CPU of every tt state, 1264.7 s over 2448 capacitances, each state
at the nine slews of the input index with its added points.

==================================================  ============
measure                                             core-seconds
==================================================  ============
atterm, per capacitance                             0.517
atterm, per written pin                             84.3
CharLib, whole process, per value                   3.738
CharLib's decks, ngspice alone, per value           0.516
==================================================  ============

atterm thus spends 0.14 times CharLib's whole process per capacitance and 22.55
times per written pin, for which it measures every static state.

11.2 lctime
-----------

lctime was to be the second peer, in ``build/peer/lctime-venv``. In the local
run of 2026-12-20 the package index refused it with HTTP 403, so pip found no
release, lctime gave no value and its method could not be read from its
source. The install record is kept in ``reports/peer_lctime_install.txt``, and
``make peer`` remakes it only where it is missing, so that the refused package
is not asked for again. The report *lctime peer comparison at tt* gives the
command and its error, and the miss stands on the pending list as
``miss:peer_lctime``.


12 Sign-off
===========

CI runs signoff whole on each of its two configurations, and the main job on
the sample's own. The verdicts of the clean-clone CI run of 3ed6db9 are listed
in the following table. That run is ``bash .ci/run`` on a fresh clone of commit
3ed6db9 with an empty home folder on 2026-12-20 on the 8-core machine.
``signoff/atterm.toml`` read the written tt library of the six cells and holds
the planted faults, and ``signoff/corners.toml`` read the written ff and ss
libraries of DFFHQNx2_ASAP7_75t_R and DFFASRHQNx1_ASAP7_75t_SL. Both include the
locked ``signoff/atterm.limits.toml``. Their last lines were ``SIGNOFF PASS
atterm: 6 passed; not applicable: reference, spec, goals`` and ``SIGNOFF PASS
corners: 5 passed; not applicable: reference, spec, goals, faults``.

=============  ======================  ======================
check          ``atterm.toml``         ``corners.toml``
=============  ======================  ======================
``lock``       pass, 2 of 2            pass, 1 of 1
``rebuilt``    pass, 2 of 2            pass, 4 of 4
``liberty``    pass, 22 of 22          pass, 20 of 20
``arcs``       pass, 17 of 17, 14 s    pass, 12 of 12, 6 s
``logic``      pass, 6 of 6, 15 s      pass, 4 of 4, 10 s
``faults``     pass, 6 of 6, 87 s      n/a, none listed
``reference``  n/a                     n/a
``spec``       n/a                     n/a
``goals``      n/a                     n/a
=============  ======================  ======================

The rebuilt check holds CI's committed libraries under ``lib/`` to the ones
just built, and the measured tt library carries every receiver table, so the
``receiver_halves_swapped`` fault is still caught there. The faults of the
following table are those of ``signoff/atterm.toml``, and each build names the
set ``ci``.

.. list-table::
   :header-rows: 1
   :widths: 18 28 24 30

   * - fault
     - what the patch does
     - build
     - caught by
   * - ``matrix_transposed``
     - writes column j of the matrix into row i
     - none
     - ``tests/test_cases.py::test_non_reciprocal`` fails
   * - ``clk_length_doubled``
     - doubles L of NM0 and NM13 of DFFHQNx2_ASAP7_75t_R, the transistors
       behind ``PM_DFFHQNx2_ASAP7_75t_R%CLK``
     - ``make -j3 SET=ci cell-lib CELL=DFFHQNx2_ASAP7_75t_R CORNER=tt``
     - the rebuilt check of the measured tt library, where 9 entries differ
       (CLK ``capacitance`` 0.500247 against 0.577201 fF)
   * - ``range_swapped``
     - exchanges the least and the greatest of every range
     - ``make -j4 SET=ci build/ci/measured/atterm_tt.lib``
     - the rebuilt check of the measured tt library, where 34 entries differ
   * - ``range_swapped_test``
     - the same patch
     - none
     - ``tests/test_liberty.py::test_range_over_states_and_slews`` fails
   * - ``receiver_halves_swapped``
     - writes C2 into ``receiver_capacitance1`` and C1 into
       ``receiver_capacitance2``
     - ``make -j4 SET=ci build/ci/measured/atterm_tt.lib``
     - the rebuilt check of the measured tt library, where 68 entries differ
   * - ``receiver_halves_swapped_test``
     - the same patch
     - none
     - ``tests/test_pincap.py::test_receiver_split_voltage_dependent`` fails

The patch of ``clk_length_doubled`` changes ``atterm/netlist.py``, so its
build rewrites the state digest and reruns the states of DFFHQNx2_ASAP7_75t_R
at tt, while ``cell-lib`` holds the other five cells' Liberty old. The two
Liberty patches change the cell digest alone and rerun no simulation. Each
build was run again alone, after signoff, on a copy of the tree of the CI run
of 3ed6db9. The ``clk_length_doubled`` build rewrote the 8 result files of
DFFHQNx2_ASAP7_75t_R at tt and that cell's Liberty and no other, in 80.7
core-seconds. The two Liberty builds took 17.6 and 18.2 core-seconds and the
three test commands 7.4 together, 2.1 core-minutes in all. The faults step of
the CI run took 87 s of wall time against 295 s in a local run of the same
configuration before waveforms were deleted, because signoff copies the
project and ``build/`` had fallen from 3.0 GB to 338 MB.

The main job of the sample ends with ``signoff run signoff/sample.toml``, which
reads the written libraries of the six cells at the three corners. In the main
job of bd61586 (section 13) its last line was ``SIGNOFF OPEN sample (not signed off): 3 passed; open: liberty; not applicable: reference, spec, rebuilt, goals, faults``. The
open item is the presence of ICGx3_ASAP7_75t_R at ss, which is left out there
(``sample:liberty:ICGx3_ASAP7_75t_R/ss/present``, section 14).


13 CI and the main job
======================

13.1 What runs where
--------------------

The work is split by set (README, section 1.1). CI builds its fixed part of
the sample, the six cells at tt and DFFHQNx2_ASAP7_75t_R and
DFFASRHQNx1_ASAP7_75t_SL at ff and ss, with every state of each, the
points between the index, the timed paths, the kit median, the OpenSTA load
check on the measured library of each corner, and at tt the Yosys mapping,
the matrix sample (the first and the last state of each cell) and the matrix
playback. The main job ``make -j lib`` builds the whole sample with every gate
of the written library and ends with signoff on ``signoff/sample.toml``. The
receiver study runs in neither, as ``make receiver`` (section 9.2), and CI's
written libraries carry no receiver table.

13.2 CI
-------

``.ci/run`` ends by printing the CPU time of all its processes, as the shell
that runs ``make check`` counts its reaped children, beside its wall time, and
judges both against the ``[budget]`` table of ``atterm/method.toml``. The
clean-clone CI run of d7ce04d, with an empty HOME on an idle 8-core machine,
printed ``ci: CPU time 53 min 49 s of all processes, wall 11 min 18 s on 8
cores``, within the 90 core-minutes and the 20 minutes of wall on 8 cores. The
same CPU time is at least 26.9 minutes of wall on a 2-core machine. Its build
step took 409 s of wall time, and pytest took 223 s beside the two signoff
runs after it. By the ``run`` entries of the JSON files of that run, the
ngspice and recorded Python time of the build parts was as follows, in
core-minutes (``atterm stages --set ci``).

=========================  =====  =====  =====  =====
part                       tt     ff     ss     all
=========================  =====  =====  =====  =====
states                     11.0   4.1    4.2    19.4
points between the index   5.3    1.9    1.9    9.2
timed paths                2.7    1.0    0.9    4.7
matrix sample              6.9    none   none   6.9
matrix playback            1.7    none   none   1.7
all parts                  27.7   7.0    7.1    41.8
=========================  =====  =====  =====  =====

The other 12.0 core-minutes of the run are not recorded by part. They hold the
Python start-up and reading of each target, the cell Liberty and the merges,
OpenSTA, Yosys, the findings, pytest, signoff and the installation of the
virtual environment.
The CI run of 410576f, which built the whole sample at three corners with the
receiver playback, took 324 core-minutes and 59 min 42 s.

The levers of the architecture, section 14, were taken as listed in the
following table. Each was measured on CI's set, and none moved a written
value by more than 0.1%.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - lever
     - values
     - time
   * - pytest judges each state on the build's own preamble voltages
       (``voltages.json``) and runs one preamble itself
     - none written
     - ``tests/test_cells_tt.py`` from 288 s to under 5 s
   * - lead and tail of the pin capacitance decks 5 ps instead of 20
     - on the 140 states, no C_free, C1, C2 or C_held moved by more than
       0.0024% (C1 of SI rising on SDFHx2_ASAP7_75t_L); the state that sets
       the greatest falling SE capacitance of SDFHx2_ASAP7_75t_L changed
       between two states that agree within that figure
     - the states' ngspice time from 35.1 to 29.6 core-minutes, in two local
       runs on a shared machine
   * - lead and tail of the timed paths 5 and 45 ps instead of 20 and 80
     - none written; no stage or path delay of the 3204 moved by more than
       0.0001%
     - from 11.3 to 8.7 core-minutes
   * - matrix playback window of 6 R_d C instead of 12
     - none written; every one of the 840 figures the same
     - from 6.55 to 2.80 core-minutes (after the run of 3ed6db9)
   * - one Python process for the points between the index of every state of
       a cell, and one for its timed paths
     - none
     - 20 processes in place of 280
   * - the shipped Liberty cut to its header and the one cell read
     - the same parse; each of the 33 cells of the tt RVT library and the
       header attributes parse alike whole and cut
       (``tests/test_shipped.py::test_cut_parse_equals_the_whole_parse``),
       and all 297 cells of the nine SEQ libraries did in a local run
     - a whole SEQ library took 2.2 s to parse, 4.4 s on a loaded machine,
       in every target that read the shipped header
   * - one numpy thread in every process
     - none
     - the package's import from 1.8 to 0.95 s of CPU on 8 cores
   * - waveforms deleted once their figures are in JSON (``KEEP_RAW=1``
       keeps them)
     - none
     - ``build/`` of CI from 3.0 GB to 338 MB, and signoff's copies with it

The multi-edge transients were not built, because the levers above brought
the run inside its budget.

13.3 Main job
-------------

The main job of bd61586 is ``make -j8 lib`` on a fresh clone of that commit,
run from 23:46 on 2026-12-20 to 00:03 on 2026-12-21 on the 8-core machine,
with nothing else running. Its
record, ``reports/sample/main_job.txt``, is committed.

Its figures are given in the following table.

==============================  ==========================================================
item                            main job of bd61586
==============================  ==========================================================
cells and corners               the six cells at tt, ff and ss, 252 state targets
wall time                       16 min 34 s, from the build to the end of signoff
CPU time                        116.5 core-minutes of all processes after the virtual
                                environment, as ``times`` counts them
gates                           44 pytest gates passed, 1 listed miss (the timed paths of
                                ICGx3_ASAP7_75t_R at ss)
kit median                      5.19%, 5.00% and 4.94% at tt, ff and ss, against 10%
signoff                         ``SIGNOFF OPEN sample (not signed off): 3 passed; open:
                                liberty``, where 63 of 64 items pass and the open one is
                                the listed presence of ICGx3_ASAP7_75t_R at ss
``build/``                      520 MB
==============================  ==========================================================

The findings of each corner are committed as ``reports/sample/findings_CORNER.md``,
and those of CI's set as ``reports/ci/findings_CORNER.md``.

13.4 Budgets
------------

The budgets of the architecture, section 14, stand against the runs as
follows.

==========================================  ======================  ==================================================================
item                                        budget                  measured
==========================================  ======================  ==================================================================
model loads per deck                        1                       1 in each deck
ngspice threads per run                     1                       ``set num_threads=1`` in every run folder's ``.spiceinit``
``.ci/run``, CPU of all its processes       90 core-minutes         53.8 in the clean-clone CI run of d7ce04d
``.ci/run`` on an 8-core machine            20 minutes              11 min 18 s in the clean-clone CI run of d7ce04d
fault builds, all together                  5 core-minutes          2.1, each build run again alone on a copy of the tree of the CI
                                                                    run of 3ed6db9 (section 12)
main job, sample at three corners, 8 cores  30 minutes              16 min 34 s in the main job of bd61586
receiver study, three corners, 8 cores      60 minutes              missed: 95 min 19 s and 669.8 core-minutes in the run of
                                                                    10ec9fa, and 5 min 3 s for 13 targets run again
                                                                    (``miss:budget:receiver_study``)
main job, the drop at one corner            600 core-minutes        not built (``unbuilt:drop``)
``make matrices``, every state, 8 cores     40 minutes              not run
peak memory of one worker                   2 GB                    not recorded
``build/`` after the sample's main job      1 GB                    520 MB in the main job of bd61586
committed Liberty sample                    100 kB per corner       written 9526, 4098 and 4106 bytes at tt, ff and ss, measured
                                                                    22702, 8712 and 8752 bytes
==========================================  ======================  ==================================================================


14 Left out and open
====================

The pending list holds 165 rows, and no release is cut while it holds one. CI
prints it and fails where a ``gate:`` row or a ``miss:`` row of the kit
median, the unseen points or the timed paths stands on it, and it finds none.
A row that CI's own run cannot renew names the set, commit and date of the
run that made it (``tests/test_listed_miss.py``).

Every cell of CI's set is written at every corner of that set. In the main
job, ICGx3_ASAP7_75t_R misses the timed-path gate at ss (section 8.3), so it is
left out of the sample's written ss library and stands as
``left_out:ICGx3_ASAP7_75t_R:ss`` with its figures, and signoff's presence item
for it as ``sample:liberty:ICGx3_ASAP7_75t_R/ss/present``. The rows are the
following.

- ``left_out:receiver:CELL:PIN:EDGE:CORNER``, 101 rows of the receiver study
  (section 9.2), each with both models' worst figures.
- ``unbuilt:drop``, the drop's main job, which has written part of its states,
  and ``unbuilt:drop_ff_ss`` and ``unbuilt:receiver_drop`` (section 16).
- ``miss:field_kit:...``, 31 rows, the held-out values of the field solver
  that miss 5% and the resistance column of the rules (section 5.2).
- ``miss:matrix:CELL:CORNER``, 17 rows. The six at tt are CI's matrix sample;
  the eleven at ff and ss keep the figures of the CI run of 410576f, since the
  matrix sample runs at tt alone.
- ``miss:playback:DHLx1_ASAP7_75t_SL`` and
  ``miss:playback:DFFASRHQNx1_ASAP7_75t_SL``, section 9.1.
- ``miss:miller_quiet:CELL:CORNER``, five rows, section 6, of which the
  rows of SDFHx2_ASAP7_75t_L and ICGx3_ASAP7_75t_R at ff keep the figures of
  the CI run of 410576f.
- ``miss:budget:receiver_study``, the receiver study's time (section 9.2).
- ``miss:peer_charlib`` and ``miss:peer_lctime``, section 11.
- ``miss:driven_voltage_dependent``, the driven characterization of the
  voltage-dependent test network at the method's steps (section 9.2).


15 The asynchronous flop of the sample
======================================

The platform group names ASYNC_DFFHx1_ASAP7_75t_SL as one of its six cells,
but that cell is in neither the kit's netlists nor its Liberty. atterm reads
cell names from the netlists, so a run that lists it fails and names the cell
and the netlist searched (``asap7sc7p5t_28_SL.sp``). The refusal is held by
``tests/test_netlist.py::test_sample_names_fail_on_the_missing_cell``.
DFFASRHQNx1_ASAP7_75t_SL, the kit's flop with asynchronous set and reset in
the SL flavour, stands in for it.


16 The drop at tt
=================

The drop is the set ``drop``, every flop, latch and clock gate of the kit's R,
L and SL netlists at tt, written to ``sets/drop.txt`` by ``atterm drop`` from
the netlists (33 cells a flavour). Its families and state counts are given in
the following table. The functions of DFFLQN, DFFHQ, DFFLQ and SDFL are those
of the shipped SEQ libraries, which ``tests/test_families.py`` holds for every
cell of the drop at every flavour and at tt, ff and ss. The ICG...DC cells
belong to ICG and their ports are joined by name.

=========  =====  ======  ==========================================
family     cells  states  drive strengths
=========  =====  ======  ==========================================
DFFHQN     9      72      x1 x2 x3
DFFLQN     9      72      x1 x2 x3
DFFHQ      3      24      x4
DFFLQ      3      24      x4
DFFASRHQN  3      60      x1
SDFH       12     384     x1 to x4
SDFL       12     384     x1 to x4
DHL        9      54      x1 x2 x3
DLL        9      54      x1 x2 x3
ICG        30     360     x1 to x5, x2p67DC x4DC x5p33DC x6p67DC x8DC
all        99     1488
=========  =====  ======  ==========================================

The storage nodes of every cell come from the rule of the architecture,
section 5.1 (``atterm/storage.toml``, generated by ``python -m atterm.storage
sample drop``). Its steps 1 to 6 find exactly one consistent output loop in
each of the 99 cells, and the switch-level check of step 7 keeps at least one
node of each loop in every state. Yosys maps ``synth/drop.v`` (a register of
each clock edge, a latch of each polarity, a gated bank and a register with
asynchronous set and reset) and names the cell of each element, tested on the
kit's SEQ RVT library at tt, which stands in for the drop's own library in
``tests/test_synth.py``. ``signoff/drop.toml`` names the 99 cells.

The main job ``make -k -j8 lib SET=drop`` ran on a fresh clone of 94bc546 from
04:05 on 2026-12-21, at the lowest priority beside the receiver study and CI's
build, was held from 05:38 to 06:02 for CI's run to have the machine, and was
stopped at 06:36 with 1481 of the 1488 state targets written, in 453.0
core-minutes by their run entries, and the Liberty of 91 cells. By the
proportions of CI's run of 8eef33d, where the points between the index and
the timed paths took 0.54 and 0.25 of the states' time, the whole job would
take about 810 core-minutes against its 600, an estimate that no run has
made. Seven state targets failed, each because ngspice found no operating
point for the transients of a pin capacitance deck, free or with the outputs
held, from the preamble's nodesets and ``.ic`` lines. They are listed in the
following table.

====================  ====================  ====  ========================  ==========
cell                  state                 deck  transients without an     node named
                                                  operating point           by ngspice
====================  ====================  ====  ========================  ==========
DFFLQNx2_ASAP7_75t_R  CLK0_D0_IQN1          free  18 of 18                  qn
DFFLQNx3_ASAP7_75t_R  CLK0_D0_IQN1          free  18 of 18                  qn
DHLx1_ASAP7_75t_R     CLK0_D0_IQ0           held  2                         x1.n_m0_g
DHLx2_ASAP7_75t_R     CLK0_D0_IQ0           free  18 of 18                  q
DHLx3_ASAP7_75t_R     CLK0_D0_IQ0           free  18 of 18                  q
SDFHx4_ASAP7_75t_R    CLK1_SE0_D1_SI0_IQN1  free  36 of 36                  qn
SDFLx4_ASAP7_75t_R    CLK0_SE0_D1_SI1_IQN1  free  36 of 36                  qn
====================  ====================  ====  ========================  ==========

On DHLx2_ASAP7_75t_R in CLK0_D0_IQ0 the first transient of the deck without
the ``.ic`` lines finds an operating point, and whether it keeps the stored
bit was not checked. The timed-path deck of DFFHQNx3_ASAP7_75t_R in
CLK1_D0_IQN1 (CLK falling) found no operating point either, at the node
xt1.n_m0_d of its driving inverter. A cell with a failed state has no Liberty,
and the measured library of the set needs every cell, so the drop has no
library, gate, findings report, mapping or signoff verdict yet. It stands as
``unbuilt:drop``, and the drop at ff and ss and its receiver tables as
``unbuilt:drop_ff_ss`` and ``unbuilt:receiver_drop``.
