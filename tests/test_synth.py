# ------------------------------------------------------------------------------
# test_synth.py       Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import sample, synth
from atterm.synth import SynthError

LIBRARY = str(sample.out() / "measured" / "atterm_tt.lib")
OUT = str(sample.out() / "proof" / "synth")

PASSING_LOG = """\
28. Executing EQUIV_STATUS pass.
Found 15 $equiv cells in equiv:
  Of those cells 15 are proven and 0 are unproven.
  Equivalence successfully proven!

End of script. Logfile hash: 0, time: 1.00s
"""

FAILING_LOG = """\
28. Executing EQUIV_STATUS pass.
Found 15 $equiv cells in equiv:
  Of those cells 14 are proven and 1 are unproven.
  Unproven $equiv \\pos_q: \\pos_q_gold \\pos_q_gate
ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.
"""

MAPPED = {"DFFHQNx2_ASAP7_75t_R": 5, "DHLx1_ASAP7_75t_SL": 1, "DLLx2_ASAP7_75t_R": 1,
          "ICGx3_ASAP7_75t_R": 1, "DFFASRHQNx1_ASAP7_75t_SL": 1,
          "SDFHx2_ASAP7_75t_L": 1, "INVx1_ASAP7_75t_R": 7}


def run_problems(library, out_folder, **options):
    with pytest.raises(SynthError):
        synth.run(library, out_folder, **options)
    return json.loads((out_folder / "result.json").read_text())


# ------------------------------------------------------------------------------
# Result of make proof
# ------------------------------------------------------------------------------
def test_written_library_maps_and_proves(root):
    out_folder = root / OUT
    result_path = out_folder / "result.json"
    assert result_path.is_file(), f"{result_path} is missing, make proof writes it"
    result = json.loads(result_path.read_text())
    assert result["status"] == "pass", result["problems"]
    assert result["problems"] == []
    assert (root / result["library"]).resolve() == (root / LIBRARY).resolve()

    # the result must be newer than everything it was made from
    made = result_path.stat().st_mtime
    for source in (root / LIBRARY, synth.DESIGN, synth.SCRIPT, root / "atterm" / "synth.py"):
        assert source.stat().st_mtime <= made, f"{source} is newer than {result_path}"

    proof = synth.parse_log((out_folder / "yosys.log").read_text())
    assert synth.check_proof(proof) == []
    assert proof["equiv"] > 0
    counts = synth.cell_counts(out_folder / "mapped.json")
    assert synth.check_cells(counts) == []
    assert counts == result["cells"]


# ------------------------------------------------------------------------------
# The proof can fail
# ------------------------------------------------------------------------------
def test_inverted_latch_enable_fails_the_proof(root, tmp_path):
    text = synth.DESIGN.read_text()
    positive = "    if (latch_en)\n      pos_q = d[1];"
    assert text.count(positive) == 1
    broken = tmp_path / "design.v"
    broken.write_text(text.replace(positive, "    if (!latch_en)\n      pos_q = d[1];"))

    result = run_problems(root / LIBRARY, tmp_path / "out", design=broken, gold=synth.DESIGN)
    proof = result["proof"]
    assert proof["equiv"] and proof["equiv_unproven"] >= 1
    assert not proof["proven"]
    assert any("unproven" in problem for problem in result["problems"])


def test_library_without_the_clock_gate_fails(root, tmp_path):
    text = (root / LIBRARY).read_text()
    start = text.index("  cell (ICGx3_ASAP7_75t_R) {")
    end = text.find("\n  cell (", start + 1)
    end = text.rindex("\n}") if end < 0 else end
    library = tmp_path / "atterm_tt.lib"
    library.write_text(text[:start] + text[end + 1:])
    assert "ICGx3_ASAP7_75t_R" not in library.read_text()

    result = run_problems(library, tmp_path / "out")
    assert result["problems"] == ["ICGx3_ASAP7_75t_R was not inferred"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(SynthError, match="does not exist"):
        synth.run(tmp_path / "atterm_tt.lib", tmp_path / "out")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SynthError, match="matches 0 files"):
        synth.kit_libraries(tmp_path)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def test_passing_log():
    proof = synth.parse_log(PASSING_LOG)
    assert synth.check_proof(proof) == []
    assert (proof["equiv"], proof["equiv_proven"], proof["equiv_unproven"]) == (15, 15, 0)


def test_failing_log():
    problems = synth.check_proof(synth.parse_log(FAILING_LOG))
    assert any("1 of 15" in problem for problem in problems)
    assert any(problem.startswith("ERROR:") for problem in problems)
    assert any("lacks" in problem for problem in problems)


@pytest.mark.parametrize("log", [
    "",
    PASSING_LOG.replace("End of script.", "End of"),
    PASSING_LOG.replace("Equivalence successfully proven!", "Equivalence proven"),
    PASSING_LOG.replace("Found 15 $equiv cells in equiv:", "Found $equiv cells"),
    PASSING_LOG.replace("Found 15", "Found 16"),
    PASSING_LOG.replace("Found 15", "Found 0").replace("cells 15", "cells 0"),
    PASSING_LOG.replace("0 are unproven", "1 are unproven"),
    PASSING_LOG + "ERROR: TCL interpreter returned an error\n",
])
def test_garbled_or_short_log_fails(log):
    assert synth.check_proof(synth.parse_log(log))


def test_garbled_counts_line_fails():
    with pytest.raises(SynthError, match="no cell counts"):
        synth.parse_log(PASSING_LOG.replace("are proven and 0 are unproven.", "proven"))


# ------------------------------------------------------------------------------
# Mapped cells
# ------------------------------------------------------------------------------
def test_every_cell_mapped():
    assert synth.check_cells(MAPPED) == []


@pytest.mark.parametrize("cell", synth.INFERRED)
def test_missing_inferred_cell_fails(cell):
    counts = {name: count for name, count in MAPPED.items() if name != cell}
    assert synth.check_cells(counts) == [f"{cell} was not inferred"]


@pytest.mark.parametrize("count", [0, 2])
def test_scan_flop_not_once_fails(count):
    counts = dict(MAPPED, SDFHx2_ASAP7_75t_L=count)
    assert synth.check_cells(counts) == [f"SDFHx2_ASAP7_75t_L appears {count} times, not once"]


def test_unmapped_cell_fails():
    counts = dict(MAPPED)
    counts["$_DFF_P_"] = 1
    assert synth.check_cells(counts) == ["$_DFF_P_ is left unmapped"]


def test_netlist_without_top_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {"other": {"cells": {}}}}))
    with pytest.raises(SynthError, match="no module seq_sample"):
        synth.cell_counts(path)
