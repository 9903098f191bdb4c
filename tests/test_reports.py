# ------------------------------------------------------------------------------
# test_reports.py     Short reports from state results
# ------------------------------------------------------------------------------
import json

import pytest

from atterm import cells, reports

CELL = "DHLx1_ASAP7_75t_SL"


def write_results(runs, held_sign=1.0, drop=None):
    for index, state in enumerate(cells.states(CELL)):
        if state.name == drop:
            continue
        curves = []
        for pin in ("CLK", "D"):
            edge = "rise" if state.levels[pin] == 0 else "fall"
            free = [0.40 + 0.01 * index + 0.001 * k for k in range(7)]
            switches = cells.output_switches(state, pin)
            held_slews = [5, 10, 20, 40, 80, 160, 320] if switches else [40]
            held = [free[[5, 10, 20, 40, 80, 160, 320].index(s)] - held_sign * 0.02
                    for s in held_slews]
            curves.append({"pin": pin, "edge": edge, "slews_ps": [5, 10, 20, 40, 80, 160, 320],
                           "c_free_ff": free, "output_switches": switches,
                           "held_slews_ps": held_slews, "c_held_ff": held})
        folder = runs / "tt" / CELL / state.name
        folder.mkdir(parents=True)
        (folder / "result.json").write_text(json.dumps({"state": state.name, "pincap": curves}))


def test_miller_sense(tmp_path):
    write_results(tmp_path / "runs")
    reports.miller(tmp_path / "runs", "tt", [CELL], tmp_path / "miller.md")
    text = (tmp_path / "miller.md").read_text()
    assert "+0.0200" in text and "-0.0200" not in text
    write_results(tmp_path / "other", held_sign=-1.0)
    reports.miller(tmp_path / "other", "tt", [CELL], tmp_path / "other.md")
    assert "-0.0200" in (tmp_path / "other.md").read_text()


def test_states_extremes(tmp_path):
    write_results(tmp_path / "runs")
    reports.states(tmp_path / "runs", "tt", [CELL], tmp_path / "states.md")
    text = (tmp_path / "states.md").read_text()
    last = cells.states(CELL)[-1].name
    # greatest in the last state at the last slew, least in the first at the first
    assert f"{last} at 320 ps" in text
    assert f"{cells.states(CELL)[0].name} at 5 ps" in text


def test_missing_state_fails(tmp_path):
    write_results(tmp_path / "runs", drop=cells.states(CELL)[2].name)
    with pytest.raises(reports.ReportError, match="missing"):
        reports.states(tmp_path / "runs", "tt", [CELL], tmp_path / "states.md")


def test_garbled_result_fails(tmp_path):
    write_results(tmp_path / "runs")
    path = tmp_path / "runs" / "tt" / CELL / cells.states(CELL)[0].name / "result.json"
    path.write_text("{ not json")
    with pytest.raises(reports.ReportError):
        reports.miller(tmp_path / "runs", "tt", [CELL], tmp_path / "miller.md")
