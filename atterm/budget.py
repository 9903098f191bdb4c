# ------------------------------------------------------------------------------
# budget.py           CPU and wall time of a CI run against its budget
# ------------------------------------------------------------------------------
import json
import math
import tomllib
from pathlib import Path

BUDGETS = Path(__file__).resolve().parent / "method.toml"


class BudgetError(RuntimeError):
    pass


def budgets(path=BUDGETS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle).get("budget")
    if not table:
        raise BudgetError(f"{path}: no [budget] table")
    try:
        return {key: float(table[key]) for key in ("ci_core_minutes", "ci_wall_minutes_8_cores",
                                                   "ci_wall_minutes")}
    except (KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"{path}: [budget] needs ci_core_minutes, ci_wall_minutes_8_cores "
                          f"and ci_wall_minutes: {error}") from None


def misses(cpu_s, wall_s, cores, limits=None):
    """The budgets that a run of cpu_s core-seconds and wall_s seconds on
    cores cores misses, as text; empty within every budget."""
    limits = limits or budgets()
    for name, value in (("cpu", cpu_s), ("wall", wall_s), ("cores", cores)):
        if not isinstance(value, (int, float)) or value != value or value < 0:
            raise BudgetError(f"{name} {value!r} is no measured figure")
    if cores < 1:
        raise BudgetError(f"cores {cores} is no machine")
    found = []
    if cpu_s / 60 > limits["ci_core_minutes"]:
        found.append(f"{cpu_s / 60:.1f} core-minutes against {limits['ci_core_minutes']:g}")
    # the wall budget is the one of an 8-core machine there, and the
    # specification's limit on a smaller one
    wall_limit = limits["ci_wall_minutes_8_cores"] if cores >= 8 else limits["ci_wall_minutes"]
    if wall_s / 60 > wall_limit:
        found.append(f"{wall_s / 60:.1f} minutes of wall on {cores} cores against {wall_limit:g}")
    return found


ROW = "miss:budget:ci"


def verdict(found, rows):
    """(passed, text) of a CI run's budget misses against the pending rows; a
    listed miss passes only while it still misses."""
    listed = ROW in rows
    if found and listed:
        return True, f"listed miss {ROW}: {'; '.join(found)}"
    if found:
        return False, f"budget missed and not listed as {ROW}: {'; '.join(found)}"
    if listed:
        return False, f"{ROW} is listed, but the run is within every budget"
    return True, "within every budget"


# ------------------------------------------------------------------------------
# Core-minutes per stage
# ------------------------------------------------------------------------------
# every state runs these targets, the matrix sample only some
EVERY_STATE = ("result", "unseen", "paths")
SOME_STATES = ("matrix", "playback", "driven", "receiver")


def run_seconds(path):
    """CPU seconds of ngspice and of the target's own Python, from its run entry."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} missing")
    try:
        data = json.loads(path.read_text())
        run = data["run"]
        if "cpu_s" in data:
            # matrix playback keeps its ngspice time per netlist
            seconds = sum(float(value) for value in data["cpu_s"].values())
        else:
            seconds = float(run["child_cpu_s"]) + float(run.get("own_cpu_s", 0.0))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError,
            ValueError, AttributeError) as error:
        raise BudgetError(f"{path}: no readable run entry: {error}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise BudgetError(f"{path}: run entry gives {seconds} s")
    return seconds


def stage_seconds(runs, corner_name, cell_names):
    """Core-seconds per stage of the cells' states at a corner."""
    from . import cells
    total = {}
    for cell in cell_names:
        for state in cells.states(cell):
            folder = Path(runs) / corner_name / cell / state.name
            for kind in EVERY_STATE:
                total[kind] = total.get(kind, 0.0) + run_seconds(folder / f"{kind}.json")
            for kind in SOME_STATES:
                if (folder / f"{kind}.json").is_file():
                    total[kind] = total.get(kind, 0.0) + run_seconds(folder / f"{kind}.json")
    return total
