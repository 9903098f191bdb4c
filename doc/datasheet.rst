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
unseen-point and timed-path transients. The matrix and playback decks take the
nodesets and hold the outputs by sources. The outputs and storage nodes are
checked again at the start of each transient and at each matrix operating
point, so a state that is lost fails the run. The cases behind the 200 ps
window, the 2000 settle steps and the ``.ic`` lines are in the atterm design
review, section 2.

1.4 Pin capacitance
-------------------

Each input pin is driven from each state by an ideal straight ramp between the
rails, rising where the state holds it low and falling where it holds it high.
The other inputs stay at their levels on ideal sources. The slew thresholds
(10% and 90% of VDD) and ``slew_derate_from_library`` (1) are read from the
shipped header of the corner, so the full ramp lasts the slew divided by 0.8.
The slews are the ``index_1`` of the cell's own shipped input tables, which is
5, 10, 20, 40, 80, 160 and 320 ps for all six cells at all three corners. Each
transient has a quiet lead of 20 ps and a tail of 20 ps, and its largest step
is a fortieth of the ramp or 2 ps, whichever is smaller.

The output is measured in two cases. In the free case it is loaded by the least
``index_2`` of the cell's own shipped output tables, which is 0.72 fF on
DHLx1_ASAP7_75t_SL and DFFASRHQNx1_ASAP7_75t_SL and 1.44 fF on the other four
cells. The value measured this way is C_free, and it is the one written. In the
held case the output is tied to an ideal source at its preamble voltage, and
the value is C_held. In each state where the edge switches an output, the held
case runs at every slew, and elsewhere at the middle slew of 40 ps alone. The
Miller part is C_free - C_held.

All free transients of a state run in one deck and all held ones in a second.
One corner takes 1988 free and 542 held transients in 84 state targets. The
curve C_free(slew) of each pin, edge and state is kept in the state's
``result.json``, and it is the model that section 7 checks between the index
points.

1.5 Terminal matrix
-------------------

The matrix C of a cell with N ports is N by N in netlist port order, with the
rails included. C_ij is the charge into port i per volt on port j, with all
ports held at their DC levels in the state. Rails sit at VDD and 0 V, inputs at
their levels, and each output at the voltage that the preamble left on it. The
excitation is 10 mV. An output and a rail are joined by an on transistor, so an
excitation on either also drives a conducted current, and all three forms
remove it. The current along the excitation is taken from DC solves at 0, half
and the full excitation, and the quadratic through those three points is
subtracted. The slope of the DC current is reported as the conductance G. Each
excitation of the charge and energy forms runs at +10 mV and at -10 mV, and the
two results are averaged, which cancels the part of the charge that grows with
the square of the step.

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
AC      ``.ac`` at 100 MHz and at 1 GHz with an AC source of 1 on port j. C is the imaginary part of the
        current divided by 2 pi f, and G is the real part.
======  =====================================================================================================

A state takes 83 operating points, 70 transients and 10 AC solves on a 5-port
cell, 111, 96 and 12 on the 6-port ICG, and 143, 126 and 14 on the two 7-port
cells, in three decks. ``make matrix-sample`` solves the first and the last
state of each cell at tt and the first state at ff and ss, 24 targets in all,
and ``make matrices`` solves every state outside CI. The checks of each solved
state are listed in the following table. Their bounds are the specification's,
and the column sums apply because the port set of a cell is complete.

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

``make lib`` merges the cells of each corner into two libraries. The measured
library ``build/measured/atterm_CORNER.lib`` holds all six cells, and the
project's own checks read it. The written library
``build/lib/atterm_CORNER.lib`` leaves out every cell that the pending list
names as ``left_out:CELL:CORNER``. A cell is left out where its model misses an
accuracy gate at that corner and where a gate has not run there, and its row
gives the measured error or the reason. Files are written under a temporary
name and renamed. Both libraries of each corner are committed, under ``lib/``
and ``lib/measured/``, and signoff's rebuilt check holds each to the built one
within 1%. In the run of f7cb29e every cell stands as left out at every corner
(section 14), so the written libraries hold the header and no cell.

1.7 Checks of the models
------------------------

The matrix and the written values are models that no STA tool reads in full, so
each is played back in ngspice against the transistor netlist. The checks are
listed in the following table and described with their results in sections 7 to
10.

=====================  ======  ======================================================  =========================================
check                  corner  comparison                                              bound
=====================  ======  ======================================================  =========================================
matrix playback        tt      linear netlist of the charge form against the           5% or 2 ps on the 50% and 10-90% times,
                               transistors, each input behind 20, 100 and 500 kOhm     5% or 0.05 times the step on neighbour peaks
points between index   tt      C_free between the index points, directly and behind    5% on C, 5% or 2 ps on delay and slew
                               a resistive driver
timed paths            tt      INVx1 and INVx2 chain onto the pin, transistors         each stage 5% or 2 ps, the path 10%
                               against the written capacitance
OpenSTA path report    tt      OpenSTA against ngspice on the same paths               none, reported
OpenSTA load check     tt      load reported by OpenSTA against the written values     printed precision
Yosys mapping          tt      mapping onto the library and proof of equivalence       proof complete
findings               all     measured against shipped Liberty                        10% per attribute, kit median 25%
=====================  ======  ======================================================  =========================================

The unseen-point gate, the timed-path gate and the kit median are accuracy
gates. A cell whose model misses the unseen-point or the timed-path gate at a
corner is left out of the written library of that corner and listed by name
with its measured error. The kit median is held to its bound at every corner by
``tests/test_findings.py::test_kit_median_of_every_built_corner``. The
unseen-point and timed-path gates run at tt only, so no cell is written at ff
or ss (``unbuilt:gates_ff_ss``). The OpenSTA, Yosys and path checks read the
measured library, so they run whether or not a cell is written.


2 The run
=========

Unless a section names another source, the figures in sections 3 to 14 come
from one run, called the run of f7cb29e below. Section 11 quotes the report of
the peer run, and section 12 the signoff run. The run of f7cb29e is a local run
of commit f7cb29e on 2026-12-19 on an 8-core machine, in two timed make steps.
The first, ``make -k -j8 states``, ran every state target at the three corners.
The second ran ``make lib``, which found the libraries built, ``make
matrix-sample`` and ``make proof``. The ``result.json``, ``matrix.json``,
``unseen.json``, ``paths.json`` and ``playback.json`` of each state, the
findings, the OpenSTA and Yosys results, both libraries of each corner, the
make logs and the ``time`` outputs were kept outside the repository. The
libraries equal the committed ones byte for byte. pytest was not part of the
run. The signoff run is ``signoff run signoff/atterm.toml`` on the same tree on
the same day, and section 12 gives its verdicts. The figures were computed from
those files by a short script, which is not part of the repository.

Time is given in core-seconds, which are the CPU seconds of the ngspice
processes of a target as recorded in the ``run`` entry of its JSON file. The
Python side of each target is not in that figure. The ``time`` outputs of the
two make steps give the user and system time of everything, Python and make
included.


3 State targets
===============

The state targets of the run of f7cb29e are listed in the following table with
their ngspice core-seconds at each corner. Each target runs one preamble and
the free and held pin-capacitance decks. The transient count holds both cases
and is the same at every corner.

========================  ======  ==========  ===========  ===========  ===========
cell                      states  transients  tt (core-s)  ff (core-s)  ss (core-s)
========================  ======  ==========  ===========  ===========  ===========
DFFHQNx2_ASAP7_75t_R      8       140         23.8         24.0         23.6
SDFHx2_ASAP7_75t_L        32      1072        208.8        213.0        222.0
DHLx1_ASAP7_75t_SL        6       120         11.0         11.4         11.2
DLLx2_ASAP7_75t_R         6       120         12.3         12.6         12.3
ICGx3_ASAP7_75t_R         12      330         48.8         49.1         49.9
DFFASRHQNx1_ASAP7_75t_SL  20      748         152.6        148.7        155.9
all six                   84      2530        457.3        458.8        474.9
========================  ======  ==========  ===========  ===========  ===========

