# atterm

atterm measures the terminal capacitance of ASAP7 sequential cells with ngspice on the kit's extracted transistor netlists and writes it as Liberty. Each static state of a cell is written by a preamble transient, and from that state the tool solves the terminal capacitance matrix by charge, energy and AC, and the Liberty pin capacitance by threshold charge at every slew of the cell's own input index. The written values are compared with the kit's shipped Liberty.

## 1 Commands

The two commands below set up a fresh machine. The first runs the main job, and the second runs every test, the build, signoff and the pending list.

| command | what it does |
|---|---|
| `make -j$(nproc) lib` | creates `.venv` and runs the main job on the sample: characterizes every state of the six sample cells at tt, ff and ss, writes the measured and the written library of each corner, runs every gate of the written library (points between the index, timed paths, kit median) and the OpenSTA load check, judges the gates with pytest, and ends with `signoff run signoff/sample.toml`. Its wall time, CPU time and verdicts go to `reports/sample/main_job.txt` |
| `make check` | creates `.venv`, builds CI's part of the sample with every gate of the written library, the OpenSTA load check and, at tt, the Yosys mapping, the matrix sample and its playback, runs pytest and `signoff run` on `signoff/atterm.toml` and `signoff/corners.toml`, prints `signoff/pending`, and ends with a line `ci: N passed, N failed` |

`.ci/run` installs what it uses, runs `make check`, and ends by printing the CPU time of all its processes beside its wall time, judged against the `[budget]` table of `atterm/method.toml` (90 core-minutes, and 20 minutes of wall on 8 cores), and a closing line that counts the budget as one more step.

signoff is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

### 1.1 Sets

A set is a committed cell list under `sets/`, one line per corner and its cells, and `SET=NAME` selects it (`make -j lib SET=drop`). The lists are given in the following table.

| set | cells |
|---|---|
| `sample` | the six sample cells at tt, ff and ss |
| `ci` | the six cells at tt, and DFFHQNx2_ASAP7_75t_R and DFFASRHQNx1_ASAP7_75t_SL at ff and ss |
| `drop` | every flop, latch and clock gate of the kit's R, L and SL netlists at tt, 99 cells, written by `atterm drop` from the netlists |

The state results under `build/runs/CORNER/CELL/STATE/` and each cell's Liberty under `build/cells/CORNER/` belong to the cell and serve every set. Every merged output of a set lies under `build/SET/` (`lib/`, `measured/`, `findings/`, `proof/`) and `reports/SET/`, with the set's list as a prerequisite, so one set never overwrites another's library, findings or gate summary. Each state target also depends on a digest of its stage's code under `build/digest/` and on the `atterm/method.toml` tables that it reads under `build/method/`. The Makefile refreshes both when it is read and rewrites a file only when its content changes, so a main job resumed after a code change remakes what that code made.

Each corner of a set has two libraries. `build/SET/measured/atterm_CORNER.lib` holds every characterized cell with every receiver table, and the project's own checks read it. `build/SET/lib/atterm_CORNER.lib` is the written library. It leaves out every cell that `signoff/pending` lists as `left_out:CELL:CORNER`, because its model misses an accuracy gate, and it keeps a pin's `receiver_capacitance` tables only where the receiver job's outcome file passes them. CI's libraries are committed under `lib/` as samples.

### 1.2 Jobs outside CI

`make receiver` is the receiver study. In every state of the set it measures the driven characterization (C1 and C2 of the pin driven through the resistor that gives it each index slew), then plays the two-piece model of the ideal-ramp tables, that of the driven tables and one capacitor behind kit inverters and resistors, and compares each with the slowest of every state that measures the pin's edge. It writes one outcome file per corner, `build/SET/receiver/outcome_CORNER.json`, which names the model that holds for each pin and edge, the report *Receiver study at CORNER* as `reports/SET/receiver_CORNER.md`, and its wall and CPU time in `reports/SET/receiver_job.txt`. A pin and edge that no model holds is listed on `signoff/pending` as `left_out:receiver:CELL:PIN:EDGE:CORNER` with both models' worst figures and the run (`atterm receiver rows CELL... --corner C --outcome FILE`). CI never runs it, so CI's written libraries carry no receiver table. `atterm driven --folder DIR` runs the driven characterization on one sample pin with a second deck that takes ngspice's own measures, and writes `reports/driven_sample_pin.md`.

