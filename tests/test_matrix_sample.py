# ------------------------------------------------------------------------------
# test_matrix_sample.py  Matrix checks on the CI sample states
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import cells

SAMPLE_CELLS = ["DFFHQNx2_ASAP7_75t_R", "SDFHx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL",
                "DLLx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL"]
CORNERS = ["tt", "ff", "ss"]
CHECKS = ("ac_symmetry", "signs_charge", "signs_energy", "signs_ac",
          "charge_energy", "charge_ac", "column_sums_charge",
          "column_sums_energy", "column_sums_ac", "frequency")


def sample_states(cell, corner):
    # as the Makefile's matrix sample: the first and the last state at tt,
    # the first alone at ff and ss
    names = [state.name for state in cells.states(cell)]
    return [names[0], names[-1]] if corner == "tt" else [names[0]]


PARAMS = [pytest.param(corner, cell, check, id=f"{corner}-{cell}-{check}",
                       marks=pytest.mark.miss(f"matrix_{check}:{cell}:{corner}"))
          for corner in CORNERS for cell in SAMPLE_CELLS for check in CHECKS]


@pytest.mark.parametrize("corner, cell, check", PARAMS)
def test_sample_state_passes(root, corner, cell, check):
    for name in sample_states(cell, corner):
        path = root / "build" / "runs" / corner / cell / name / "matrix.json"
        assert path.is_file(), f"{path} missing, run make matrix-sample"
        record = json.loads(path.read_text())["matrix"]["checks"][check]
        worst = record["worst"] or {}
        assert record["passed"], (
            f"{name}: {check} at {worst.get('row')},{worst.get('col')} "
            f"{worst.get('value_ff', float('nan')):.4g} fF against "
            f"{worst.get('bound_ff', float('nan')):.4g} fF")