The 252 state targets took 1391.0 core-seconds, or 23.2 core-minutes. ``make -k
-j8 states`` took 4 min 9 s of wall time and 1924 s of user and system time, so
Python and make added 38% to the ngspice time, and 7.7 cores were busy on
average. The longest target took 11.56 s of wall time (DFFASRHQNx1_ASAP7_75t_SL
in CLK0_D0_RESETN0_SETN0_IQN0 at tt). At tt a state target took 0.18
core-seconds per transient, preamble and model loads included, against the 0.45
s per transient and 1 s per model load estimated in the architecture, section
14. The ngspice CPU time of a state target was at most 0.88 of its wall time.


4 Pin capacitance
=================

4.1 Values at tt
----------------

The written library of tt holds no cell (section 14), so the values below are
those that the writer gives each pin, as held in the measured library. They are
listed in the following table in fF next to the shipped values. The error e is
(measured - shipped) / shipped.

========================  ======  ===========  =======  =====  ======  =======  =====  ======  =======  =====
cell                      pin     capacitance  shipped  e (%)  rise    shipped  e (%)  fall    shipped  e (%)
========================  ======  ===========  =======  =====  ======  =======  =====  ======  =======  =====
DFFHQNx2_ASAP7_75t_R      CLK     0.5003       0.4749   +5.3   0.5003  0.4749   +5.3   0.4996  0.4745   +5.3
DFFHQNx2_ASAP7_75t_R      D       0.5845       0.5590   +4.6   0.5845  0.5590   +4.6   0.5770  0.5559   +3.8
SDFHx2_ASAP7_75t_L        CLK     0.5082       0.4812   +5.6   0.5082  0.4812   +5.6   0.5081  0.4811   +5.6
SDFHx2_ASAP7_75t_L        SE      1.1547       1.1105   +4.0   1.1472  1.1046   +3.9   1.1547  1.1105   +4.0
SDFHx2_ASAP7_75t_L        D       0.5748       0.5444   +5.6   0.5622  0.5367   +4.8   0.5748  0.5444   +5.6
SDFHx2_ASAP7_75t_L        SI      0.6117       0.5865   +4.3   0.5997  0.5787   +3.6   0.6117  0.5865   +4.3
DHLx1_ASAP7_75t_SL        CLK     0.5373       0.5064   +6.1   0.5373  0.5064   +6.1   0.5357  0.5058   +5.9
DHLx1_ASAP7_75t_SL        D       0.6412       0.6139   +4.4   0.6412  0.6139   +4.4   0.6365  0.6127   +3.9
DLLx2_ASAP7_75t_R         CLK     0.5027       0.4782   +5.1   0.5012  0.4764   +5.2   0.5027  0.4782   +5.1
DLLx2_ASAP7_75t_R         D       0.5830       0.5631   +3.5   0.5830  0.5631   +3.5   0.5745  0.5572   +3.1
ICGx3_ASAP7_75t_R         ENA     0.4486       0.4272   +5.0   0.4486  0.4272   +5.0   0.4461  0.4263   +4.6
ICGx3_ASAP7_75t_R         SE      0.4411       0.4273   +3.2   0.4308  0.4217   +2.2   0.4411  0.4273   +3.2
ICGx3_ASAP7_75t_R         CLK     2.2800       2.1887   +4.2   2.2225  2.1332   +4.2   2.2800  2.1887   +4.2
DFFASRHQNx1_ASAP7_75t_SL  CLK     0.5291       0.4936   +7.2   0.5275  0.4923   +7.1   0.5291  0.4936   +7.2
DFFASRHQNx1_ASAP7_75t_SL  D       0.6503       0.6213   +4.7   0.6503  0.6213   +4.7   0.6461  0.6201   +4.2
DFFASRHQNx1_ASAP7_75t_SL  RESETN  0.8521       0.7984   +6.7   0.8521  0.7984   +6.7   0.8490  0.7967   +6.6
DFFASRHQNx1_ASAP7_75t_SL  SETN    1.2419       1.1544   +7.6   1.2418  1.1534   +7.7   1.2419  1.1544   +7.6
========================  ======  ===========  =======  =====  ======  =======  =====  ======  =======  =====

Every scalar lies 2.2% to 7.7% above the shipped one. Every written value is
the greatest over the states and the 7 slews, and on every pin and edge it was
measured at a slew of 80 ps or more. The rising CLK of DFFHQNx2_ASAP7_75t_R in
CLK0_D0_IQN0 reads 0.3352 fF at 5 ps and 0.5003 fF at 160 ps. The rising CLK of
ICGx3_ASAP7_75t_R in ENA0_SE1_CLK0_IQ1 reads 1.5237 fF at 5 ps, 2.2225 fF at
160 ps and 2.2178 fF at 320 ps, so the greatest value need not lie at the end
of the index.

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
SDFHx2_ASAP7_75t_L        CLK     fall  0.3485 to 0.5081  0.3690 to 0.4811    -5.5         +5.6
SDFHx2_ASAP7_75t_L        SE      rise  0.7494 to 1.1472  0.8960 to 1.1046    -16.4        +3.9
SDFHx2_ASAP7_75t_L        SE      fall  0.8152 to 1.1547  0.8664 to 1.1105    -5.9         +4.0
SDFHx2_ASAP7_75t_L        D       rise  0.3559 to 0.5622  0.4422 to 0.5367    -19.5        +4.8
SDFHx2_ASAP7_75t_L        D       fall  0.3550 to 0.5748  0.4785 to 0.5444    -25.8        +5.6
SDFHx2_ASAP7_75t_L        SI      rise  0.3571 to 0.5997  0.4722 to 0.5787    -24.4        +3.6
SDFHx2_ASAP7_75t_L        SI      fall  0.3635 to 0.6117  0.4783 to 0.5865    -24.0        +4.3
DHLx1_ASAP7_75t_SL        CLK     rise  0.3873 to 0.5373  0.4075 to 0.5064    -5.0         +6.1
DHLx1_ASAP7_75t_SL        CLK     fall  0.3799 to 0.5357  0.3982 to 0.5058    -4.6         +5.9
DHLx1_ASAP7_75t_SL        D       rise  0.4900 to 0.6412  0.4910 to 0.6139    -0.2         +4.4
DHLx1_ASAP7_75t_SL        D       fall  0.4921 to 0.6365  0.4942 to 0.6127    -0.4         +3.9
DLLx2_ASAP7_75t_R         CLK     rise  0.3335 to 0.5012  0.3584 to 0.4764    -7.0         +5.2
DLLx2_ASAP7_75t_R         CLK     fall  0.3312 to 0.5027  0.3503 to 0.4782    -5.5         +5.1
DLLx2_ASAP7_75t_R         D       rise  0.4315 to 0.5830  0.4345 to 0.5631    -0.7         +3.5
DLLx2_ASAP7_75t_R         D       fall  0.4316 to 0.5745  0.4394 to 0.5572    -1.8         +3.1
ICGx3_ASAP7_75t_R         ENA     rise  0.2500 to 0.4486  0.3272 to 0.4272    -23.6        +5.0
ICGx3_ASAP7_75t_R         ENA     fall  0.2512 to 0.4461  0.2911 to 0.4263    -13.7        +4.6
ICGx3_ASAP7_75t_R         SE      rise  0.3241 to 0.4308  0.3449 to 0.4217    -6.0         +2.2
ICGx3_ASAP7_75t_R         SE      fall  0.3287 to 0.4411  0.3502 to 0.4273    -6.1         +3.2
ICGx3_ASAP7_75t_R         CLK     rise  1.3735 to 2.2225  1.4487 to 2.1332    -5.2         +4.2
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
SDFHx2_ASAP7_75t_L        CLK     0.4778   0.5082   0.5571   -6.0       +9.6       -6.1               +10.0
SDFHx2_ASAP7_75t_L        SE      1.0927   1.1547   1.2504   -5.4       +8.3       -5.2               +8.1
SDFHx2_ASAP7_75t_L        D       0.5284   0.5748   0.6465   -8.1       +12.5      -8.0               +12.5
SDFHx2_ASAP7_75t_L        SI      0.5655   0.6117   0.6834   -7.5       +11.7      -7.3               +11.7
DHLx1_ASAP7_75t_SL        CLK     0.5066   0.5373   0.5926   -5.7       +10.3      -5.8               +9.9
DHLx1_ASAP7_75t_SL        D       0.5904   0.6412   0.7190   -7.9       +12.1      -7.5               +12.1
DLLx2_ASAP7_75t_R         CLK     0.4747   0.5027   0.5516   -5.6       +9.7       -6.0               +9.9
DLLx2_ASAP7_75t_R         D       0.5448   0.5830   0.6458   -6.6       +10.8      -6.7               +11.2
ICGx3_ASAP7_75t_R         ENA     0.4208   0.4486   0.4923   -6.2       +9.7       -6.5               +10.0
ICGx3_ASAP7_75t_R         SE      0.4131   0.4411   0.4844   -6.3       +9.8       -6.2               +9.9
ICGx3_ASAP7_75t_R         CLK     2.1508   2.2800   2.4861   -5.7       +9.0       -6.0               +9.3
DFFASRHQNx1_ASAP7_75t_SL  CLK     0.4927   0.5291   0.5800   -6.9       +9.6       -6.4               +10.2
DFFASRHQNx1_ASAP7_75t_SL  D       0.5996   0.6503   0.7281   -7.8       +12.0      -7.3               +11.9
DFFASRHQNx1_ASAP7_75t_SL  RESETN  0.7999   0.8521   0.9303   -6.1       +9.2       -6.0               +9.1
DFFASRHQNx1_ASAP7_75t_SL  SETN    1.1725   1.2419   1.3465   -5.6       +8.4       -5.6               +8.4
========================  ======  =======  =======  =======  =========  =========  =================  =================

