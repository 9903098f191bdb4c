# ------------------------------------------------------------------------------
# test_sample.py      The built tt sample against its own state results
# ------------------------------------------------------------------------------
import json
import re

import pytest
from liberty.parser import parse_liberty

from atterm import cells, sample

CELL = "DFFHQNx2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def built(root):
    path = root / sample.out() / "measured" / "atterm_tt.lib"
    assert path.is_file(), f"{path} missing, run make lib first"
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


@pytest.mark.parametrize("corner, cell", [
    pytest.param(corner, cell, id=f"{corner}-{cell}",
                 marks=pytest.mark.miss(f"miller_quiet:{cell}:{corner}"))
    for corner, names in sample.set_cells().items() for cell in names])
def test_quiet_edges_have_no_miller_part(root, corner, cell):
    # where the edge leaves every output at its level, the held case at the
    # middle slew must show a Miller part below the sign resolution
    import tomllib
    with open(root / "spec" / "limits.toml", "rb") as handle:
        resolution_ff = tomllib.load(handle)["matrix"]["sign_resolution_af"] * 1e-3
    worst = (0.0, None)
    quiet = 0
    for state in cells.states(cell):
        path = root / "build" / "runs" / corner / cell / state.name / "result.json"
        assert path.is_file(), f"{path} missing"
        for curve in json.loads(path.read_text())["pincap"]:
            if curve["output_switches"]:
                continue
            quiet += 1
            free = dict(zip(curve["slews_ps"], curve["c_free_ff"]))
            held = dict(zip(curve["held_slews_ps"], curve["c_held_ff"]))
            assert list(held) == [40], f"{state.name} {curve['pin']}: held at {list(held)}"
            part = free[40] - held[40]
            if abs(part) > abs(worst[0]):
                worst = (part, f"{state.name} {curve['pin']} {curve['edge']}")
    assert quiet > 0
    assert abs(worst[0]) <= resolution_ff, f"{worst[1]}: {worst[0] * 1e3:+.3f} aF"


def left_out_rows(root):
    import re
    rows = {}
    for line in (root / "signoff" / "pending").read_text().splitlines():
        match = re.match(r"^left_out:([^:\s]+):([^:\s]+)\s+(.*)$", line)
        if match:
            rows.setdefault(match.group(2), set()).add(match.group(1))
    return rows


@pytest.mark.parametrize("corner", list(sample.set_cells()))
def test_written_library_leaves_out_the_listed_cells(root, corner):
    listed = sample.cells(corner)
    known = set(sample.cells(corner, "sample"))
    left_out = left_out_rows(root).get(corner, set())
    assert left_out <= known, f"unknown cells listed: {left_out - known}"
    written = root / sample.out() / "lib" / f"atterm_{corner}.lib"
    measured = root / sample.out() / "measured" / f"atterm_{corner}.lib"
    assert written.is_file() and measured.is_file(), "run make lib first"
    names = [str(group.args[0]) for group in parse_liberty(written.read_text()).get_groups("cell")]
    assert sorted(names) == sorted(set(listed) - left_out)
    names = [str(group.args[0]) for group in parse_liberty(measured.read_text()).get_groups("cell")]
    assert sorted(names) == sorted(listed)


def test_every_left_out_row_names_its_missed_gates(root):
    from conftest import missed_gates
    rows = [line for line in (root / "signoff" / "pending").read_text().splitlines()
            if re.match(r"^left_out:[^:\s]+:[^:\s]+\s", line)]
    for line in rows:
        key, _, reason = line.partition(" ")
        assert missed_gates(reason.strip()), f"{key} names no missed gate: {reason.strip()[:60]}"
