# atterm

atterm measures the terminal capacitance of ASAP7 sequential cells with ngspice on the kit's extracted transistor netlists and writes it as Liberty. Each static state of a cell is written by a preamble transient, and from that state the tool solves the terminal capacitance matrix by charge, energy and AC, and the Liberty pin capacitance by threshold charge at every slew of the cell's own input index. The written values are compared with the kit's shipped Liberty.

## 1 Commands

The two commands below set up a fresh machine. The first runs the main job, and the second runs every test, the build, signoff and the pending list.

| command | what it does |
|---|---|
| `make -j$(nproc) lib` | creates `.venv`, characterizes every state of the six sample cells at tt, ff and ss, and writes the measured and the written library of each corner |
| `make check` | creates `.venv`, builds the libraries, the matrix sample and the checks (`make proof`: points between the index, receiver playback, timed paths, OpenSTA and findings at every corner, matrix playback and Yosys at tt), runs pytest and `signoff run signoff/atterm.toml`, prints `signoff/pending`, and ends with a line `ci: N passed, N failed` |

Every input pin carries its range of capacitance over states and slews and a CCS `receiver_capacitance` group, whose two pieces split the threshold charge at the input threshold. A pin and edge whose receiver model misses its playback is written without those tables and is listed on `signoff/pending` as `left_out:receiver:CELL:PIN:EDGE:CORNER`.

The points between the index, the receiver playback and the timed paths run at tt, ff and ss, so a cell is written at each corner on the same terms.

Each corner has two libraries. `build/measured/atterm_CORNER.lib` holds every characterized cell, and the project's own checks read it. `build/lib/atterm_CORNER.lib` is the written library: it leaves out every cell that `signoff/pending` lists as `left_out:CELL:CORNER`, because its model misses an accuracy gate or the gate has not run at that corner. Both are committed under `lib/` as samples.

`make matrices` solves the matrix at every state, outside CI, `make sweeps` sweeps each matrix state whose 100 MHz and 1 GHz AC forms disagree from 1 MHz to 10 GHz and names the pole behind the worst element in `reports/matrix_sweep.md`, `make field` solves the cross-section cases of `tests/cases/field` with the 2D field solver (`atterm field CASE.toml --out FILE.csv` for one case) and writes `reports/field_cases.md`, `make wiring` measures every input pin at tt on the transistor-only `.cdl` netlist against the `.sp` one in `reports/wiring_tt.md`, `make energy-repeat` repeats the positive energy-form elements of `tests/cases/energy_repeat.toml` at other ramps and a finer step in `reports/energy_repeat.md`, `atterm hold-scan CELL STATE --corner C --folder DIR --element ROW COL --out FILE` holds each transistor node of a state at its DC voltage in turn and ranks the nodes by the asymmetry and frequency difference of the element that they carry, and `make reports` writes the short reports under `reports/`. One state of one cell is run by `atterm state CELL STATE --corner tt --folder DIR`, and `atterm states CELL` lists the states.

## 2 Tools

The kit is read where it lies under `$PDK_ROOT/asap7` and the shipped Liberty under `$FLOW_HOME/platforms/asap7/lib/NLDM`. The following tools are used from the machine and are not installed by the project.

| tool | use |
|---|---|
| ngspice | every simulation, with BSIM-CMG loaded through OSDI |
| OpenSTA (`sta`), Yosys | read the libraries in signoff's liberty check and in the project's load check, timed paths and mapping proof |
| signoff | the project's sign-off: `signoff run signoff/atterm.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending` |

The Python packages are installed into `.venv` from `pyproject.toml`. They are numpy (waveform integration), liberty-parser (reading the shipped Liberty), Jinja2 (SPICE deck templates), matplotlib (histograms of the findings), scikit-fem (the field solver's finite elements), gmsh (its cross-section meshes, whose round conductors are curved boundaries) and pytest. The gmsh wheel links the system's GL and X libraries, which `.ci/run` installs with apt where they are missing.

`make peer` runs two peer comparisons outside CI and writes `reports/peer_charlib.md` and `reports/peer_lctime.md`. CharLib 1.0.0 is installed from PyPI into a virtual environment of its own, `build/peer/venv`, because it pins numpy below 2 and liberty-parser 0.0.16. Its README asks for a PySpice fork from a git repository, which cannot be reached here, so PySpice 1.4.2 from PyPI is installed in its place. PySpice 1.5 and 1.4.3 take any line other than a warning that ngspice writes to standard error as a failed command, ngspice's notes on gmin stepping included, and stop every pin run with `NgSpiceCommandError`. PySpice 1.4.2 logs those lines and checks none of them, so the report holds each CharLib value against CharLib's own deck run again in batch mode. lctime was tried once in a virtual environment of its own, `build/peer/lctime-venv`, and the outcome of its install is kept in `reports/peer_lctime_install.txt`, which make remakes only where it is missing, so that a refused package is not asked for again. The package index refused lctime, so its report gives the install command and its error in place of values.

## 3 Layout

| path | holds |
|---|---|
| `atterm/` | the package and the `atterm` command |
| `atterm/decks/` | SPICE deck templates |
| `atterm/families.toml` | cell families, pin roles, state groups and storage nodes |
| `atterm/method.toml` | method constants; each target depends on the tables it reads, kept as `build/method/TABLE.json` |
| `spec/limits.toml` | the specification's bounds (locked) |
| `signoff/` | signoff configuration, locked limits and the pending list |
| `lib/`, `reports/` | committed Liberty samples and short reports |
| `sta/`, `synth/`, `mk/` | Tcl for OpenSTA, the design and script for Yosys, make fragments of the checks |
| `tests/cases/`, `tests/faults/` | own test networks, deliberate test bugs |
| `doc/` | datasheet and design review table |

`signoff/pending` is the one list of what is not met or not built. No release is cut while it holds a row.