Each pin falls by 5.3% to 8.1% from tt to ss and rises by 8.3% to 12.5% from tt
to ff. Each change agrees with the shipped one within 0.6 percentage points, so
the corner dependence of the kit's libraries is reproduced while the values
themselves lie above the shipped ones at every corner (section 10).


5 Terminal matrix sample
========================

The checks that the matrix sample of the run of f7cb29e missed are listed in
the following table, with the element of the largest share of its bound, or of
the largest positive off-diagonal value for the sign checks, and the state
where it lies. For the bounded checks the value is the difference that the rule
bounds. The sign checks of the three forms are given on one line with the worst
of the forms. These are the values of the ``miss:matrix:CELL:CORNER`` rows of
the pending list.

======  ========================  ==========================  ==========================  ================  ==========  ==========
corner  cell                      missed check                state                       element           value (aF)  bound (aF)
======  ========================  ==========================  ==========================  ================  ==========  ==========
tt      DFFHQNx2_ASAP7_75t_R      signs (ac, charge, energy)  CLK1_D1_IQN1                C(VDD,QN)         +51.5       0.1
tt      DFFHQNx2_ASAP7_75t_R      frequency                   CLK0_D0_IQN0                C(QN,VSS)         +4.1        0.1
tt      SDFHx2_ASAP7_75t_L        signs (ac, charge, energy)  CLK1_SE1_D1_SI1_IQN1        C(VDD,QN)         +52.9       0.1
tt      SDFHx2_ASAP7_75t_L        frequency                   CLK0_SE0_D0_SI0_IQN0        C(SI,D)           +5.0        0.1
tt      DHLx1_ASAP7_75t_SL        ac_symmetry                 CLK1_D1_IQ1                 C(VDD,D)          +31.5       25.2
tt      DHLx1_ASAP7_75t_SL        signs (ac, charge, energy)  CLK1_D1_IQ1                 C(Q,VDD)          +25.9       0.1
tt      DHLx1_ASAP7_75t_SL        frequency                   CLK1_D1_IQ1                 C(D,VDD)          +26.8       0.4
tt      DLLx2_ASAP7_75t_R         signs (ac, charge, energy)  CLK1_D1_IQ1                 C(VDD,Q)          +48.1       0.1
tt      DLLx2_ASAP7_75t_R         frequency                   CLK1_D1_IQ1                 C(VDD,Q)          +2.0        0.2
tt      ICGx3_ASAP7_75t_R         signs (ac, charge, energy)  ENA1_SE1_CLK1_IQ1           C(GCLK,VDD)       +79.0       0.1
tt      ICGx3_ASAP7_75t_R         frequency                   ENA1_SE1_CLK1_IQ1           C(VDD,VSS)        +26.8       9.4
tt      DFFASRHQNx1_ASAP7_75t_SL  ac_symmetry                 CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,VDD)        +132.0      71.4
tt      DFFASRHQNx1_ASAP7_75t_SL  signs (ac, charge, energy)  CLK1_D1_RESETN1_SETN1_IQN1  C(VDD,QN)         +27.2       0.1
tt      DFFASRHQNx1_ASAP7_75t_SL  charge_energy               CLK0_D0_RESETN0_SETN0_IQN0  C(SETN,SETN)      +51.8       50.0
tt      DFFASRHQNx1_ASAP7_75t_SL  charge_ac                   CLK0_D0_RESETN0_SETN0_IQN0  C(VDD,D)          +66.2       50.0
tt      DFFASRHQNx1_ASAP7_75t_SL  frequency                   CLK0_D0_RESETN0_SETN0_IQN0  C(VDD,D)          +100.2      1.8
ff      DFFHQNx2_ASAP7_75t_R      no solve                    CLK0_D0_IQN0                none              none        none
ff      SDFHx2_ASAP7_75t_L        signs (ac, charge, energy)  CLK0_SE0_D0_SI0_IQN0        C(VSS,QN)         +25.7       0.1
ff      SDFHx2_ASAP7_75t_L        frequency                   CLK0_SE0_D0_SI0_IQN0        C(VSS,QN)         +2.4        0.1
ff      DHLx1_ASAP7_75t_SL        frequency                   CLK0_D0_IQ0                 C(D,VSS)          +11.8       1.0
ff      DLLx2_ASAP7_75t_R         signs (energy)              CLK0_D0_IQ0                 C(D,Q)            +0.11       0.1
ff      ICGx3_ASAP7_75t_R         none missed                 ENA0_SE0_CLK0_IQ0           none              none        none
ff      DFFASRHQNx1_ASAP7_75t_SL  ac_symmetry                 CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,VDD)        +112.6      78.7
ff      DFFASRHQNx1_ASAP7_75t_SL  signs (ac, energy)          CLK0_D0_RESETN0_SETN0_IQN0  C(SETN,QN)        +0.15       0.1
ff      DFFASRHQNx1_ASAP7_75t_SL  charge_ac                   CLK0_D0_RESETN0_SETN0_IQN0  C(VDD,D)          +53.5       50.0
ff      DFFASRHQNx1_ASAP7_75t_SL  column_sums_charge          CLK0_D0_RESETN0_SETN0_IQN0  C(RESETN,RESETN)  +4.5        3.4
ff      DFFASRHQNx1_ASAP7_75t_SL  frequency                   CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,D)          +43.7       1.0
ss      DFFHQNx2_ASAP7_75t_R      signs (energy)              CLK0_D0_IQN0                C(VSS,QN)         +9.2        0.1
ss      DFFHQNx2_ASAP7_75t_R      frequency                   CLK0_D0_IQN0                C(QN,VSS)         +8.4        0.1
ss      SDFHx2_ASAP7_75t_L        ac_symmetry                 CLK0_SE0_D0_SI0_IQN0        C(SE,SI)          +28.5       16.3
ss      SDFHx2_ASAP7_75t_L        signs (ac, energy)          CLK0_SE0_D0_SI0_IQN0        C(SI,SE)          +10.8       0.1
ss      SDFHx2_ASAP7_75t_L        frequency                   CLK0_SE0_D0_SI0_IQN0        C(SI,SE)          +26.4       0.1
ss      DHLx1_ASAP7_75t_SL        no solve                    CLK0_D0_IQ0                 none              none        none
ss      DLLx2_ASAP7_75t_R         signs (energy)              CLK0_D0_IQ0                 C(D,Q)            +0.44       0.1
ss      DLLx2_ASAP7_75t_R         frequency                   CLK0_D0_IQ0                 C(VDD,D)          +3.1        1.1
ss      ICGx3_ASAP7_75t_R         signs (energy)              ENA0_SE0_CLK0_IQ0           C(CLK,GCLK)       +0.18       0.1
ss      ICGx3_ASAP7_75t_R         frequency                   ENA0_SE0_CLK0_IQ0           C(CLK,VDD)        +9.4        4.1
ss      DFFASRHQNx1_ASAP7_75t_SL  ac_symmetry                 CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,VDD)        +164.6      66.7
ss      DFFASRHQNx1_ASAP7_75t_SL  signs (ac, charge, energy)  CLK0_D0_RESETN0_SETN0_IQN0  C(QN,SETN)        +3.7        0.1
ss      DFFASRHQNx1_ASAP7_75t_SL  charge_energy               CLK0_D0_RESETN0_SETN0_IQN0  C(VDD,D)          +78.8       50.0
ss      DFFASRHQNx1_ASAP7_75t_SL  column_sums_charge          CLK0_D0_RESETN0_SETN0_IQN0  C(RESETN,RESETN)  +3.8        3.1
ss      DFFASRHQNx1_ASAP7_75t_SL  column_sums_energy          CLK0_D0_RESETN0_SETN0_IQN0  C(RESETN,RESETN)  +28.7       3.2
ss      DFFASRHQNx1_ASAP7_75t_SL  frequency                   CLK0_D0_RESETN0_SETN0_IQN0  C(VSS,D)          +46.9       0.9
======  ========================  ==========================  ==========================  ================  ==========  ==========

