# ------------------------------------------------------------------------------
# test_unseen.py      Pin capacitance model between the index points
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from atterm import cells, cli, sample, unseen
from atterm.corners import model_card
from atterm.unseen import UnseenError

INDEX = [5, 10, 20, 40, 80, 160, 320]
INSIDE = 0.999
PAST = 1.001
LN2 = math.log(2)
LN9 = math.log(9)
HEADER = {
    "slew_lower_threshold_pct_rise": "10", "slew_upper_threshold_pct_rise": "90",
    "slew_lower_threshold_pct_fall": "10", "slew_upper_threshold_pct_fall": "90",
    "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
    "slew_derate_from_library": "1",
}


@pytest.fixture(scope="module")
def bounds():
    return unseen.bounds()


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------
def test_bounds_are_read(bounds):
    assert bounds == {"stage_pct": 5.0, "stage_ps": 2.0}


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(UnseenError, match="missing"):
        unseen.bounds(tmp_path / "limits.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[playback]\nstage_pct = = 5\n")
    with pytest.raises(UnseenError):
        unseen.bounds(path)
    path.write_text("[playback]\nstage_pct = 5.0\nstage_ps = -2.0\n")
    with pytest.raises(UnseenError, match="stage_ps"):
        unseen.bounds(path)


def test_constants_are_present():
    own = unseen.constants()
    assert own["driver_kohm"] == [5, 20, 80]
    assert 0 < own["slew_headroom"] < 1
    assert own["iterations"] >= 2 and 0 < own["settle_share"] < 0.01


# ------------------------------------------------------------------------------
# Interpolation in log(slew)
# ------------------------------------------------------------------------------
VALUES = [0.30, 0.35, 0.41, 0.47, 0.52, 0.50, 0.49]


def test_on_the_grid_returns_the_points():
    for slew, value in zip(INDEX, VALUES):
        assert unseen.interpolate(INDEX, VALUES, slew) == pytest.approx(value, abs=1e-15)


def test_off_the_grid_by_hand():
    # 7 ps lies ln(7/5)/ln(2) = 0.4854 of the way from 5 to 10 ps
    share = math.log(7 / 5) / LN2
    assert unseen.interpolate(INDEX, VALUES, 7) == pytest.approx(0.30 + 0.05 * share, rel=1e-12)


def test_first_and_last_interval():
    assert unseen.interpolate(INDEX, VALUES, 6) == pytest.approx(
        0.30 + 0.05 * math.log(6 / 5) / LN2, rel=1e-12)
    assert unseen.interpolate(INDEX, VALUES, 300) == pytest.approx(
        0.50 - 0.01 * math.log(300 / 160) / LN2, rel=1e-12)
    assert unseen.interpolate(INDEX, VALUES, 320) == pytest.approx(0.49, abs=1e-15)


def test_every_midpoint_of_a_curve_whose_points_all_differ():
    values = [1.0, 2.0, 4.0, 3.0, 7.0, 5.0, 6.0]
    for low, high, left, right in zip(INDEX, INDEX[1:], values, values[1:]):
        middle = math.sqrt(low * high)
        assert unseen.interpolate(INDEX, values, middle) == pytest.approx(
            (left + right) / 2, rel=1e-12)


@pytest.mark.parametrize("slew", [4.999, 320.001, 0.0, -7.0, math.nan])
def test_outside_the_index_fails(slew):
    with pytest.raises(UnseenError):
        unseen.interpolate(INDEX, VALUES, slew)


@pytest.mark.parametrize("slews, values, match", [
    (INDEX, VALUES[:6], "6 values for 7"),
    (INDEX, VALUES[:3] + [math.nan] + VALUES[4:], "not a number"),
    ([5, 10, 40, 20, 80, 160, 320], VALUES, "increasing"),
    ([5, 10, 10, 40, 80, 160, 320], VALUES, "increasing"),
    ([5, 10, math.nan, 40, 80, 160, 320], VALUES, "positive"),
    ([5], [0.3], "two"),
    ("5 10", [0.3, 0.4], "numbers"),
    (INDEX, ["a"] * 7, "not numbers"),
])
def test_garbled_curve_fails(slews, values, match):
    with pytest.raises(UnseenError, match=match):
        unseen.interpolate(slews, values, 7.0)


