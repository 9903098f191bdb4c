# ------------------------------------------------------------------------------
# test_sample.py      The built tt sample against its own state results
# ------------------------------------------------------------------------------
import json

import pytest
from liberty.parser import parse_liberty

from atterm import cells

CELL = "DFFHQNx2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def built(root):
    path = root / "build" / "lib" / "atterm_tt.lib"
    assert path.is_file(), "run make lib first"
    return parse_liberty(path.read_text())


def curves(root, cell, pin, edge):
    found = []
    for state in cells.states(cell):
        path = root / "build" / "runs" / "tt" / cell / state.name / "result.json"
        assert path.is_file(), f"{path} missing"
        for curve in json.loads(path.read_text())["pincap"]:
            if curve["pin"] == pin and curve["edge"] == edge:
                found.append(dict(zip(curve["slews_ps"], curve["c_free_ff"])))
    return found


def test_rising_clock_spans_the_slew_dependence(root, built):
    rising = curves(root, CELL, "CLK", "rise")
    assert len(rising) == 4
    for curve in rising:
        # the slew dependence that a one-slew library would miss
        assert curve[160] > 1.3 * curve[5]
    pin = built.get_groups("cell", CELL)[0].get_groups("pin", "CLK")[0]
    written = float(pin["rise_capacitance"])
    assert written >= max(curve[160] for curve in rising) * (1 - 1e-6)
    assert written >= max(max(curve.values()) for curve in rising) * (1 - 1e-6)
    assert min(curve[5] for curve in rising) < 0.8 * written