Two solves failed and are recorded in ``matrix.json``. At ff, the energy deck
of DFFHQNx2_ASAP7_75t_R in CLK0_D0_IQN0 stopped on a DC solve that did not
converge with gmin stepping off. At ss, the DC solve of DHLx1_ASAP7_75t_SL in
CLK0_D0_IQ0 with VSS raised by 10 mV left the storage node N_M5_g at 0.304 V,
where the state wants 0 V, and the level check stopped the run.
ICGx3_ASAP7_75t_R passes every check in ENA0_SE0_CLK0_IQ0 at tt and at ff, and
these two states were written as CSV files.

The charge, energy and AC forms agree within their bounds, and every column
sums to zero within its bound, in 19 of the 22 solved states. The agreement
holds with the output joined to a rail by its on transistor, whose conductance
the charge form reports (733 uS between VDD and QN of DFFHQNx2_ASAP7_75t_R in
CLK1_D1_IQN1 at tt). The three others are the state of DFFASRHQNx1_ASAP7_75t_SL
with both asynchronous pins asserted, one at each corner. There the forms
differ by up to 78.8 aF against the 50.0 aF bound (C(VDD,D) at ss) and a column
sum reaches 28.7 aF against 3.2 aF (RESETN in the energy form at ss), and the
cause is not isolated.

The sign rule fails where an on output transistor joins the output and a rail
at Vds = 0, because its channel couples the two by a positive transcapacitance.
This gives +25.9 aF to +79.0 aF between an output and its rail at tt on every
cell, +25.7 aF on SDFHx2_ASAP7_75t_L at ff and +9.2 aF on DFFHQNx2_ASAP7_75t_R
at ss. Smaller positive terms between two signal ports, +0.11 aF to +10.8 aF,
appear at ff and ss, and their cause is not isolated. The frequency rule fails
on 14 of the 16 cell and corner pairs that solved, by up to 100.2 aF against
1.8 aF (C(VDD,D) of DFFASRHQNx1_ASAP7_75t_SL at tt), so those elements are not
quasi-static at 100 MHz. The AC symmetry fails on DHLx1_ASAP7_75t_SL at tt, on
SDFHx2_ASAP7_75t_L at ss and on DFFASRHQNx1_ASAP7_75t_SL at every corner. No
bound was changed. The matrix sample took 601.1 core-seconds, 304.7 at tt,
153.6 at ff and 142.8 at ss.


6 Miller part
=============

The Miller part at tt is listed per cell in the following table. The switching
points are the state and slew pairs where the edge switches an output, which
run held at every slew. The quiet edges are those that leave every output at
its level, which run held at 40 ps. Each group gives the Miller part of largest
magnitude and where it lies.

========================  ================  ============  =============  ==============================================  ===========  ============  =======================================
cell                      switching points  largest (aF)  of C_free (%)  where                                           quiet edges  largest (aF)  where
========================  ================  ============  =============  ==============================================  ===========  ============  =======================================
DFFHQNx2_ASAP7_75t_R      14                -0.27         -0.05          CLK rise at 160 ps, CLK0_D0_IQN0                14           -0.32         D rise, CLK0_D0_IQN1
SDFHx2_ASAP7_75t_L        56                +0.22         +0.04          CLK rise at 160 ps, CLK0_SE1_D0_SI0_IQN0        120          -0.46         SE rise, CLK1_SE0_D1_SI0_IQN0
DHLx1_ASAP7_75t_SL        28                -4.63         -0.74          D rise at 40 ps, CLK1_D0_IQ0                    8            +0.03         CLK rise, CLK0_D1_IQ1
DLLx2_ASAP7_75t_R         28                -3.69         -0.66          D rise at 80 ps, CLK0_D0_IQ0                    8            -0.02         CLK rise, CLK0_D0_IQ0
ICGx3_ASAP7_75t_R         49                -46.27        -2.09          CLK fall at 80 ps, ENA1_SE0_CLK1_IQ1            29           -0.06         CLK rise, ENA0_SE0_CLK0_IQ0
DFFASRHQNx1_ASAP7_75t_SL  126               -8.10         -0.74          SETN rise at 80 ps, CLK1_D1_RESETN0_SETN0_IQN0  62           -0.04         RESETN fall, CLK1_D0_RESETN1_SETN0_IQN0
========================  ================  ============  =============  ==============================================  ===========  ============  =======================================

Where the edge switches an output, the Miller part at tt is at most 2.1% of
C_free, on the CLK of ICGx3_ASAP7_75t_R. Its GCLK follows the clock, so the
free output moves with the pin and the Miller part is negative.
``tests/test_miller.py`` holds its sign, and its size within 10%, against a
second simulation with a 500 fF load in place of the held source. Where the
edge leaves every output at its level, the Miller part should stay below the
0.1 aF sign resolution. The quiet edges above it are listed per corner in the
following table.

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
rows with their worst values and no isolated cause. At ss no quiet edge exceeds
the resolution.


7 Points between the index
==========================

7.1 Method
----------

The model of a pin, edge and state is its curve C_free(slew), interpolated
linearly in the logarithm of the slew. It is checked at the geometric midpoint
of every interval of the index read from the results, 7.07, 14.1, 28.3, 56.6,
113 and 226 ps, and a check slew that equals a characterization slew fails the
run. Both checks run at tt on both edges of every input pin. No point has been
added to the index.

The direct runs measure C_free in each state at each check slew, on the edge
that the state gives each pin, and the interpolated value must agree within 5%.
Behind a resistive driver, a grounded linear capacitor replaces the pin in the
state of the least and in the state of the greatest model value at each check
slew. The source is a full-swing ramp of the check slew behind 5, 20 and 80
kOhm. The linear capacitor starts at C_free of the source's slew and is
iterated to C_free at the slew that the linear run gives the pin, until it
moves by less than 0.1%, in at most 12 iterations, and no point needed more
than 5. The pin's 50% time after the source's and its slew between the library
thresholds must agree with the transistor netlist within 5% or 2 ps, whichever
is larger.

