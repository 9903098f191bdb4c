# ------------------------------------------------------------------------------
# test_sets.py        Cell lists of the sets, their outputs and code digests
# ------------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys

import pytest
from liberty.parser import parse_liberty

from atterm import cells, liberty, pincap, sample

FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DLLx2_ASAP7_75t_R"


# ------------------------------------------------------------------------------
# Cell lists
# ------------------------------------------------------------------------------
def test_committed_sets(root):
    everything = sample.set_cells("sample", root / "sets")
    assert list(everything) == ["tt", "ff", "ss"]
    assert all(len(names) == 6 for names in everything.values())
    ci = sample.set_cells("ci", root / "sets")
    assert ci["tt"] == everything["tt"]
    assert ci["ff"] == ci["ss"] == [FLOP, "DFFASRHQNx1_ASAP7_75t_SL"]
    drop = sample.set_cells("drop", root / "sets")
    assert list(drop) == ["tt"] and len(drop["tt"]) == 99
    assert set(everything["tt"]) <= set(drop["tt"])


@pytest.mark.parametrize("name", ["sample", "drop"])
def test_signoff_configuration_names_the_cells_of_its_set(root, name):
    import tomllib
    config = tomllib.loads((root / "signoff" / f"{name}.toml").read_text())
    listed = sample.set_cells(name, root / "sets")
    assert [corner["name"] for corner in config["corner"]] == list(listed)
    for corner in config["corner"]:
        assert corner["lib"] == [f"build/{name}/lib/atterm_{corner['name']}.lib"]
        assert sorted(config["library"]["cells"]) == sorted(listed[corner["name"]])


def test_corner_on_several_lines(tmp_path):
    sample.set_path("a", tmp_path).write_text(
        "# corner  cells\ntt A_x1 B_x2  # first\n\ntt C_x1\nss A_x1\n")
    assert sample.set_cells("a", tmp_path) == {"tt": ["A_x1", "B_x2", "C_x1"], "ss": ["A_x1"]}
    with pytest.raises(sample.SampleError, match="set a lists no cell at ff"):
        sample.cells("ff", "a", tmp_path)


@pytest.mark.parametrize("text, match", [
    (None, "cell list missing"),
    ("nokit A_x1\n", "'nokit' is not one of tt, ff, ss"),
    ("tt\n", "corner tt without a cell"),
    ("tt A_x1\ntt A_x1\n", "A_x1 listed twice at tt"),
    ("tt A_x1 A_x1\n", "A_x1 listed twice at tt"),
])
def test_missing_or_garbled_set_fails(tmp_path, text, match):
    if text is not None:
        sample.set_path("a", tmp_path).write_text(text)
    with pytest.raises(sample.SampleError, match=match):
        sample.set_cells("a", tmp_path)


def test_set_is_chosen_by_the_environment(monkeypatch):
    monkeypatch.delenv("ATTERM_SET", raising=False)
    assert sample.set_name() == "ci"
    assert str(sample.out()) == os.path.join("build", "ci")
    monkeypatch.setenv("ATTERM_SET", "sample")
    assert str(sample.reports()) == os.path.join("reports", "sample")


# ------------------------------------------------------------------------------
# Two sets in one tree
# ------------------------------------------------------------------------------
def write_stub_results(tree, cell):
    slews = pincap.index_slews(cell, "tt")
    for state in cells.states(cell):
        curves = []
        for pin, level in state.levels.items():
            free = [0.4 + 0.001 * number for number in range(len(slews))]
            curves.append({"pin": pin, "edge": "rise" if level == 0 else "fall",
                           "slews_ps": slews, "c_free_ff": free,
                           "c1_ff": [0.9 * value for value in free],
                           "c2_ff": [1.1 * value for value in free]})
        path = liberty.result_path(tree / "build" / "runs", "tt", cell, state.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({
            "cell": cell, "corner": "tt", "state": state.name, "levels": state.levels,
            "variables": state.variables, "outputs": state.outputs, "vdd": 0.7,
            "temp": 25.0, "load_ff": 1.44, "slews_ps": slews, "output_levels_v": {},
            "pincap": curves, "run": {}}))


def make(tree, *targets, dry=False):
    """make's output, the notes of the digests and method tables on standard
    error included."""
    command = ["make", "--no-print-directory", f"PYTHON={sys.executable}"]
    command += (["-n"] if dry else []) + list(targets)
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(command)}:\n{done.stdout}\n{done.stderr}"
    return done.stdout + done.stderr


@pytest.fixture(scope="module")
def tree(root, tmp_path_factory):
    """A copy of the job control and package with two sets, a and b, and stub
    state results, so that no simulation runs. The tests below share it and
    run in file order, the one that changes code last."""
    tmp_path = tmp_path_factory.mktemp("tree")
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(root / name, tmp_path / name)
    for name in ("mk", "atterm", "spec", "sta", "synth"):
        shutil.copytree(root / name, tmp_path / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "installed").touch()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    (tmp_path / "sets").mkdir()
    sample.set_path("a", tmp_path / "sets").write_text(f"tt {FLOP}\n")
    sample.set_path("b", tmp_path / "sets").write_text(f"tt {LATCH}\n")
    # reading the Makefile writes the digests and the method tables
    make(tmp_path, "SET=a", "build/digest/state.sha")
    for name in ("digest/state.sha", "digest/cell.sha", "method/spice.json",
                 "method/states.json", "method/pincap.json"):
        assert (tmp_path / "build" / name).is_file(), name
    for cell in (FLOP, LATCH):
        write_stub_results(tmp_path, cell)
    return tmp_path


