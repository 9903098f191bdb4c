# ------------------------------------------------------------------------------
# test_budget.py      Core-minutes of the CI set of each corner
# ------------------------------------------------------------------------------
import json
import math

import pytest

from atterm import cells, sample

BUDGET_CORE_MINUTES = 45
EVERY_STATE = ("result", "unseen", "receiver", "paths")
SAMPLE_ONLY = ("matrix", "playback")


def run_seconds(path):
    """CPU seconds of ngspice and of the target's own Python, from its run entry."""
    if not path.is_file():
        raise AssertionError(f"{path} missing")
    try:
        data = json.loads(path.read_text())
        run = data["run"]
        if "cpu_s" in data:
            # matrix playback keeps its ngspice time per netlist
            seconds = sum(float(value) for value in data["cpu_s"].values())
        else:
            seconds = float(run["child_cpu_s"]) + float(run.get("own_cpu_s", 0.0))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise AssertionError(f"{path}: no readable run entry: {error}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise AssertionError(f"{path}: run entry gives {seconds} s")
    return seconds


def corner_seconds(runs, corner_name, cell_names):
    total = {}
    for cell in cell_names:
        for state in cells.states(cell):
            folder = runs / corner_name / cell / state.name
            for kind in EVERY_STATE:
                total[kind] = total.get(kind, 0.0) + run_seconds(folder / f"{kind}.json")
            for kind in SAMPLE_ONLY:
                if (folder / f"{kind}.json").is_file():
                    total[kind] = total.get(kind, 0.0) + run_seconds(folder / f"{kind}.json")
    return total


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def write_run(folder, kind, run):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{kind}.json").write_text(json.dumps({"run": run}))


def test_seconds_add_ngspice_and_python(tmp_path):
    write_run(tmp_path, "unseen", {"child_cpu_s": 2.5, "own_cpu_s": 1.25})
    write_run(tmp_path, "result", {"child_cpu_s": 4.0})
    (tmp_path / "playback.json").write_text(json.dumps(
        {"run": {"wall_s": 9.0}, "cpu_s": {"linear": 1.5, "transistor": 6.0}}))
    assert run_seconds(tmp_path / "unseen.json") == 3.75
    assert run_seconds(tmp_path / "result.json") == 4.0
    assert run_seconds(tmp_path / "playback.json") == 7.5


@pytest.mark.parametrize("text", ["", "{}", '{"run": {}}', '{"run": {"child_cpu_s": "x"}}',
                                  '{"run": {"child_cpu_s": -1}}', '{"run": {"child_cpu_s": NaN}}'])
def test_garbled_run_entry_fails(tmp_path, text):
    (tmp_path / "paths.json").write_text(text)
    with pytest.raises(AssertionError, match="paths.json"):
        run_seconds(tmp_path / "paths.json")


def test_missing_target_fails(tmp_path):
    cell = "DLLx2_ASAP7_75t_R"
    for state in cells.states(cell):
        for kind in EVERY_STATE[:-1]:
            write_run(tmp_path / "tt" / cell / state.name, kind, {"child_cpu_s": 1.0})
    with pytest.raises(AssertionError, match="paths.json missing"):
        corner_seconds(tmp_path, "tt", [cell])
    for state in cells.states(cell):
        write_run(tmp_path / "tt" / cell / state.name, "paths", {"child_cpu_s": 1.0})
    write_run(tmp_path / "tt" / cell / cells.states(cell)[0].name, "matrix", {"child_cpu_s": 30.0})
    count = len(cells.states(cell))
    assert corner_seconds(tmp_path, "tt", [cell]) == {
        "result": count, "unseen": count, "receiver": count, "paths": count, "matrix": 30.0}


def budget_miss(total, budget=BUDGET_CORE_MINUTES):
    """The text of a corner over its budget, or None within it."""
    minutes = sum(total.values()) / 60
    if minutes <= budget:
        return None
    parts = ", ".join(f"{kind} {seconds / 60:.1f}" for kind, seconds in total.items())
    return f"{minutes:.1f} core-minutes ({parts}) against {budget}"


def test_budget_just_inside_and_past():
    assert budget_miss({"result": 45 * 60.0}) is None
    assert budget_miss({"result": 30 * 60.0, "receiver": 15 * 60.0}) is None
    assert budget_miss({"result": 30 * 60.0, "receiver": 15 * 60.0 + 1}) == \
        "45.0 core-minutes (result 30.0, receiver 15.0) against 45"


# ------------------------------------------------------------------------------
# Budget of each built corner
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner_name", [
    pytest.param(name, marks=pytest.mark.miss(f"budget:{name}")) for name in ("tt", "ff", "ss")])
def test_ci_set_within_budget(root, corner_name):
    total = corner_seconds(root / "build" / "runs", corner_name, sample.cells(corner_name))
    miss = budget_miss(total)
    assert miss is None, f"{corner_name}: {miss}"