A nominal resistance that would take the linear pin slew past 95% of the last
index point, 304 ps, at the pin's greatest C_free is replaced by the largest
resistance on a 0.1 kOhm grid that stays below it. The pins where this replaced
the 80 kOhm driver are listed in the following table.

========================  ====  ====  ====================  ==========================
cell                      pin   edge  greatest C_free (fF)  80 kOhm replaced by (kOhm)
========================  ====  ====  ====================  ==========================
DFFASRHQNx1_ASAP7_75t_SL  SETN  fall  1.2419                74
DFFASRHQNx1_ASAP7_75t_SL  SETN  rise  1.2418                74
ICGx3_ASAP7_75t_R         CLK   fall  2.2800                40.3
ICGx3_ASAP7_75t_R         CLK   rise  2.2225                41.3
SDFHx2_ASAP7_75t_L        SE    fall  1.1547                79.6
========================  ====  ====  ====================  ==========================

7.2 Results at tt
-----------------

The comparisons of the run of f7cb29e are counted per cell in the following
table.

========================  ===========  ======  ================  ============  ===========
cell                      comparisons  misses  worst direct (%)  delay misses  slew misses
========================  ===========  ======  ================  ============  ===========
DFFHQNx2_ASAP7_75t_R      384          84      -2.1              41 of 144     43 of 144
SDFHx2_ASAP7_75t_L        1344         184     -3.5              88 of 288     96 of 288
DHLx1_ASAP7_75t_SL        360          57      -1.9              35 of 144     22 of 144
DLLx2_ASAP7_75t_R         360          96      -3.0              42 of 144     54 of 144
ICGx3_ASAP7_75t_R         648          133     -2.1              76 of 216     57 of 216
DFFASRHQNx1_ASAP7_75t_SL  1056         106     +1.3              63 of 288     43 of 288
========================  ===========  ======  ================  ============  ===========

The direct runs hold on all six cells, with the worst at -3.5% on SE of
SDFHx2_ASAP7_75t_L. Every miss lies behind the resistive driver. The results
per pin class are listed in the following table, with the worst delay and slew
as linear / transistor values and the error against the transistors.

==========================  =============  ================  ============  ====================  ===========  ======================
pin class                   direct misses  worst direct (%)  delay misses  worst delay (ps)      slew misses  worst slew (ps)
==========================  =============  ================  ============  ====================  ===========  ======================
clock                       0 of 504       -3.0              183 of 432    63.7 / 46.9 (+35.7%)  151 of 432   18.2 / 30.3 (-40.0%)
data                        0 of 432       +0.8              63 of 360     32.2 / 25.9 (+24.5%)  58 of 360    25.6 / 31.9 (-19.7%)
scan enable                 0 of 192       -3.5              28 of 72      63.8 / 52.9 (+20.4%)  26 of 72     47.9 / 61.3 (-21.8%)
scan in                     0 of 192       -1.3              18 of 72      33.6 / 29.3 (+14.5%)  23 of 72     24.2 / 31.3 (-22.8%)
clock-gate enable           0 of 72        -2.1              13 of 72      35.4 / 27.1 (+30.3%)  23 of 72     15.3 / 28.7 (-46.6%)
clock-gate test             0 of 72        -1.6              12 of 72      32.6 / 26.9 (+21.4%)  15 of 72     17.5 / 25.6 (-31.8%)
asynchronous set and reset  0 of 240       -1.2              28 of 144     63.7 / 54.2 (+17.6%)  19 of 144    128.6 / 116.4 (+10.5%)
==========================  =============  ================  ============  ====================  ===========  ======================

The worst comparison of each class, by share of its bound, lies where the
following table gives.

==========================  =====  ====================================  =========  ========  ==========================  ==========
pin class                   kind   pin and edge                          slew (ps)  R (kOhm)  state                       bound (ps)
==========================  =====  ====================================  =========  ========  ==========================  ==========
clock                       delay  ICGx3_ASAP7_75t_R CLK fall            7.07       40.3      ENA1_SE1_CLK1_IQ1           2.35
clock                       slew   DFFHQNx2_ASAP7_75t_R CLK rise         7.07       20        CLK0_D1_IQN1                2.00
data                        delay  DFFHQNx2_ASAP7_75t_R D rise           7.07       80        CLK0_D0_IQN0                2.00
data                        slew   SDFHx2_ASAP7_75t_L D rise             14.1       20        CLK0_SE0_D0_SI0_IQN0        2.00
scan enable                 delay  SDFHx2_ASAP7_75t_L SE fall            14.1       79.6      CLK0_SE1_D0_SI1_IQN1        2.65
scan enable                 slew   SDFHx2_ASAP7_75t_L SE fall            14.1       20        CLK0_SE1_D0_SI1_IQN1        3.06
scan in                     delay  SDFHx2_ASAP7_75t_L SI fall            7.07       80        CLK0_SE1_D0_SI1_IQN1        2.00
scan in                     slew   SDFHx2_ASAP7_75t_L SI rise            7.07       20        CLK0_SE1_D0_SI0_IQN0        2.00
clock-gate enable           delay  ICGx3_ASAP7_75t_R ENA fall            226        80        ENA1_SE0_CLK1_IQ0           2.00
clock-gate enable           slew   ICGx3_ASAP7_75t_R ENA fall            7.07       20        ENA1_SE0_CLK1_IQ0           2.00
clock-gate test             delay  ICGx3_ASAP7_75t_R SE rise             113        80        ENA0_SE0_CLK1_IQ1           2.00
clock-gate test             slew   ICGx3_ASAP7_75t_R SE rise             7.07       20        ENA0_SE0_CLK1_IQ0           2.00
asynchronous set and reset  delay  DFFASRHQNx1_ASAP7_75t_SL SETN fall    14.1       74        CLK0_D0_RESETN0_SETN1_IQN1  2.71
asynchronous set and reset  slew   DFFASRHQNx1_ASAP7_75t_SL RESETN fall  7.07       80        CLK1_D0_RESETN1_SETN1_IQN0  5.82
==========================  =====  ====================================  =========  ========  ==========================  ==========

The linear load comes out late at 50% and fast in slew. Of the 345 delay misses
302 are late, and of the 315 slew misses 291 are fast. 290 of the slew misses
lie at check slews of 56.6 ps or less, and 277 of the delay misses lie behind
the 80 kOhm driver or the resistance that replaces it. The pending rows give
the likely cause as charge that the cell draws late in a slow edge, which the
threshold charge of a fast ideal ramp does not hold. By the rule of section 1.7
every cell is left out of the written tt library with its counts and worst
values (section 14). On the rising CLK of ICGx3_ASAP7_75t_R at 7.07 ps behind
the 41.3 kOhm driver that replaces 80 kOhm, the slew agrees within +3.4% and
+3.6% in the two extreme states, while the delay still reads +12.6% and +29.8%
late.

The 84 unseen targets ran 1704 direct, 1224 driver and 2236 linear transients
in 421.2 core-seconds, with 98.9 s of Python beside them.


8 Timed paths and the tools
===========================

8.1 Timed paths
---------------

A path is a chain of two kit inverters, INVx1_ASAP7_75t_R driving
INVx2_ASAP7_75t_R from the kit's netlist, ending on the measured pin and driven
by a 20 ps ramp. One deck holds the chain onto the transistor netlist and a
second chain onto a linear capacitor of the measured library's rise or fall
capacitance for the edge. All states run, and the gate applies in the state
that holds the written value, where each stage must agree within 5% or 2 ps and
the path within 10%. OpenSTA times the same paths from the kit's inverter
tables with the measured library as the load, and its difference to ngspice is
reported and gates nothing.

The gated paths of the run of f7cb29e are listed per pin class and edge in the
following table. The path delay is that of the transistor chain, the worst
entry is the comparison with the largest share of its bound, and the last
column is OpenSTA's path delay against ngspice's.