# ------------------------------------------------------------------------------
# Check slews
# ------------------------------------------------------------------------------
def test_check_slews_are_the_midpoints_of_the_index():
    check = unseen.check_slews(INDEX)
    assert [float(f"{slew:.3g}") for slew in check] == [7.07, 14.1, 28.3, 56.6, 113, 226]
    assert check[-1] == pytest.approx(math.sqrt(160 * 320))


def test_added_points_give_new_check_slews():
    added = [5, 10, 14.142135623730951, 20, 40, 80, 160, 240, 320]
    check = unseen.check_slews(added)
    assert len(check) == len(added) - 1
    assert check[1] == pytest.approx(math.sqrt(10 * 14.142135623730951))
    assert check[-1] == pytest.approx(math.sqrt(240 * 320))
    for slew in check:
        assert min(abs(slew - point) for point in added) > 0.1


def test_old_check_slew_on_a_new_index_point_fails():
    # a point added at an old midpoint turns that check into a fitted point
    old = unseen.check_slews(INDEX)
    added = sorted(INDEX + [old[1]])
    with pytest.raises(UnseenError, match="also a characterization slew"):
        unseen.require_unseen(old, added)
    unseen.require_unseen(unseen.check_slews(added), added)


@pytest.mark.parametrize("index", [[5], [5, 5, 10], [10, 5, 20], [0, 5, 10], [5, math.inf]])
def test_garbled_index_fails(index):
    with pytest.raises(UnseenError):
        unseen.check_slews(index)


# ------------------------------------------------------------------------------
# Comparisons at their bounds
# ------------------------------------------------------------------------------
def test_capacitance_just_inside_and_past(bounds):
    pct = bounds["stage_pct"]
    for sign in (1, -1):
        inside = 1.0 + sign * pct / 100 * INSIDE
        past = 1.0 + sign * pct / 100 * PAST
        assert unseen.compare(inside, 1.0, pct)["pass"]
        assert not unseen.compare(past, 1.0, pct)["pass"]


def test_time_uses_the_larger_of_share_and_floor(bounds):
    pct, floor = bounds["stage_pct"], bounds["stage_ps"]
    for measured in (100.0, 10.0):
        bound = max(pct / 100 * measured, floor)
        for sign in (1, -1):
            record = unseen.compare(measured + sign * bound * INSIDE, measured, pct, floor)
            assert record["pass"] and record["bound"] == pytest.approx(bound)
            assert not unseen.compare(measured + sign * bound * PAST, measured, pct, floor)["pass"]
    # a 10 ps delay is held by the 2 ps floor, not by 0.5 ps
    assert unseen.compare(11.5, 10.0, pct, floor)["pass"]
    assert not unseen.compare(11.5, 10.0, pct)["pass"]


@pytest.mark.parametrize("model, measured", [(1.0, 0.0), (0.0, 1.0), (1.0, -0.5),
                                             (math.nan, 1.0), (1.0, math.inf), (None, 1.0)])
def test_empty_or_garbled_measure_fails(model, measured):
    with pytest.raises(UnseenError):
        unseen.compare(model, measured, 5.0, 2.0)


def test_worst_in_both_orders():
    small = dict(unseen.compare(1.01, 1.0, 5.0), kind="capacitance", **{"class": "data"})
    large = dict(unseen.compare(1.04, 1.0, 5.0), kind="capacitance", **{"class": "data"})
    assert unseen.worst([small, large]) is large
    assert unseen.worst([large, small]) is large
    low = dict(unseen.compare(0.96, 1.0, 5.0), kind="capacitance", **{"class": "data"})
    assert unseen.worst([low, small]) is low
    assert unseen.worst([small, low]) is low
    with pytest.raises(UnseenError):
        unseen.worst([])


def test_worst_by_class_keeps_classes_and_kinds_apart():
    records = [dict(unseen.compare(model, 1.0, 5.0), kind=kind, **{"class": name})
               for model, kind, name in ((1.03, "capacitance", "clock"),
                                         (1.01, "capacitance", "clock"),
                                         (1.02, "delay", "clock"),
                                         (1.04, "capacitance", "data"))]
    for order in (records, records[::-1]):
        found = unseen.worst_by_class(order)
        assert found[("clock", "capacitance")]["model"] == 1.03
        assert found[("clock", "delay")]["model"] == 1.02
        assert found[("data", "capacitance")]["model"] == 1.04