`make matrices` solves the matrix at every state, `make sweeps` sweeps each matrix state whose 100 MHz and 1 GHz AC forms disagree from 1 MHz to 10 GHz and names the pole behind the worst element in `reports/matrix_sweep.md`, `make field` solves the cross-section cases of `tests/cases/field` with the 2D field solver (`atterm field CASE.toml --out FILE.csv` for one case) and writes `reports/field_cases.md`, `make wiring` measures every input pin at tt on the transistor-only `.cdl` netlist against the `.sp` one in `reports/wiring_tt.md`, `make energy-repeat` repeats the positive energy-form elements of `tests/cases/energy_repeat.toml` at other ramps and a finer step in `reports/energy_repeat.md`, `atterm hold-scan CELL STATE --corner C --folder DIR --element ROW COL --out FILE` holds each transistor node of a state at its DC voltage in turn and ranks the nodes by the asymmetry and frequency difference of the element that they carry, and `make reports` writes the short reports of the set under `reports/SET/`. One state of one cell is run by `atterm state CELL STATE --corner tt --folder DIR`, and `atterm states CELL` lists the states. `atterm drop` writes `sets/drop.txt` from the kit netlists. Waveforms are deleted once their figures are in JSON, and `KEEP_RAW=1` keeps them.

## 2 Tools

The kit is read where it lies under `$PDK_ROOT/asap7` and the shipped Liberty under `$FLOW_HOME/platforms/asap7/lib/NLDM`. The following tools are used from the machine and are not installed by the project.

| tool | use |
|---|---|
| ngspice | every simulation, with BSIM-CMG loaded through OSDI |
| OpenSTA (`sta`), Yosys | read the libraries in signoff's liberty check and in the project's load check, timed paths and mapping proof |
| signoff | the project's sign-off, on `signoff/atterm.toml` and `signoff/corners.toml` in CI, on `signoff/sample.toml` in the main job and on `signoff/drop.toml` in the drop's main job. Only a last line of SIGNOFF PASS is signed off |

The Python packages are installed into `.venv` from `pyproject.toml`. They are numpy (waveform integration), liberty-parser (reading the shipped Liberty), Jinja2 (SPICE deck templates), matplotlib (histograms of the findings), scikit-fem (the field solver's finite elements), gmsh (its cross-section meshes, whose round conductors are curved boundaries) and pytest. The gmsh wheel links the system's GL and X libraries, which `.ci/run` installs with apt where they are missing.

`make peer` runs two peer comparisons outside CI and writes `reports/peer_charlib.md` and `reports/peer_lctime.md`. CharLib 1.0.0 is installed from PyPI into a virtual environment of its own, `build/peer/venv`, because it pins numpy below 2 and liberty-parser 0.0.16. Its README asks for a PySpice fork from a git repository, which cannot be reached here, so PySpice 1.4.2 from PyPI is installed in its place. PySpice 1.5 and 1.4.3 take any line other than a warning that ngspice writes to standard error as a failed command, ngspice's notes on gmin stepping included, and stop every pin run with `NgSpiceCommandError`. PySpice 1.4.2 logs those lines and checks none of them, so the report holds each CharLib value against CharLib's own deck run again in batch mode. lctime was tried once in a virtual environment of its own, `build/peer/lctime-venv`, and the outcome of its install is kept in `reports/peer_lctime_install.txt`, which make remakes only where it is missing, so that a refused package is not asked for again. The package index refused lctime, so its report gives the install command and its error in place of values.

## 3 Layout

| path | holds |
|---|---|
| `atterm/` | the package and the `atterm` command |
| `atterm/decks/` | SPICE deck templates |
| `atterm/families.toml` | cell families, pin roles and state groups |
| `atterm/storage.toml` | storage nodes of every cell of the sample and the drop, generated by `python -m atterm.storage sample drop` from the kit netlists |
| `atterm/method.toml` | method constants; each target depends on the tables it reads, kept as `build/method/TABLE.json` |
| `spec/limits.toml` | the specification's bounds (locked) |
| `signoff/` | signoff configurations, locked limits and the pending list |
| `sets/` | the cell list of each set |
| `lib/`, `reports/` | CI's Liberty samples, and short reports, those of a set under `reports/SET/` |
| `sta/`, `synth/`, `mk/` | Tcl for OpenSTA, the design and script for Yosys, make fragments of the checks |
| `tests/cases/`, `tests/faults/` | own test networks, deliberate test bugs |
| `doc/` | datasheet and design review table |

`signoff/pending` is the one list of what is not met or not built. No release is cut while it holds a row.