==========================  ====  ====  ==============  ==========  =====================================  ===========================
pin class                   edge  pins  path (ps)       gated pass  worst share of bound (ps)              OpenSTA against ngspice (%)
==========================  ====  ====  ==============  ==========  =====================================  ===========================
clock                       rise  6     15.91 to 19.08  6 of 6      path +1.67 of 1.91 (ICGx3 CLK)         +21.0 to +21.4
clock                       fall  6     17.02 to 20.05  6 of 6      path +1.70 of 2.00 (ICGx3 CLK)         +21.2 to +22.0
data                        rise  5     16.22 to 16.42  5 of 5      path +0.50 of 1.62 (DLLx2 D)           +19.6 to +20.2
data                        fall  5     17.32 to 17.54  5 of 5      path +0.48 of 1.73 (DLLx2 D)           +19.8 to +20.4
scan enable                 rise  1     17.33           1 of 1      path +0.90 of 1.73 (SDFHx2 SE)         +19.7
scan enable                 fall  1     18.44           1 of 1      path +0.86 of 1.84 (SDFHx2 SE)         +19.8
scan in                     rise  1     16.28           1 of 1      path +0.49 of 1.63 (SDFHx2 SI)         +20.0
scan in                     fall  1     17.41           1 of 1      path +0.50 of 1.74 (SDFHx2 SI)         +20.3
clock-gate enable           rise  1     15.78           1 of 1      path +0.54 of 1.58 (ICGx3 ENA)         +21.7
clock-gate enable           fall  1     16.92           1 of 1      path +0.50 of 1.69 (ICGx3 ENA)         +21.7
clock-gate test             rise  1     15.90           1 of 1      path +0.37 of 1.59 (ICGx3 SE)          +20.5
clock-gate test             fall  1     16.99           1 of 1      path +0.41 of 1.70 (ICGx3 SE)          +21.1
asynchronous set and reset  rise  2     16.90 to 17.52  2 of 2      path +0.94 of 1.75 (DFFASRHQNx1 SETN)  +18.9 to +19.5
asynchronous set and reset  fall  2     17.97 to 18.55  2 of 2      path +0.96 of 1.85 (DFFASRHQNx1 SETN)  +19.3 to +20.1
==========================  ====  ====  ==============  ==========  =====================================  ===========================

All 34 gated paths pass, the worst at +8.7% against the 10% path bound on the
CLK of ICGx3_ASAP7_75t_R. The linear chain is slower on every gated stage,
because the written value is the greatest over the slews while the pin sees a
single edge. In five states that do not hold the written value, the CLK paths
of ICGx3_ASAP7_75t_R read over 10% slow, as listed in the following table.
These are reported and not gated.

==========================  =================  ========  ===========  ================  =========  ==========
pin and edge                state              quantity  linear (ps)  transistors (ps)  error (%)  bound (ps)
==========================  =================  ========  ===========  ================  =========  ==========
ICGx3_ASAP7_75t_R CLK rise  ENA0_SE0_CLK0_IQ0  path      20.75        18.74             +10.7      1.87
ICGx3_ASAP7_75t_R CLK fall  ENA0_SE0_CLK1_IQ0  path      21.74        19.54             +11.3      1.95
ICGx3_ASAP7_75t_R CLK fall  ENA0_SE1_CLK1_IQ0  path      21.74        19.55             +11.2      1.96
ICGx3_ASAP7_75t_R CLK fall  ENA1_SE0_CLK1_IQ0  path      21.74        19.55             +11.2      1.96
ICGx3_ASAP7_75t_R CLK fall  ENA1_SE1_CLK1_IQ0  path      21.74        19.56             +11.2      1.96
==========================  =================  ========  ===========  ================  =========  ==========

OpenSTA reads each path 18.9% to 22.0% slower than ngspice. The driver tables
are the kit's, so the difference is reported and gates nothing. The 84 path
targets took 134.9 core-seconds.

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


9 Matrix playback
=================

The linear netlist of a state holds, for each pair of ports i and j, a
capacitor of -(C_ij + C_ji) / 2, and from each port to ground the sum of its
row, taken from the charge form. Playback reads the matrix whether or not its
checks passed. Each input is driven through R_d from a 10 mV step, every other
input is held through its own R_d, and the rails and outputs are held by ideal
sources. The transistor netlist is driven in the same way. R_d is 20, 100 and
500 kOhm.

The playback of the 12 tt sample states is listed in the following table. Each
worst entry gives the driven input, R_d, the linear and the transistor value,
and the error against its bound.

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
are below 0.2 aF. Playback took 154.9 core-seconds.


10 Findings
===========

For each corner, cell and input pin, the measured attributes of section 1.6 are
compared with the shipped ones. A pin is a finding where abs(e) exceeds 10% on
any attribute, and its likely cause is the first rule that matches of unit
scale, swapped edge, Miller omission and missing range. The results per corner
are listed in the following table. The kit median is the median of abs(e) over
every compared attribute, and it must be at most 25%.

======  ==========  =================  ==========  ========  =============  ========  ===============================
corner  attributes  median abs(e) (%)  gate (25%)  past 10%  scalars e (%)  findings  causes
======  ==========  =================  ==========  ========  =============  ========  ===============================
tt      119         5.12               met         8         +2.2 to +7.7   5         5 missing range
ff      119         5.00               met         9         +1.9 to +7.7   6         5 missing range, 1 swapped edge
ss      119         4.94               met         10        +2.3 to +7.6   6         5 missing range, 1 swapped edge
======  ==========  =================  ==========  ========  =============  ========  ===============================

The kit median meets its gate at every corner. The findings are listed in the
following table, with the attribute of the largest gap and the state that sets
the measured value. All lie at the low end of a range, and all are measured at
5 ps.

======  ========================  ===  ================  ==========================  ============  =============  =====  =============
corner  cell                      pin  attribute         state                       shipped (fF)  measured (fF)  e (%)  cause
======  ========================  ===  ================  ==========================  ============  =============  =====  =============
tt      DFFHQNx2_ASAP7_75t_R      D    rise range least  CLK1_D0_IQN0                0.4988        0.4378         -12.2  missing range
tt      SDFHx2_ASAP7_75t_L        SE   rise range least  CLK0_SE0_D1_SI1_IQN0        0.8960        0.7494         -16.4  missing range
tt      SDFHx2_ASAP7_75t_L        D    fall range least  CLK0_SE1_D1_SI0_IQN0        0.4785        0.3550         -25.8  missing range
tt      SDFHx2_ASAP7_75t_L        SI   rise range least  CLK0_SE0_D1_SI0_IQN0        0.4722        0.3571         -24.4  missing range
tt      ICGx3_ASAP7_75t_R         ENA  rise range least  ENA0_SE1_CLK0_IQ1           0.3272        0.2500         -23.6  missing range
ff      DFFHQNx2_ASAP7_75t_R      D    rise range least  CLK1_D0_IQN0                0.5621        0.5005         -11.0  missing range
ff      SDFHx2_ASAP7_75t_L        SE   rise range least  CLK0_SE0_D1_SI1_IQN0        0.9960        0.8168         -18.0  missing range
ff      SDFHx2_ASAP7_75t_L        D    fall range least  CLK0_SE1_D1_SI0_IQN0        0.5445        0.3890         -28.6  missing range
ff      SDFHx2_ASAP7_75t_L        SI   fall range least  CLK0_SE0_D0_SI1_IQN0        0.5494        0.3954         -28.0  missing range
ff      ICGx3_ASAP7_75t_R         ENA  rise range least  ENA0_SE1_CLK0_IQ1           0.3807        0.2731         -28.3  missing range
ff      ICGx3_ASAP7_75t_R         CLK  fall range least  ENA0_SE0_CLK1_IQ0           1.6838        1.5097         -10.3  swapped edge
ss      DFFHQNx2_ASAP7_75t_R      D    rise range least  CLK1_D0_IQN0                0.4507        0.3958         -12.2  missing range
ss      SDFHx2_ASAP7_75t_L        SE   rise range least  CLK0_SE0_D1_SI1_IQN1        0.8272        0.7030         -15.0  missing range
ss      SDFHx2_ASAP7_75t_L        D    fall range least  CLK0_SE1_D1_SI0_IQN0        0.4275        0.3349         -21.7  missing range
ss      SDFHx2_ASAP7_75t_L        SI   rise range least  CLK0_SE0_D1_SI0_IQN0        0.4322        0.3334         -22.9  missing range
ss      ICGx3_ASAP7_75t_R         ENA  rise range least  ENA0_SE1_CLK0_IQ1           0.2926        0.2326         -20.5  missing range
ss      DFFASRHQNx1_ASAP7_75t_SL  D    rise range least  CLK1_D0_RESETN1_SETN0_IQN0  0.5051        0.4534         -10.2  swapped edge
======  ========================  ===  ================  ==========================  ============  =============  =====  =============

