# ------------------------------------------------------------------------------
# test_matrix_sample.py  Matrix checks on the CI sample states
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import cells, sample

SAMPLE_CELLS = sample.cells("tt")
CORNERS = ["tt", "ff", "ss"]
CHECKS = ("ac_symmetry", "signs_charge", "signs_energy", "signs_ac",
          "charge_energy", "charge_ac", "column_sums_charge",
          "column_sums_energy", "column_sums_ac", "frequency")


def sample_states(cell, corner):
    # as the Makefile's matrix sample: the first and the last state at tt,
    # the first alone at ff and ss
    names = [state.name for state in cells.states(cell)]
    return [names[0], names[-1]] if corner == "tt" else [names[0]]


PARAMS = [pytest.param(corner, cell, id=f"{corner}-{cell}",
                       marks=pytest.mark.miss(f"matrix:{cell}:{corner}"))
          for corner in CORNERS for cell in SAMPLE_CELLS]


@pytest.mark.parametrize("corner, cell", PARAMS)
def test_sample_states_pass_every_check(root, corner, cell):
    problems = []
    for name in sample_states(cell, corner):
        path = root / "build" / "runs" / corner / cell / name / "matrix.json"
        assert path.is_file(), f"{path} missing, run make matrix-sample"
        result = json.loads(path.read_text())
        if "error" in result:
            problems.append(f"{name}: the run failed: {result['error']}")
            continue
        records = result["matrix"]["checks"]
        assert sorted(records) == sorted(CHECKS), f"{path}: checks {sorted(records)}"
        for check in CHECKS:
            record = records[check]
            if not record["passed"]:
                worst = record["worst"]
                problems.append(f"{name}: {check} at {worst['row']},{worst['col']} "
                                f"{worst['value_ff']:.4g} fF against {worst['bound_ff']:.4g} fF")
    assert not problems, "\n".join(problems)
