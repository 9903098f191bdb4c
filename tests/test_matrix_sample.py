# ------------------------------------------------------------------------------
# test_matrix_sample.py  Matrix checks on the CI sample states
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import cells

SAMPLE_CELLS = ["DFFHQNx2_ASAP7_75t_R", "SDFHx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL",
                "DLLx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL"]
CHECKS = ("ac_symmetry", "signs_charge", "signs_energy", "signs_ac",
          "charge_energy", "charge_ac", "column_sums_charge",
          "column_sums_energy", "column_sums_ac", "frequency")


def sample_states(cell):
    # the first and the last state, as the Makefile's matrix sample
    names = [state.name for state in cells.states(cell)]
    return [names[0], names[-1]]


PARAMS = [pytest.param(cell, check, id=f"{cell}-{check}",
                       marks=pytest.mark.miss(f"matrix_{check}:{cell}"))
          for cell in SAMPLE_CELLS for check in CHECKS]


@pytest.mark.parametrize("cell, check", PARAMS)
def test_sample_state_passes(root, cell, check):
    for name in sample_states(cell):
        path = root / "build" / "runs" / "tt" / cell / name / "matrix.json"
        assert path.is_file(), f"{path} missing, run make matrix-sample"
        record = json.loads(path.read_text())["matrix"]["checks"][check]
        worst = record["worst"] or {}
        assert record["passed"], (
            f"{name}: {check} at {worst.get('row')},{worst.get('col')} "
            f"{worst.get('value_ff', float('nan')):.4g} fF against "
            f"{worst.get('bound_ff', float('nan')):.4g} fF")