The histograms of each pin class are in the reports *Findings at tt*, *Findings
at ff* and *Findings at ss*, section 4. No compared attribute lies more than
10% above the shipped value at any corner.

Every missing-range pin has its least value in a masked state, one in which the
pin cannot reach the stored bit. A state masks a pin where the scan multiplexer
or the enable gate ignores it (D with SE high, SI with SE low, SE with D equal
to SI, ENA with SE high), where CLK is high on a flop or the ICG's latch is
closed, or where an asynchronous pin is asserted. The following table gives,
for the tt findings, the least value over the states that do not mask the pin
and its error against the shipped least.

===========================  ====================  ============  =============  ====================  ====================  =====
pin and edge                 least state           masked by     masked states  least elsewhere (fF)  state                 e (%)
===========================  ====================  ============  =============  ====================  ====================  =====
DFFHQNx2_ASAP7_75t_R D rise  CLK1_D0_IQN0          CLK high      2 of 4         0.4697                CLK0_D0_IQN0          -5.8
SDFHx2_ASAP7_75t_L SE rise   CLK0_SE0_D1_SI1_IQN0  not selected  12 of 16       0.7504                CLK0_SE0_D1_SI0_IQN0  -16.3
SDFHx2_ASAP7_75t_L D fall    CLK0_SE1_D1_SI0_IQN0  not selected  12 of 16       0.4689                CLK0_SE0_D1_SI1_IQN1  -2.0
SDFHx2_ASAP7_75t_L SI rise   CLK0_SE0_D1_SI0_IQN0  not selected  12 of 16       0.4581                CLK0_SE1_D1_SI0_IQN1  -3.0
ICGx3_ASAP7_75t_R ENA rise   ENA0_SE1_CLK0_IQ1     not selected  5 of 6         0.3070                ENA0_SE0_CLK0_IQ0     -6.2
===========================  ====================  ============  =============  ====================  ====================  =====

Without the masked states, the low ends of D of DFFHQNx2_ASAP7_75t_R, D and SI
of SDFHx2_ASAP7_75t_L and ENA of ICGx3_ASAP7_75t_R lie within 6.2% of the
shipped ones at tt, and within 8.2% at ff and ss. SE of SDFHx2_ASAP7_75t_L
stays 14.8% to 17.9% low in the states where it selects. The two swapped-edge
findings lie 0.34 and 0.24 percentage points past the bound, and the one on D
of DFFASRHQNx1_ASAP7_75t_SL at ss also has its least value in a masked state
(-1.5% without them). The classifier has no rule for masked states, so these
pins are named missing range. The cause is not on the pending list (the atterm
design review, R-15).


11 Peer comparison
==================

CharLib 1.0.0 was run outside CI on the six cells at tt in an environment of
its own, with the kit's model card and the netlists that atterm simulates. It
wrote a capacitance for none of the 17 pins. Its README asks for a PySpice fork
that cannot be reached, and with PySpice 1.5 from PyPI each pin run stopped
with PySpice's error that the ngspice command ``run`` failed. The report
*CharLib peer comparison at tt* therefore compares CharLib's own decks, run
again by ngspice in batch mode and reduced by CharLib's own fit, with the
diagonal of atterm's AC matrix and with the written and shipped values. Its
sections 1 and 2 give these results. CharLib's deck has no operating point for
the two pins of DLLx2_ASAP7_75t_R. On the other 15 pins the replayed value lies
0.7 aF to 10.9 aF below atterm's AC diagonal in the state with every input low,
23.3% to 34.7% below atterm's ``capacitance`` and 20.4% to 31.1% below the
shipped one. It lies inside atterm's ranges on 8 pins and below them on 7. The
comparison gates nothing and stands on the pending list as
``miss:peer_charlib``. The report was written again from the measured library
of the run of f7cb29e, with the CharLib runs unchanged.

The cost of one measured capacitance on one thread is given in the following
table. The atterm figure is the ngspice CPU of the free-case transients of the
tt states at the time of the CharLib run (688.3 s over 1988 capacitances, each
state at seven slews). The CharLib figures were measured on the same machine
with one ngspice at a time.

==================================================  ======================
measure                                             core-seconds per value
==================================================  ======================
atterm, ngspice of the threshold-charge runs        0.346
CharLib, whole process, 17 pins over 15 values      2.257
CharLib, whole process, the 15 pins with a value    1.545
CharLib's decks, ngspice alone, 15 pins             0.226
==================================================  ======================

atterm thus spends about 1.5 times the ngspice time of CharLib's bare AC sweep
per capacitance, and gives each value at seven slews in every static state.


12 Sign-off
===========

The verdicts of the signoff run are listed in the following table. signoff
reads the written libraries, which hold no cell, and the measured ones in its
rebuilt check. Its last line was ``SIGNOFF OPEN atterm (not signed off): 3
passed; open: logic, liberty, arcs; not applicable: reference, spec, goals``.

=============  =======  ============  =======  ==========================================================================
check          verdict  items passed  seconds  result
=============  =======  ============  =======  ==========================================================================
``lock``       pass     2 of 2        0.0      no locked file missing or changed
``logic``      open     0 of 1        0.0      no cell to simulate (``atterm:logic``)
``liberty``    open     9 of 30       0.1      Yosys reads the three written libraries and their conditions agree.
                                               OpenSTA finds no cell in them (``atterm:liberty:CORNER/opensta``), and
                                               the 18 cell and corner presence items fail (``atterm:liberty:*/CORNER/present``)
``arcs``       open     0 of 1        0.0      no capacitance to simulate (``atterm:arcs``)
``reference``  n/a      none          2.0      the kit ships none of its cells at the three corners
``spec``       n/a      none          0.0      the configuration has no spec row
``rebuilt``    pass     6 of 6        0.0      both libraries of each corner equal the committed ones
``goals``      n/a      none          0.0      no goal has a bound
``faults``     pass     4 of 4        155.7    each planted fault is caught
=============  =======  ============  =======  ==========================================================================

Each open item stands on the pending list with its reason, and each follows
from the empty written libraries. The planted faults are listed in the
following table. Each is a patch that signoff applies to a copy of the project,
and the times are the spans of its logs from the patch to the check.

.. list-table::
   :header-rows: 1
   :widths: 16 26 22 30 6

   * - fault
     - what the patch does
     - build
     - caught by
     - time (s)
   * - ``matrix_transposed``
     - writes column j of the matrix into row i
     - none
     - ``tests/test_cases.py::test_non_reciprocal`` fails
     - 2.6
   * - ``clk_length_doubled``
     - doubles L of NM0 and NM13 of DFFHQNx2_ASAP7_75t_R, the transistors
       behind ``PM_DFFHQNx2_ASAP7_75t_R%CLK``
     - ``make -j3 cell-lib CELL=DFFHQNx2_ASAP7_75t_R CORNER=tt``
     - the rebuilt check of the measured tt library, where 5 entries differ
       (CLK ``capacitance`` 0.500251 against 0.577201 fF)
     - 40.5
   * - ``range_swapped``
     - exchanges the least and the greatest of every range
     - ``make lib``
     - the rebuilt check of the measured tt library, where 34 entries differ
     - 109.4
   * - ``range_swapped_test``
     - the same patch
     - none
     - ``tests/test_liberty.py::test_range_over_states_and_slews`` fails
     - 2.9

