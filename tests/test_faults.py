# ------------------------------------------------------------------------------
# test_faults.py      Planted faults on a copy of the package
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def copy_package(folder):
    shutil.copytree(ROOT / "atterm", folder / "atterm",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", folder / "spec")
    return {path: path.read_text() for path in (folder / "atterm").rglob("*")
            if path.is_file()}


def apply(folder, name):
    return subprocess.run(["patch", "-p1", "--batch", "--forward",
                           "-i", str(FAULTS / f"{name}.patch")],
                          cwd=folder, capture_output=True, text=True)


def run_case(folder, test, file="test_cases.py", module="atterm.matrix"):
    env = dict(os.environ, PYTHONPATH=str(folder))
    where = subprocess.run([sys.executable, "-c",
                            f"import {module}; print({module}.__file__)"],
                           cwd=folder, env=env, capture_output=True, text=True)
    assert Path(where.stdout.strip()).is_relative_to(folder), where.stdout + where.stderr
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           f"{ROOT / 'tests' / file}::{test}"],
                          cwd=folder, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_every_patch_is_marked_deliberate(patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    assert text.index("Deliberate test bug") < text.index("--- a/")


# ------------------------------------------------------------------------------
# matrix_transposed
# ------------------------------------------------------------------------------
def test_matrix_transposed_applies_and_changes_a_line(tmp_path):
    before = copy_package(tmp_path)
    result = apply(tmp_path, "matrix_transposed")
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [path for path, text in before.items() if path.read_text() != text]
    assert changed == [tmp_path / "atterm" / "matrix.py"]
    old = before[changed[0]].splitlines()
    new = changed[0].read_text().splitlines()
    assert len(old) == len(new)
    assert sum(a != b for a, b in zip(old, new)) >= 1
    assert (ROOT / "atterm" / "matrix.py").read_text() == before[changed[0]]


def test_matrix_transposed_fails_the_non_reciprocal_case(tmp_path):
    clean = tmp_path / "clean"
    faulty = tmp_path / "faulty"
    copy_package(clean)
    copy_package(faulty)
    assert apply(faulty, "matrix_transposed").returncode == 0

    result = run_case(clean, "test_non_reciprocal")
    assert result.returncode == 0, result.stdout + result.stderr
    result = run_case(faulty, "test_non_reciprocal")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 failed" in result.stdout
    assert "analytic_charge" in result.stdout


# ------------------------------------------------------------------------------
# clk_length_doubled
# ------------------------------------------------------------------------------
CLOCKED = "DFFHQNx2_ASAP7_75t_R"
UNTOUCHED = "DHLx1_ASAP7_75t_SL"

DUMP = """
import json, sys
import atterm.netlist as netlist
cells = {name: netlist.extract(name).text for name in sys.argv[1:]}
print(json.dumps({"module": netlist.__file__, "cells": cells}))
"""


def extracted(folder, *cells):
    env = dict(os.environ, PYTHONPATH=str(folder))
    result = subprocess.run([sys.executable, "-c", DUMP, *cells],
                            cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = json.loads(result.stdout)
    assert Path(found["module"]).is_relative_to(folder), found["module"]
    return {name: text.splitlines() for name, text in found["cells"].items()}


def statements(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def clock_devices(lines, cell):
    # device names whose gate is a device-side port of the CLK PM_ instance
    joined = statements(lines)
    header = next(line for line in joined if line.split()[:2] == [".subckt", cell])
    ports = {port.lower() for port in header.split()[2:]}
    instances = [line.split() for line in joined
                 if line[:1] in ("x", "X") and line.split()[-1] == f"PM_{cell}%CLK"]
    assert len(instances) == 1
    device_side = {node.lower() for node in instances[0][1:-1]} - ports
    return {line.split()[0] for line in joined
            if line.startswith("NM") and line.split()[2].lower() in device_side}


def length(line):
    values = re.findall(r"(?<=\s)L=(\S+)", line)
    assert len(values) == 1, line
    return float(values[0])


def test_clk_length_doubled_applies_to_the_netlist_only(tmp_path):
    before = copy_package(tmp_path)
    result = apply(tmp_path, "clk_length_doubled")
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [path for path, text in before.items() if path.read_text() != text]
    assert changed == [tmp_path / "atterm" / "netlist.py"]
    assert (ROOT / "atterm" / "netlist.py").read_text() == before[changed[0]]


def test_clk_length_doubled_changes_the_clock_devices(tmp_path):
    clean = tmp_path / "clean"
    faulty = tmp_path / "faulty"
    copy_package(clean)
    copy_package(faulty)
    assert apply(faulty, "clk_length_doubled").returncode == 0
    before = extracted(clean, CLOCKED, UNTOUCHED)
    after = extracted(faulty, CLOCKED, UNTOUCHED)

    # only the clock devices, with L doubled
    old, new = before[CLOCKED], after[CLOCKED]
    assert len(old) == len(new)
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(changed) >= 1
    expected = clock_devices(old, CLOCKED)
    assert expected == {"NM0", "NM13"}
    assert {a.split()[0] for a, _ in changed} == expected
    for a, b in changed:
        assert length(b) == pytest.approx(2 * length(a), rel=1e-12)
        assert re.sub(r"L=\S+", "", a) == re.sub(r"L=\S+", "", b)

    assert after[UNTOUCHED] == before[UNTOUCHED]


def test_range_swapped_reverses_every_range(tmp_path):
    before = copy_package(tmp_path)
    result = apply(tmp_path, "range_swapped")
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [path for path, text in before.items() if path.read_text() != text]
    assert changed == [tmp_path / "atterm" / "liberty.py"]
    old = before[changed[0]].splitlines()
    new = [line for line in changed[0].read_text().splitlines() if line not in old]
    assert len(new) == 2
    assert all("least" in line and "_capacitance_range" not in line for line in new)


# ------------------------------------------------------------------------------
# receiver_halves_swapped
# ------------------------------------------------------------------------------
def test_receiver_halves_swapped_changes_one_line(tmp_path):
    before = copy_package(tmp_path)
    result = apply(tmp_path, "receiver_halves_swapped")
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [path for path, text in before.items() if path.read_text() != text]
    assert changed == [tmp_path / "atterm" / "liberty.py"]
    old = before[changed[0]].splitlines()
    new = changed[0].read_text().splitlines()
    assert len(old) == len(new)
    pairs = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(pairs) == 1
    assert pairs[0][0].startswith("RECEIVER_PIECES = ")
    assert pairs[0][1] == 'RECEIVER_PIECES = ((1, "c2_ff"), (2, "c1_ff"))'
    assert (ROOT / "atterm" / "liberty.py").read_text() == before[changed[0]]


def test_receiver_halves_swapped_fails_the_split_test(tmp_path):
    clean = tmp_path / "clean"
    faulty = tmp_path / "faulty"
    copy_package(clean)
    copy_package(faulty)
    assert apply(faulty, "receiver_halves_swapped").returncode == 0

    test = "test_receiver_split_voltage_dependent"
    result = run_case(clean, test, "test_pincap.py", "atterm.liberty")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "1 passed" in result.stdout
    result = run_case(faulty, test, "test_pincap.py", "atterm.liberty")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 failed" in result.stdout
    assert "receiver_capacitance1_rise" in result.stdout