def test_extreme_states_in_both_orders():
    low = ("A", INDEX, [0.3] * 7)
    high = ("B", INDEX, [0.3, 0.31, 0.32, 0.33, 0.34, 0.35, 0.36])
    assert unseen.extreme_states([low, high], 7.07) == ("A", "B")
    assert unseen.extreme_states([high, low], 7.07) == ("A", "B")
    # equal values keep the first state in order
    assert unseen.extreme_states([low, ("C", INDEX, [0.3] * 7)], 50) == ("A", "A")
    with pytest.raises(UnseenError):
        unseen.extreme_states([], 7.07)


# ------------------------------------------------------------------------------
# Linear load in closed form
# ------------------------------------------------------------------------------
def test_ramp_response_in_closed_form():
    # a ramp much shorter than R C is a step: ln 2 R C to the middle, ln 9 R C
    # from 10% to 90%
    delay, slew = unseen.linear_edge(1e-3, 100.0, 0.1, 0.9, 0.5, 1.0)
    assert delay == pytest.approx(LN2 * 100, rel=1e-4)
    assert slew == pytest.approx(LN9 * 100, rel=1e-4)
    # a ramp much longer than R C lags it by R C with its own slew
    delay, slew = unseen.linear_edge(1000.0, 1.0, 0.1, 0.9, 0.5, 1.0)
    assert delay == pytest.approx(1.0, rel=1e-3)
    assert slew == pytest.approx(800.0, rel=1e-3)
    ramp, tau = 50.0, 20.0
    assert unseen.ramp_response(ramp, ramp, tau) == pytest.approx(
        1 - tau / ramp * (1 - math.exp(-ramp / tau)))
    assert unseen.ramp_response(ramp + 1e-9, ramp, tau) == pytest.approx(
        unseen.ramp_response(ramp, ramp, tau), abs=1e-9)


def test_resistance_limit_keeps_the_pin_inside():
    own = unseen.constants()
    target = own["slew_headroom"] * INDEX[-1]
    check = unseen.check_slews(INDEX)[-1]
    ramp = check / 0.8
    # the greatest rising CLK of ICGx3_ASAP7_75t_R at tt is about 2.28 fF
    limit = unseen.resistance_limit(2.28, check, INDEX[-1], 0.1, 0.9, 1.0,
                                    own["slew_headroom"], own["step_kohm"])
    assert 5 < limit < 80
    inside = unseen.linear_edge(ramp, limit * 2.28, 0.1, 0.9, 0.5, 1.0)[1]
    past = unseen.linear_edge(ramp, (limit + own["step_kohm"]) * 2.28, 0.1, 0.9, 0.5, 1.0)[1]
    assert inside <= target < past
    used = unseen.driver_resistances(own["driver_kohm"], limit)
    assert used == [{"kohm": 5.0, "nominal_kohm": [5.0]},
                    {"kohm": 20.0, "nominal_kohm": [20.0]},
                    {"kohm": limit, "nominal_kohm": [80.0]}]
    # a small pin keeps every nominal resistance
    small = unseen.resistance_limit(0.5, check, INDEX[-1], 0.1, 0.9, 1.0,
                                    own["slew_headroom"], own["step_kohm"])
    assert small > 80
    assert [item["kohm"] for item in unseen.driver_resistances([5, 20, 80], small)] == [5, 20, 80]
    # two nominal resistances over the limit fall together
    assert unseen.driver_resistances([5, 20, 80], 12.0) == [
        {"kohm": 5.0, "nominal_kohm": [5.0]}, {"kohm": 12.0, "nominal_kohm": [20.0, 80.0]}]


def test_source_slew_past_the_headroom_fails():
    with pytest.raises(UnseenError, match="no room"):
        unseen.resistance_limit(1.0, 310, 320, 0.1, 0.9, 1.0, 0.95, 0.1)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def straight(rising=True, scale=1.0):
    time = np.linspace(0, 200e-12, 2001)
    source = 0.7 * np.clip((time - 20e-12) / 50e-12, 0, 1)
    pin = 0.7 * np.clip((time - 30e-12) / 100e-12, 0, 1) * scale
    if not rising:
        source, pin = 0.7 - source, 0.7 - pin
    return time, source, pin


def test_edge_times_both_edges():
    for rising in (True, False):
        delay, slew = unseen.edge_times(*straight(rising), 0.7, 0.1, 0.9, 0.5, 1.0)
        assert delay == pytest.approx(80 - 45, rel=1e-6)
        assert slew == pytest.approx(80, rel=1e-6)