The two builds ran side by side. The ``clk_length_doubled`` build reruns the 8
state targets of DFFHQNx2_ASAP7_75t_R at tt, which took 23.8 core-seconds in
the run of f7cb29e, and took 35.4 s of wall time on 3 jobs. The
``range_swapped`` build remakes the Liberty of all cells and the merges without
a simulation and took 104.1 s on one job. Their core-seconds were not recorded.
Each build's wall time times its jobs, with the spans of the checks added,
bounds the four entries at about 226 core-seconds, 3.8 core-minutes, against
the budget of 5 core-minutes.


13 CI time and budgets
======================

The proof targets of the run of f7cb29e are listed in the following table with
their ngspice core-seconds and the sum of their wall times.

===================  ========  =======  ========  ==========
target               corners   targets  core-s    wall s
===================  ========  =======  ========  ==========
matrix sample        all       24       601.1     640.1
matrix playback      tt        12       154.9     161.4
points between       tt        84       421.2     549.0
timed paths          tt        84       134.9     162.7
findings             all       3        none      not timed
OpenSTA and Yosys    tt        3        none      not timed
===================  ========  =======  ========  ==========

``make matrix-sample`` and ``make proof`` took 3 min 34 s of wall time and 1673
s of user and system time together, for 1312 ngspice core-seconds. With the
state targets, the run used 2703 ngspice core-seconds and 3598 s of user and
system time. By corner the ngspice time was 24.6 core-minutes at tt, where
every check of section 1.7 runs, and 10.2 and 10.3 core-minutes at ff and ss.
The Python side is not split by corner. At the run's ratio of 1.33 between all
CPU time and ngspice time, tt comes to about 33 core-minutes.

``.ci/run`` installs what it needs and runs ``make check``, which builds all
steps of the run and then runs pytest and signoff. The following table gives
the time of each step in the run of f7cb29e on 8 cores and an estimate for 2
cores. The estimate divides the CPU time by two, which assumes both cores busy
throughout.

==============================  ====================================  =================================
step                            8 cores                               2 cores, estimated
==============================  ====================================  =================================
all state targets               4 min 9 s, 1924 CPU-s                 16.0 min
matrix sample and proof         3 min 34 s, 1673 CPU-s                13.9 min
Liberty and merges              not timed (104 s on one job in the    up to 1.7 min
                                ``range_swapped`` build)
pytest                          not timed                             not estimated
signoff                         2 min 38 s in the signoff run         about 3 min
set-up of the virtual           not timed                             not estimated
environment
total                           10 min 21 s without pytest and        about 35 min without pytest and
                                set-up                                set-up
==============================  ====================================  =================================

The 2-core estimate leaves 25 minutes of the 60-minute budget for pytest and
the set-up. pytest runs in one process. Its transistor-level cases include
``tests/test_cells_tt.py``, which writes the 84 states at tt by their preambles
alone, less work than the 457 core-seconds that the tt state targets took with
their measurement decks. The budgets of the architecture, section 14, stand
against the run as follows.

==========================================  ======================  ==================================================================
item                                        budget                  run of f7cb29e
==========================================  ======================  ==================================================================
model loads per deck                        1                       1 in each deck
ngspice threads per run                     1                       ngspice CPU time at most 0.88 of the wall time of a state target
                                                                    and 0.96 of a matrix target
one corner of the sample, CI set            30 core-minutes         tt 24.6 ngspice core-minutes, about 33 with Python, ff 10.2 and
                                                                    ss 10.3 ngspice core-minutes
fault builds, all together                  5 core-minutes          at most about 3.8 core-minutes (section 12)
``.ci/run`` on an 8-core machine            20 minutes              10 min 21 s without pytest and set-up
``.ci/run`` on a 2-core machine             60 minutes              not run, estimated at about 35 minutes without pytest and set-up
``make matrices``, every state, 8 cores     40 minutes              not run
peak memory of one worker                   2 GB                    not recorded
committed Liberty sample                    100 kB per corner       1054 to 1063 bytes written, 9364 to 9370 bytes measured
==========================================  ======================  ==================================================================

The unseen-point and timed-path gates at ff and ss would add to this
(``unbuilt:gates_ff_ss``). Scaled from their tt targets by wall time, they
would take about 18 and 5 more core-minutes for the two corners.


14 Left out and open
====================

The pending list holds 51 rows after the run of f7cb29e, and no release is cut
while it holds one. The CI step that fails on accuracy gates looks for
``gate:`` and ``miss:`` rows of the kit median, the unseen points and the timed
paths, and finds none, because every gate miss stands as a ``left_out`` row.
pytest runs the unseen-point gate of each listed cell and corner as a strict
expected failure, so a cell that starts to pass while listed fails pytest.

Every cell is left out of the written tt library, because its unseen-point gate
misses. The rows give the counts and worst values of the following table, each
worst value taken by its share of the bound.

========================  ===========  ============================================  ==========================================
cell                      misses       worst delay, linear / transistors             worst slew, linear / transistors
========================  ===========  ============================================  ==========================================
DFFHQNx2_ASAP7_75t_R      84 of 384    CLK rise, 113 ps, 80 kOhm, 37.1 / 27.9 ps     CLK rise, 7.07 ps, 20 kOhm, 18.2 / 30.3 ps
SDFHx2_ASAP7_75t_L        184 of 1344  SE fall, 14.1 ps, 79.6 kOhm, 63.8 / 52.9 ps   CLK rise, 7.07 ps, 20 kOhm, 19.7 / 28.5 ps
DHLx1_ASAP7_75t_SL        57 of 360    CLK fall, 7.07 ps, 80 kOhm, 29.7 / 22.2 ps    CLK fall, 7.07 ps, 20 kOhm, 21.2 / 30.7 ps
DLLx2_ASAP7_75t_R         96 of 360    CLK rise, 113 ps, 80 kOhm, 37.3 / 28.1 ps     CLK rise, 7.07 ps, 20 kOhm, 18.6 / 29.6 ps
ICGx3_ASAP7_75t_R         133 of 648   CLK fall, 7.07 ps, 40.3 kOhm, 63.7 / 46.9 ps  ENA fall, 7.07 ps, 20 kOhm, 15.3 / 28.7 ps
DFFASRHQNx1_ASAP7_75t_SL  106 of 1056  CLK fall, 7.07 ps, 80 kOhm, 29.3 / 21.8 ps    CLK fall, 7.07 ps, 20 kOhm, 20.6 / 30.5 ps
========================  ===========  ============================================  ==========================================

Every cell is also left out at ff and ss, because the unseen-point and
timed-path gates have not run there. The other rows are the following.

- ``unbuilt:gates_ff_ss``, the unseen-point and timed-path gates at ff and ss.
- ``unbuilt:wiring_share``, the wiring share from the transistor-only netlist.
- ``unbuilt:field_solver``, the 2D field solver.
- ``miss:matrix:CELL:CORNER``, 17 rows, the matrix sample of section 5 on every
  cell and corner but ICGx3_ASAP7_75t_R at ff.
- ``miss:playback:DHLx1_ASAP7_75t_SL`` and
  ``miss:playback:DFFASRHQNx1_ASAP7_75t_SL``, section 9.
- ``miss:miller_quiet:CELL:CORNER``, five rows, section 6.
- ``miss:peer_charlib``, section 11.
- Eight rows on signoff's own items, section 12, which follow from the empty
  written libraries.

The timed-path gate and the kit median pass at tt, and the findings stand as
findings rather than misses.


15 The asynchronous flop of the sample
======================================

The platform group names ASYNC_DFFHx1_ASAP7_75t_SL as one of its six cells,
but that cell is in neither the kit's netlists nor its Liberty. atterm reads
cell names from the netlists, so a run that lists it fails and names the cell
and the netlist searched (``asap7sc7p5t_28_SL.sp``). The refusal is held by
``tests/test_netlist.py::test_sample_names_fail_on_the_missing_cell``.
DFFASRHQNx1_ASAP7_75t_SL, the kit's flop with asynchronous set and reset in
the SL flavour, stands in for it.