def library_cells(path):
    return [str(group.args[0]) for group in parse_liberty(path.read_text()).get_groups("cell")]


def test_state_lists_are_read_in_one_call_and_a_failure_stops_make(tree):
    listed = (tree / "build" / "states" / "a.mk").read_text().splitlines()
    assert listed == [f"STATES_{FLOP} := " + " ".join(s.name for s in cells.states(FLOP))]
    sample.set_path("nocell", tree / "sets").write_text("tt NOSUCHCELLx1_ASAP7_75t_R\n")
    command = ["make", "--no-print-directory", f"PYTHON={sys.executable}", "-n", "SET=nocell",
               "states-built"]
    done = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    sample.set_path("nocell", tree / "sets").unlink()
    assert done.returncode != 0
    assert "atterm states failed for set nocell" in done.stderr
    assert "NOSUCHCELLx1_ASAP7_75t_R" in done.stderr


def test_two_sets_in_one_tree_keep_their_own_libraries(tree):
    make(tree, "SET=a", "libraries-built")
    make(tree, "SET=b", "libraries-built")
    make(tree, "SET=a", "libraries-built")
    for name, cell in (("a", FLOP), ("b", LATCH)):
        for kind in ("lib", "measured"):
            assert library_cells(tree / "build" / name / kind / "atterm_tt.lib") == [cell]
    # the cell's own Liberty serves every set
    assert sorted(path.name for path in (tree / "build" / "cells" / "tt").iterdir()) == \
        [f"{FLOP}.lib", f"{LATCH}.lib"]
    assert "Nothing to be done" in make(tree, "SET=a", "libraries-built") or \
        "merge" not in make(tree, "SET=a", "libraries-built", dry=True)


def test_gates_and_proof_of_a_set_hold_their_targets(tree):
    # the fragments under mk/ fill GATES and PROOF after the Makefile's own
    # rules are read, so both lists must reach their targets
    gates = make(tree, "SET=a", "gates-built", dry=True)
    for command in ("atterm.cli unseen ", "atterm.cli unseen-cell ", "atterm.cli paths ",
                    "atterm.cli findings ", "atterm.cli sta-load "):
        assert command in gates, command
    proof = make(tree, "SET=a", "proof-built", dry=True)
    for command in ("atterm.cli matrix ", "atterm.cli playback ", "atterm.cli synth "):
        assert command in proof, command


def test_set_list_is_a_prerequisite_of_its_libraries(tree):
    make(tree, "SET=a", "libraries-built")
    listed = sample.set_path("a", tree / "sets")
    listed.write_text(f"tt {FLOP} {LATCH}\n")
    make(tree, "SET=a", "libraries-built")
    assert library_cells(tree / "build" / "a" / "lib" / "atterm_tt.lib") == [FLOP, LATCH]
    listed.write_text(f"tt {FLOP}\n")
    make(tree, "SET=a", "libraries-built")
    assert library_cells(tree / "build" / "a" / "lib" / "atterm_tt.lib") == [FLOP]


# ------------------------------------------------------------------------------
# Code digests
# ------------------------------------------------------------------------------
def test_changed_digest_remakes_its_targets_and_an_unchanged_one_does_not(tree):
    make(tree, "SET=a", "libraries-built")
    cell_lib = tree / "build" / "cells" / "tt" / f"{FLOP}.lib"
    digest = tree / "build" / "digest" / "cell.sha"
    built, written = cell_lib.stat().st_mtime_ns, digest.stat().st_mtime_ns

    # touched but unchanged code: the digest keeps its time, nothing is remade
    os.utime(tree / "atterm" / "liberty.py")
    make(tree, "SET=a", "libraries-built")
    assert digest.stat().st_mtime_ns == written
    assert cell_lib.stat().st_mtime_ns == built

    # changed stage code: its digest changes and its targets are remade
    with open(tree / "atterm" / "liberty.py", "a") as handle:
        handle.write("\n# changed\n")
    make(tree, "SET=a", "libraries-built")
    assert digest.stat().st_mtime_ns > written
    assert cell_lib.stat().st_mtime_ns > built

    # an edit of method.toml that leaves the tables alone remakes nothing,
    # under -j too
    with open(tree / "atterm" / "method.toml", "a") as handle:
        handle.write("\n# changed\n")
    assert "atterm.cli" not in make(tree, "-j4", "SET=a", "libraries-built")
    assert cell_lib.stat().st_mtime_ns > built

    # the states depend on their own digest, not on the cell stage's
    assert "atterm.cli state " not in make(tree, "SET=a", "libraries-built", dry=True)
    with open(tree / "atterm" / "pincap.py", "a") as handle:
        handle.write("\n# changed\n")
    plan = make(tree, "SET=a", "build/digest/state.sha")
    assert "digest state changed" in plan
    assert make(tree, "SET=a", "libraries-built", dry=True).count("atterm.cli state ") == \
        len(cells.states(FLOP))