def test_no_crossing_fails():
    with pytest.raises(UnseenError, match="never crosses"):
        unseen.edge_times(*straight(scale=0.8), 0.7, 0.1, 0.9, 0.5, 1.0)


def test_empty_or_garbled_waveform_fails():
    time, source, pin = straight()
    with pytest.raises(UnseenError, match="empty"):
        unseen.edge_times(time[:0], source[:0], pin[:0], 0.7, 0.1, 0.9, 0.5, 1.0)
    with pytest.raises(UnseenError, match="differ in length"):
        unseen.edge_times(time, source, pin[:-1], 0.7, 0.1, 0.9, 0.5, 1.0)
    pin[900] = math.nan
    with pytest.raises(UnseenError, match="not a number"):
        unseen.edge_times(time, source, pin, 0.7, 0.1, 0.9, 0.5, 1.0)


def test_raw_file_not_written_fails(tmp_path):
    from atterm.spice import SpiceError
    with pytest.raises(SpiceError, match="not written"):
        unseen._plot(tmp_path, "ud_A_0.raw", ["v(a)"])


# ------------------------------------------------------------------------------
# Hand calculation in ngspice
# ------------------------------------------------------------------------------
def linear_cell(folder, level, farads="1f"):
    """A testbench whose cell is one grounded capacitor on pin A."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(
        f".subckt LINCAP VSS VDD A Y\nC1 A VSS {farads}\nR1 Y VSS 1k\n.ends\n")
    (folder / "nodeset.inc").write_text("\n")
    (folder / "ic.inc").write_text("\n")
    return unseen.Testbench("LINCAP", "A", "tt", folder, ["VSS", "VDD", "A", "Y"],
                            {"A": level}, ["Y"], 1.0, 0.7, 25.0, model_card("tt"), HEADER)


@pytest.mark.parametrize("level", [0, 1])
def test_direct_capacitance_of_a_capacitor(tmp_path, level):
    bench = linear_cell(tmp_path, level)
    found = unseen.run_direct(bench, [("A", 7.07), ("A", 226.3)])
    assert found == pytest.approx([1.0, 1.0], rel=2e-3)


@pytest.mark.parametrize("level", [0, 1])
def test_driver_delay_on_a_capacitor_by_hand(tmp_path, level):
    # 100 kOhm and 1 fF, a step: ln 2 R C = 69.3 ps and ln 9 R C = 219.7 ps.
    # A 20 kOhm driver behind a 7.07 ps slew gives the ramp response.
    bench = linear_cell(tmp_path, level)
    edge = "rise" if level == 0 else "fall"
    ramp = 7.07 / 0.8
    delay, slew = unseen.linear_edge(ramp, 20.0, 0.1, 0.9, 0.5, 1.0)
    runs = {
        "transistor deck": unseen.run_driver(bench, [("A", 0.01, 100, 1.0),
                                                     ("A", 7.07, 20, 1.0)]),
        "linear deck": unseen.run_linear(bench, [(edge, 0.01, 100, 1.0, 1.0),
                                                 (edge, 7.07, 20, 1.0, 1.0)], "hand"),
    }
    for name, ((step_delay, step_slew), (ramp_delay, ramp_slew)) in runs.items():
        assert step_delay == pytest.approx(LN2 * 100, rel=2e-3), name
        assert step_slew == pytest.approx(LN9 * 100, rel=2e-3), name
        assert ramp_delay == pytest.approx(delay, rel=2e-3), name
        assert ramp_slew == pytest.approx(slew, rel=2e-3), name


def test_linear_load_settles_at_the_pins_slew(tmp_path):
    bench = linear_cell(tmp_path, 0)
    own = unseen.constants()
    values = [1.0, 1.1, 1.25, 1.4, 1.5, 1.55, 1.58]
    settled, count = unseen.settle(bench, [("rise", 7.07, 20, INDEX, values, 1.6)], own)
    found = settled[0]
    assert found["iterations"] > 1 and count == found["iterations"]
    assert found["c_at_source_ff"] == pytest.approx(unseen.interpolate(INDEX, values, 7.07))
    assert found["c_at_pin_ff"] == pytest.approx(
        unseen.interpolate(INDEX, values, found["pin_slew_ps"]), rel=1e-12)
    assert abs(found["c_at_pin_ff"] - found["c_model_ff"]) <= \
        own["settle_share"] * found["c_model_ff"]
    # the pin's slew is the one of R C_model behind the ramp
    assert found["pin_slew_ps"] == pytest.approx(unseen.linear_edge(
        7.07 / 0.8, 20 * found["c_model_ff"], 0.1, 0.9, 0.5, 1.0)[1], rel=2e-3)
    assert found["c_model_ff"] > found["c_at_source_ff"] * 1.1


def test_unsettled_linear_load_fails(tmp_path):
    bench = linear_cell(tmp_path, 0)
    own = dict(unseen.constants(), iterations=1)
    values = [1.0, 1.1, 1.25, 1.4, 1.5, 1.55, 1.58]
    with pytest.raises(UnseenError, match="did not settle"):
        unseen.settle(bench, [("rise", 7.07, 20, INDEX, values, 1.6)], own)


def test_pin_slew_past_the_index_fails(tmp_path):
    bench = linear_cell(tmp_path, 0)
    with pytest.raises(UnseenError, match="outside the index"):
        unseen.settle(bench, [("rise", 226.3, 200, INDEX, [2.0] * 7, 2.0)])


# ------------------------------------------------------------------------------
# Missing and garbled state results
# ------------------------------------------------------------------------------
CELL = "DFFHQNx2_ASAP7_75t_R"


def write_results(folder, skip=None, garble=None):
    for state in cells.states(CELL):
        if state.name == skip:
            continue
        curves = [{"pin": pin, "edge": "rise" if level == 0 else "fall",
                   "slews_ps": INDEX, "c_free_ff": list(VALUES)}
                  for pin, level in state.levels.items()]
        if state.name == garble:
            curves[0]["c_free_ff"][2] = "nan"
        data = {"cell": CELL, "corner": "tt", "state": state.name, "vdd": 0.7,
                "load_ff": 1.44, "slews_ps": INDEX, "pincap": curves}
        path = folder / state.name / "result.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))


def test_missing_result_fails(tmp_path):
    names = [state.name for state in cells.states(CELL)]
    with pytest.raises(UnseenError, match="missing"):
        unseen.run_unseen(CELL, "tt", names[0], tmp_path / names[0])
    write_results(tmp_path, skip=names[3])
    with pytest.raises(UnseenError, match=f"{names[3]}.*missing"):
        unseen.run_unseen(CELL, "tt", names[0], tmp_path / names[0])
    assert not (tmp_path / names[0] / "unseen.json").exists()


def test_garbled_result_fails(tmp_path):
    names = [state.name for state in cells.states(CELL)]
    write_results(tmp_path, garble=names[2])
    with pytest.raises(UnseenError, match="garbled"):
        unseen.run_unseen(CELL, "tt", names[0], tmp_path / names[0])
    (tmp_path / names[2] / "result.json").write_text("{\"cell\": ")
    with pytest.raises(UnseenError):
        unseen.run_unseen(CELL, "tt", names[0], tmp_path / names[0])


def test_missing_cell_netlist_fails(tmp_path):
    names = [state.name for state in cells.states(CELL)]
    write_results(tmp_path)
    with pytest.raises(UnseenError, match="cell.sp missing"):
        unseen.run_unseen(CELL, "tt", names[0], tmp_path / names[0])


def test_command_exits_non_zero(tmp_path, capsys):
    name = cells.states(CELL)[0].name
    with pytest.raises(SystemExit) as stop:
        cli.main(["unseen", CELL, name, "--folder", str(tmp_path / name)])
    assert stop.value.code != 0
    assert "missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Gate on every state of the written corners
# ------------------------------------------------------------------------------
def gated_cells(root):
    """Cells of every corner that mk/unseen.mk checks."""
    makefiles = (root / "Makefile", root / "mk" / "unseen.mk")
    return {corner: sample.variable(f"CELLS_{corner}", *makefiles)
            for corner in sample.variable("UNSEEN_CORNERS", *makefiles)}


def describe(record):
    where = f"{record['cell']} {record['state']} {record['pin']} {record['edge']} " \
            f"at {record['slew_ps']:.3g} ps"
    if record["kind"] != "capacitance":
        where += f" behind {record['kohm']:g} kOhm"
    unit = record["unit"]
    return (f"{record['class']} {record['kind']}: {where}, model {record['model']:.4g} "
            f"{unit} against {record['measured']:.4g} {unit} ({record['error_pct']:+.1f}%), "
            f"bound {record['bound']:.3g} {unit}")


def require_gate(root, bounds, only=None):
    missing, records, uncovered = [], [], []
    for corner, names in gated_cells(root).items():
        for cell in names:
            if only is not None and (corner, cell) != only:
                continue
            _, family = cells.family_of(cell)
            driven, check = set(), None
            for state in cells.states(cell):
                path = root / "build" / "runs" / corner / cell / state.name / "unseen.json"
                if not path.is_file():
                    missing.append(str(path))
                    continue
                data = json.loads(path.read_text())
                check = [round(slew, 6) for slew in unseen.check_slews(data["index_ps"])]
                assert [round(slew, 6) for slew in data["check_slews_ps"]] == check, path
                for record in data["comparisons"]:
                    # the bound is taken again from the locked limits
                    floor = 0.0 if record["kind"] == "capacitance" else bounds["stage_ps"]
                    again = unseen.compare(record["model"], record["measured"],
                                           bounds["stage_pct"], floor)
                    assert again["pass"] == record["pass"], path
                    records.append(dict(record, **again, cell=cell, state=state.name))
                    key = (record["pin"], record["edge"], record["kind"],
                           round(record["slew_ps"], 6))
                    if record["kind"] == "capacitance":
                        key += (state.name,)
                    driven.add(key)
                for pin, level in state.levels.items():
                    edge = "rise" if level == 0 else "fall"
                    uncovered += [f"{path} {pin} capacitance at {slew:g} ps" for slew in check
                                  if (pin, edge, "capacitance", slew, state.name) not in driven]
            if check is None:
                continue
            for pin in cells.input_pins(family):
                for edge in ("rise", "fall"):
                    uncovered += [f"{cell} {pin} {edge} {kind} at {slew:g} ps"
                                  for kind in ("delay", "slew") for slew in check
                                  if (pin, edge, kind, slew) not in driven]
    assert not missing, f"{len(missing)} states have no unseen.json, first {missing[0]}"
    assert not uncovered, f"{len(uncovered)} comparisons not run, first {uncovered[0]}"
    assert records
    missed = [record for record in records if not record["pass"]]
    worst = unseen.worst_by_class(missed) if missed else {}
    text = "\n".join(describe(worst[key]) for key in sorted(worst))
    assert not missed, f"{len(missed)} of {len(records)} comparisons missed, " \
                       f"worst per pin class:\n{text}"


def test_make_variables_are_expanded(tmp_path):
    (tmp_path / "Makefile").write_text("CORNERS := tt ff\nCELLS_tt := A_x1 \\\n  B_x2\n"
                                       "CELLS_ff := $(CELLS_tt)\n")
    (tmp_path / "unseen.mk").write_text("UNSEEN_CORNERS := tt\n")
    makefiles = (tmp_path / "Makefile", tmp_path / "unseen.mk")
    assert sample.variable("CELLS_ff", *makefiles) == ["A_x1", "B_x2"]
    assert sample.variable("UNSEEN_CORNERS", *makefiles) == ["tt"]


def test_gate_fails_on_a_missing_state(tmp_path, root, bounds):
    (tmp_path / "mk").mkdir()
    (tmp_path / "Makefile").write_text(f"CELLS_tt := {CELL}\n")
    (tmp_path / "mk" / "unseen.mk").write_text("UNSEEN_CORNERS := tt\n")
    with pytest.raises(AssertionError, match="have no unseen.json"):
        require_gate(tmp_path, bounds)
    (tmp_path / "mk" / "unseen.mk").write_text("UNSEEN_CORNERS := ss\n")
    with pytest.raises(sample.SampleError, match="no CELLS_ss"):
        require_gate(tmp_path, bounds)


def gate_params():
    found = gated_cells(Path(__file__).resolve().parent.parent)
    return [pytest.param(corner, cell, id=f"{corner}-{cell}",
                         marks=pytest.mark.left_out(cell, corner))
            for corner, names in found.items() for cell in names]


# a cell that misses is left out of the written library and listed as
# left_out:CELL:CORNER; while it is listed its gate must still miss
@pytest.mark.parametrize("corner, cell", gate_params())
def test_no_point_between_the_index_misses(root, bounds, corner, cell):
    require_gate(root, bounds, only=(corner, cell))
