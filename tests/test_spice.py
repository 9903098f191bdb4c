# ------------------------------------------------------------------------------
# test_spice.py       Raw file reading and removal
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from atterm import cells, matrix, pincap, spice, state, unseen
from atterm.matrix import MatrixError
from atterm.netlist import extract
from atterm.spice import SpiceError

VARIABLES = "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
ROWS = [[0.0, 0.0], [1e-12, 0.35], [2e-12, 0.7]]


def raw_text(fields=("No. Variables: 2", "No. Points: 3"), variables=VARIABLES):
    head = ["Title: by hand", "Plotname: Transient Analysis", "Flags: real", *fields]
    return ("\n".join(head) + "\n" + variables + "Binary:\n").encode()


def write_raw(path, head):
    path.write_bytes(head + np.array(ROWS).tobytes())
    return path


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
def test_well_formed_header_reads(tmp_path):
    [plot] = spice.read_raw(write_raw(tmp_path / "good.raw", raw_text()))
    assert plot["time"].tolist() == [row[0] for row in ROWS]
    assert plot["v(a)"].tolist() == [row[1] for row in ROWS]
    assert plot["__plotname__"] == "Transient Analysis"


@pytest.mark.parametrize("head", [
    b"not a raw file\n",
    raw_text(fields=("No. Points: 3",)),
    raw_text(fields=("No. Variables: two", "No. Points: 3")),
    raw_text(fields=("No. Variables: 2",)),
    raw_text(variables="Variables:\n\t0\ttime\ttime\n\t1\n"),
    raw_text(variables="Variables:\n\t0\ttime\ttime\n"),
], ids=["no header", "no variable count", "count not a number", "no point count",
        "variable without a name", "fewer variables than counted"])
def test_garbled_header_names_the_file(tmp_path, head):
    path = write_raw(tmp_path / "garbled.raw", head)
    with pytest.raises(SpiceError, match=re.escape(f"{path}: garbled raw file header")):
        spice.read_raw(path)


# ------------------------------------------------------------------------------
# Raw files deleted once their figures are stored
# ------------------------------------------------------------------------------
def raw_names(folder):
    return sorted(path.name for path in folder.iterdir() if path.suffix == ".raw")


@pytest.fixture
def shared(tmp_path):
    """A state folder with the raw files of two stages and a result."""
    for name in ("pc_D_rise_40.raw", "ph_D_rise_40.raw", "ud_D_rise_28.28.raw",
                 "result.json"):
        (tmp_path / name).write_text("x")
    return tmp_path


@pytest.mark.parametrize("keep", [None, "0", "yes"])
def test_own_raw_files_go_and_others_stay(shared, monkeypatch, keep):
    if keep is None:
        monkeypatch.delenv("KEEP_RAW", raising=False)
    else:
        monkeypatch.setenv("KEEP_RAW", keep)
    deleted = spice.discard(shared, ["pc_D_rise_40.raw", "ph_D_rise_40.raw"])
    assert deleted == ["pc_D_rise_40.raw", "ph_D_rise_40.raw"]
    assert raw_names(shared) == ["ud_D_rise_28.28.raw"]
    assert (shared / "result.json").is_file()


def test_keep_raw_keeps_every_file(shared, monkeypatch):
    monkeypatch.setenv("KEEP_RAW", "1")
    assert spice.discard(shared, ["pc_D_rise_40.raw", "ph_D_rise_40.raw"]) == []
    assert raw_names(shared) == ["pc_D_rise_40.raw", "ph_D_rise_40.raw",
                                 "ud_D_rise_28.28.raw"]


def test_file_already_gone_or_named_twice_is_passed_over(shared, monkeypatch):
    monkeypatch.delenv("KEEP_RAW", raising=False)
    names = ["pc_D_rise_40.raw", "pc_D_rise_40.raw", "pc_D_rise_80.raw"]
    assert spice.discard(shared, names) == ["pc_D_rise_40.raw"]
    assert raw_names(shared) == ["ph_D_rise_40.raw", "ud_D_rise_28.28.raw"]


@pytest.mark.parametrize("keep", [None, "1"])
@pytest.mark.parametrize("name", ["result.json", "*.raw", "sub/pc_D_rise_40.raw",
                                  "../pc_D_rise_40.raw", "", None])
def test_only_bare_raw_file_names_are_taken(shared, monkeypatch, keep, name):
    if keep is None:
        monkeypatch.delenv("KEEP_RAW", raising=False)
    else:
        monkeypatch.setenv("KEEP_RAW", keep)
    with pytest.raises(SpiceError, match="is not the name of a raw file"):
        spice.discard(shared, ["pc_D_rise_40.raw", name])
    assert raw_names(shared) == ["pc_D_rise_40.raw", "ph_D_rise_40.raw",
                                 "ud_D_rise_28.28.raw"]
    assert (shared / "result.json").is_file()


# ------------------------------------------------------------------------------
# Stages of a state folder
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("fails", [False, True])
def test_matrix_stage_deletes_its_forms_once_solved(tmp_path, monkeypatch, fails):
    # the solve is stood in for by one that writes every raw file of the forms
    cell, name = "DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1"
    (tmp_path / "voltages.json").write_text('{"qn": 0.7}')
    (tmp_path / "nodeset.inc").write_text("\n")
    (tmp_path / "preamble.raw").write_text("x")

    def solve(device, folder, record=False):
        for form, names in matrix.raw_files(device).items():
            (folder / form).mkdir()
            for raw in names:
                (folder / form / raw).write_text("x")
        if fails:
            raise MatrixError("stood in")
        return {"ports": device.ports}

    monkeypatch.setattr(matrix, "solve", solve)
    monkeypatch.delenv("KEEP_RAW", raising=False)
    result = state.run_matrix(cell, "tt", name, tmp_path)
    assert ("error" in result) is fails
    left = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.raw"))
    device = matrix.state_device(extract(cell), cells.find_state(cell, name), "tt", tmp_path,
                                 {"qn": 0.7})
    written = sorted(f"{form}/{raw}" for form, names in matrix.raw_files(device).items()
                     for raw in names)
    assert left == sorted((written if fails else []) + ["preamble.raw"])


def test_state_and_unseen_stages_delete_their_own_raw_files(tmp_path, monkeypatch):
    cell, name = "DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1"
    folder = tmp_path / "tt" / cell / name
    folder.mkdir(parents=True)
    other = "path_D_rise_greatest.raw"
    (folder / other).write_text("x")

    monkeypatch.delenv("KEEP_RAW", raising=False)
    result = state.run_state(cell, "tt", name, folder)
    assert raw_names(folder) == [other]
    voltages = cells.state_voltages(folder)
    assert result["output_levels_v"] == {"QN": voltages["qn"]}

    monkeypatch.setenv("KEEP_RAW", "1")
    data = unseen.run_unseen(cell, "tt", name, folder)
    kept = [pincap.raw_name("ud", run["pin"], run["edge"], run["slew_ps"])
            for run in data["direct"]]
    assert kept
    assert raw_names(folder) == sorted(kept + [other])
