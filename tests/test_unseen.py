# ------------------------------------------------------------------------------
# test_unseen.py      Capacitance models between the index points
# ------------------------------------------------------------------------------
import importlib.util
import json
import math
from pathlib import Path

import pytest

from atterm import cells, cli, sample, unseen
from atterm.corners import corner, model_card
from atterm.state import write_json
from atterm.unseen import UnseenError

INDEX = [5, 10, 20, 40, 80, 160, 320]
PAIR = [5.0, 10.0]
MIDDLE = math.sqrt(50.0)
INSIDE = 0.999
PAST = 1.001
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "unseen"
ROLES = {"CLK": "clock", "D": "data"}
HEADER = {
    "slew_lower_threshold_pct_rise": "10", "slew_upper_threshold_pct_rise": "90",
    "slew_lower_threshold_pct_fall": "10", "slew_upper_threshold_pct_fall": "90",
    "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
    "slew_derate_from_library": "1",
}


@pytest.fixture(scope="module")
def bounds():
    return unseen.bounds()


@pytest.fixture(scope="module")
def pct(bounds):
    return bounds["stage_pct"]


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------
def test_bound_is_read(bounds):
    assert bounds == {"stage_pct": 5.0}


def test_missing_or_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    with pytest.raises(UnseenError, match="missing"):
        unseen.bounds(path)
    path.write_text("[playback]\nstage_pct = = 5\n")
    with pytest.raises(UnseenError, match="limits.toml"):
        unseen.bounds(path)
    path.write_text("[playback]\nstage_pct = -5.0\n")
    with pytest.raises(UnseenError, match="stage_pct"):
        unseen.bounds(path)
    path.write_text("[matrix]\nstage_pct = 5.0\n")
    with pytest.raises(UnseenError, match="no \\[playback\\]"):
        unseen.bounds(path)


# ------------------------------------------------------------------------------
# Interpolation linear in slew
# ------------------------------------------------------------------------------
VALUES = [0.30, 0.35, 0.41, 0.47, 0.52, 0.50, 0.49]


def test_on_the_grid_returns_the_points():
    for slew, value in zip(INDEX, VALUES):
        assert unseen.interpolate(INDEX, VALUES, slew) == pytest.approx(value, abs=1e-15)


def test_off_the_grid_by_hand():
    # 7 ps lies 2/5 of the way from 5 to 10 ps
    assert unseen.interpolate(INDEX, VALUES, 7) == pytest.approx(0.32, rel=1e-12)
    assert unseen.interpolate(INDEX, VALUES, 30) == pytest.approx(0.44, rel=1e-12)


def test_first_and_last_interval():
    assert unseen.interpolate(INDEX, VALUES, 6) == pytest.approx(0.31, rel=1e-12)
    # 300 ps lies 140/160 of the way from 160 to 320 ps
    assert unseen.interpolate(INDEX, VALUES, 300) == pytest.approx(0.49125, rel=1e-12)
    assert unseen.interpolate(INDEX, VALUES, 320) == pytest.approx(0.49, abs=1e-15)


def test_every_midpoint_of_a_curve_whose_points_all_differ():
    values = [1.0, 2.0, 4.0, 3.0, 7.0, 5.0, 6.0]
    weight = math.sqrt(2) - 1               # (sqrt(l h) - l) / (h - l) for h = 2 l
    for low, high, left, right in zip(INDEX, INDEX[1:], values, values[1:]):
        middle = math.sqrt(low * high)
        assert unseen.interpolate(INDEX, values, middle) == pytest.approx(
            left + weight * (right - left), rel=1e-12)
        # log(slew) would read the mean of the two points
        assert unseen.interpolate(INDEX, values, middle) != pytest.approx(
            (left + right) / 2, rel=1e-3)


@pytest.mark.parametrize("slew", [4.999, 320.001, 0.0, -7.0, math.nan, math.inf, None, True])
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
# Single comparisons
# ------------------------------------------------------------------------------
def test_compare_just_inside_and_past(pct):
    # the bound is a share of the direct value
    for sign in (1, -1):
        assert unseen.compare(1.0, 1 / (1 + sign * pct / 100 * INSIDE), pct)["pass"]
        assert not unseen.compare(1.0, 1 / (1 + sign * pct / 100 * PAST), pct)["pass"]


def test_range_just_inside_and_past_both_ends(pct):
    share = pct / 100
    for factor, passes in ((INSIDE, True), (PAST, False)):
        low = unseen.compare_range(0.8 * (1 - share * factor), 0.8, 1.0, pct)
        high = unseen.compare_range(1.0 * (1 + share * factor), 0.8, 1.0, pct)
        assert low["pass"] is passes and high["pass"] is passes
        assert low["error_pct"] == pytest.approx(pct * factor, rel=1e-9)
        assert high["error_pct"] == pytest.approx(pct * factor, rel=1e-9)
    # inside, the figure is the margin to the nearer end
    inside = unseen.compare_range(0.95, 0.8, 1.0, pct)
    assert inside["pass"] and inside["error_pct"] == pytest.approx(-5.0)
    assert unseen.compare_range(0.85, 0.8, 1.0, pct)["error_pct"] == pytest.approx(-6.25)


@pytest.mark.parametrize("values", [(0.9, 1.0, 0.8), (0.0, 0.8, 1.0), (0.9, -0.8, 1.0),
                                    (math.nan, 0.8, 1.0), (0.9, 0.8, math.inf),
                                    ("0.9", 0.8, 1.0), (None, 0.8, 1.0)])
def test_garbled_range_fails(pct, values):
    with pytest.raises(UnseenError):
        unseen.compare_range(*values, pct)


@pytest.mark.parametrize("model, measured", [(1.0, 0.0), (0.0, 1.0), (1.0, -0.5), (True, 1.0),
                                             (math.nan, 1.0), (1.0, math.inf), (None, 1.0)])
def test_empty_or_garbled_measure_fails(model, measured):
    with pytest.raises(UnseenError):
        unseen.compare(model, measured, 5.0)


def test_worst_in_both_orders():
    small = dict(unseen.compare(1.01, 1.0, 5.0), kind="curve", **{"class": "data"})
    large = dict(unseen.compare(1.04, 1.0, 5.0), kind="curve", **{"class": "data"})
    assert unseen.worst([small, large]) is large
    assert unseen.worst([large, small]) is large
    low = dict(unseen.compare(0.96, 1.0, 5.0), kind="curve", **{"class": "data"})
    assert unseen.worst([low, small]) is low
    assert unseen.worst([small, low]) is low
    # ranges: the value nearest an end, inside or past it
    near = unseen.compare_range(0.99, 0.8, 1.0, 5.0)
    far = unseen.compare_range(0.9, 0.8, 1.0, 5.0)
    assert unseen.worst([near, far]) is near
    assert unseen.worst([far, near]) is near
    with pytest.raises(UnseenError):
        unseen.worst([])


def test_worst_by_class_keeps_classes_and_kinds_apart():
    records = [dict(unseen.compare(model, 1.0, 5.0), kind=kind, **{"class": name})
               for model, kind, name in ((1.03, "curve", "clock"),
                                         (1.01, "curve", "clock"),
                                         (1.02, "receiver", "clock"),
                                         (1.04, "curve", "data"))]
    for order in (records, records[::-1]):
        found = unseen.worst_by_class(order)
        assert found[("clock", "curve")]["model"] == 1.03
        assert found[("clock", "receiver")]["model"] == 1.02
        assert found[("data", "curve")]["model"] == 1.04


# ------------------------------------------------------------------------------
# The three comparisons on made-up states
# ------------------------------------------------------------------------------
def made_up(states):
    """Results and direct values at MIDDLE of states {name: (edge, curves, direct)},
    every curve on PAIR and every value in fF, all on pin CLK."""
    results, directs = [], {}
    for name, (edge, curves, direct) in states.items():
        curve = {"pin": "CLK", "edge": edge, "slews_ps": PAIR}
        curve.update({f"{key}_ff": list(values) for key, values in curves.items()})
        results.append({"state": name, "slews_ps": PAIR, "pincap": [curve]})
        entry = {"pin": "CLK", "edge": edge, "slew_ps": MIDDLE}
        entry.update({f"{key}_ff": value for key, value in direct.items()})
        directs[name] = [entry]
    return results, directs


FLAT = {"c_free": [1.0, 1.0], "c1": [1.0, 1.0], "c2": [1.0, 1.0]}
ONES = {"c_free": 1.0, "c1": 1.0, "c2": 1.0}
CLOCK = {"CLK": "clock"}


def falling():
    return ("fall", FLAT, ONES)


def pick(records, kind, quantity, edge="rise", state=None):
    found = [record for record in records if record["kind"] == kind
             and record["quantity"] == quantity and record["edge"] == edge
             and (state is None or record["state"] == state)]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("quantity", unseen.QUANTITIES)
def test_curve_just_inside_and_past(pct, quantity):
    for sign in (1, -1):
        for factor, passes in ((INSIDE, True), (PAST, False)):
            direct = dict(ONES, **{quantity: 1 / (1 + sign * pct / 100 * factor)})
            results, directs = made_up({"A": ("rise", FLAT, direct)})
            records = unseen.curve_records(results[0], directs["A"], [MIDDLE], pct, CLOCK)
            assert len(records) == 3
            assert pick(records, "curve", quantity)["pass"] is passes
            assert all(record["pass"] for record in records if record["quantity"] != quantity)


@pytest.mark.parametrize("quantity", unseen.RECEIVER)
def test_receiver_just_inside_and_past(pct, quantity):
    for sign in (1, -1):
        for factor, passes in ((INSIDE, True), (PAST, False)):
            direct = dict(ONES, **{quantity: 1 / (1 + sign * pct / 100 * factor)})
            results, directs = made_up({"A": ("rise", FLAT, direct), "C": falling()})
            records = unseen.receiver_records(results, directs, [MIDDLE], pct, CLOCK)
            assert len(records) == 4
            assert pick(records, "receiver", quantity)["pass"] is passes
            assert pick(records, "receiver", quantity, "fall")["pass"]


def test_range_just_inside_and_past_both_ends_of_a_pin(pct):
    share = pct / 100
    for factor, passes in ((INSIDE, True), (PAST, False)):
        results, directs = made_up({
            "A": ("rise", dict(FLAT, c_free=[0.8, 0.8]), dict(ONES, c_free=0.8 * (1 - share * factor))),
            "B": ("rise", FLAT, dict(ONES, c_free=1.0 * (1 + share * factor))),
            "C": falling()})
        records = unseen.range_records(results, directs, [MIDDLE], pct, CLOCK)
        assert len(records) == 3
        low, high = (pick(records, "range", "c_free", state=name) for name in "AB")
        assert (low["least"], low["greatest"]) == (0.8, 1.0)
        assert low["pass"] is passes and high["pass"] is passes
        assert pick(records, "range", "c_free", "fall")["pass"]


def test_range_ends_in_both_orders(pct):
    states = {"A": ("rise", dict(FLAT, c_free=[0.8, 0.9]), dict(ONES, c_free=0.85)),
              "B": ("rise", dict(FLAT, c_free=[1.0, 0.95]), dict(ONES, c_free=0.97)),
              "C": falling()}
    for order in ("ABC", "CBA"):
        results, directs = made_up({name: states[name] for name in order})
        record = pick(unseen.range_records(results, directs, [MIDDLE], pct, CLOCK),
                      "range", "c_free", state="A")
        assert (record["least"], record["least_state"], record["least_slew_ps"]) == (0.8, "A", 5.0)
        assert (record["greatest"], record["greatest_state"]) == (1.0, "B")


def test_receiver_takes_the_greatest_direct_value_in_both_orders(pct):
    for first, second in ((0.50, 0.52), (0.52, 0.50)):
        states = {"A": ("rise", dict(FLAT, c1=[0.5, 0.5]), dict(ONES, c1=first)),
                  "B": ("rise", dict(FLAT, c1=[0.5, 0.5]), dict(ONES, c1=second)),
                  "C": falling()}
        for order in ("ABC", "BCA"):
            results, directs = made_up({name: states[name] for name in order})
            record = pick(unseen.receiver_records(results, directs, [MIDDLE], pct, CLOCK),
                          "receiver", "c1")
            assert record["measured"] == 0.52
            assert record["state"] == ("B" if second > first else "A")
    # equal values name the first state in order
    states = {"A": ("rise", FLAT, ONES), "B": ("rise", FLAT, ONES), "C": falling()}
    for order, name in (("ABC", "A"), ("BAC", "B")):
        results, directs = made_up({state: states[state] for state in order})
        records = unseen.receiver_records(results, directs, [MIDDLE], pct, CLOCK)
        assert pick(records, "receiver", "c1")["state"] == name


def test_receiver_table_in_the_last_interval(pct):
    # five index points whose values all differ, checked at the last midpoint
    slews = [5.0, 10.0, 20.0, 40.0, 80.0]
    middle = math.sqrt(40.0 * 80.0)
    weight = (middle - 40.0) / 40.0
    curve = {"pin": "CLK", "edge": "rise", "slews_ps": slews,
             "c_free_ff": [0.9, 1.0, 1.1, 1.3, 1.2], "c1_ff": [0.4, 0.5, 0.7, 0.6, 0.9],
             "c2_ff": [1.1, 1.2, 1.0, 1.4, 1.3]}
    fall = {"pin": "CLK", "edge": "fall", "slews_ps": slews, "c_free_ff": [1.0] * 5,
            "c1_ff": [1.0] * 5, "c2_ff": [1.0] * 5}
    results = [{"state": "A", "pincap": [curve]}, {"state": "C", "pincap": [fall]}]
    c1 = 0.6 + weight * 0.3
    directs = {"A": [{"pin": "CLK", "edge": "rise", "slew_ps": middle, "c_free_ff": 1.25,
                      "c1_ff": c1, "c2_ff": 1.4 - weight * 0.1}],
               "C": [{"pin": "CLK", "edge": "fall", "slew_ps": middle, "c_free_ff": 1.0,
                      "c1_ff": 1.0, "c2_ff": 1.0}]}
    record = pick(unseen.receiver_records(results, directs, [middle], pct, CLOCK),
                  "receiver", "c1")
    assert record["model"] == pytest.approx(c1, rel=1e-12)
    assert record["table_slews_ps"] == [40.0, 80.0]
    assert record["table_states"] == ["A", "A"]


# ------------------------------------------------------------------------------
# The planted pair of crossing states
# ------------------------------------------------------------------------------
def generator():
    spec = importlib.util.spec_from_file_location("make_unseen_cases",
                                                  CASES / "make_unseen_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_planted_case_is_the_generators():
    written = json.loads((CASES / "two_states.json").read_text())
    assert written == json.loads(json.dumps(generator().case()))


def test_each_curve_passes_and_the_written_table_misses(pct):
    case = json.loads((CASES / "two_states.json").read_text())
    results, directs, roles = case["results"], case["direct"], case["roles"]
    check = unseen.check_slews(results[0]["slews_ps"])
    assert check == [pytest.approx(7.0711, abs=1e-4)]

    # each state's own curve
    own = {result["state"]: unseen.curve_records(result, directs[result["state"]], check,
                                                 pct, roles) for result in results}
    for records in own.values():
        assert len(records) == 3 and all(record["pass"] for record in records)
    assert pick(own["A"], "curve", "c1")["model"] == pytest.approx(0.38343, abs=1e-5)
    assert pick(own["B"], "curve", "c1")["model"] == pytest.approx(0.37657, abs=1e-5)

    # the written per-slew greatest reads 0.40 fF against the direct 0.3806 fF
    records = unseen.receiver_records(results, directs, check, pct, roles)
    missed = pick(records, "receiver", "c1")
    assert not missed["pass"]
    assert missed["model"] == pytest.approx(0.40, abs=1e-12)
    assert (missed["measured"], missed["state"]) == (0.3806, "A")
    assert pct < missed["error_pct"] < pct + 0.2
    assert missed["table_states"] == ["A", "B"]
    assert [record["pass"] for record in records if record is not missed] == [True] * 3
    assert all(record["pass"] for record in
               unseen.range_records(results, directs, check, pct, roles))


def test_missing_direct_run_or_curve_fails(pct):
    case = json.loads((CASES / "two_states.json").read_text())
    results, directs, roles = case["results"], case["direct"], case["roles"]
    with pytest.raises(UnseenError, match="A: no direct run of CLK rise at 14.14 ps"):
        unseen.curve_records(results[0], directs["A"], [math.sqrt(200)], pct, roles)
    with pytest.raises(UnseenError, match="B: no direct values"):
        unseen.receiver_records(results, dict(directs, B=[]), [MIDDLE], pct, roles)
    with pytest.raises(UnseenError, match="C: no direct values"):
        unseen.range_records(results, {"A": directs["A"], "B": directs["B"]},
                             [MIDDLE], pct, roles)
    result = json.loads(json.dumps(results[1]))
    del result["pincap"][0]["c2_ff"]
    with pytest.raises(UnseenError, match="B: CLK rise has no c2_ff curve"):
        unseen.curve_records(result, directs["B"], [MIDDLE], pct, roles)
    result["pincap"][0]["c2_ff"] = [0.41, "x"]
    with pytest.raises(UnseenError, match="B CLK rise c2_ff: curve"):
        unseen.curve_records(result, directs["B"], [MIDDLE], pct, roles)
    with pytest.raises(UnseenError, match="no fall edge"):
        unseen.receiver_records(results[:2], directs, [MIDDLE], pct, roles)
    with pytest.raises(UnseenError, match="no input"):
        unseen.range_records(results, directs, [MIDDLE], pct, {"D": "data"})


@pytest.mark.parametrize("change, match", [
    (lambda entry: entry.update(c1_ff=math.nan), "c1_ff nan"),
    (lambda entry: entry.update(c_free_ff="0.7"), "c_free_ff '0.7'"),
    (lambda entry: entry.update(c2_ff=0.0), "c2_ff 0.0"),
    (lambda entry: entry.pop("c2_ff"), "garbled direct entry"),
    (lambda entry: entry.update(slew_ps=None), "direct slew None"),
])
def test_garbled_direct_value_fails(pct, change, match):
    case = json.loads((CASES / "two_states.json").read_text())
    change(case["direct"]["A"][0])
    with pytest.raises(UnseenError, match=f"A: .*{match}"):
        unseen.curve_records(case["results"][0], case["direct"]["A"], [MIDDLE], pct,
                             case["roles"])
    twice = [dict(case["direct"]["B"][0])] * 2
    with pytest.raises(UnseenError, match="B: CLK rise at 7.071 ps twice"):
        unseen.direct_values(twice, "B")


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
def test_direct_runs_of_a_capacitor(tmp_path, level):
    # a capacitor draws the same charge per volt on both sides of the split
    bench = linear_cell(tmp_path, level)
    found = unseen.run_direct(bench, [("A", 7.07), ("A", 226.3)])
    assert len(found) == 2
    assert sorted(bench.written) == sorted(path.name for path in tmp_path.glob("*.raw"))
    assert len(bench.written) == 2
    for values in found:
        assert values == pytest.approx((1.0, 1.0, 1.0), rel=2e-3)


# ------------------------------------------------------------------------------
# State and cell files
# ------------------------------------------------------------------------------
CELL = "DFFHQNx2_ASAP7_75t_R"
SETTING = corner("tt")


def write_results(runs, skip=None, change=None):
    """Made-up results of every state of CELL; each state scales one curve."""
    for number, state in enumerate(cells.states(CELL)):
        if state.name == skip:
            continue
        scale = 1 + 0.01 * number
        curves = [{"pin": pin, "edge": "rise" if level == 0 else "fall", "slews_ps": INDEX,
                   "c_free_ff": [scale * value for value in VALUES],
                   "c1_ff": [0.9 * scale * value for value in VALUES],
                   "c2_ff": [1.1 * scale * value for value in VALUES]}
                  for pin, level in state.levels.items()]
        data = {"cell": CELL, "corner": "tt", "state": state.name, "levels": state.levels,
                "variables": state.variables, "outputs": state.outputs,
                "vdd": SETTING["vdd"], "temp": SETTING["temp"], "load_ff": 1.44,
                "slews_ps": INDEX, "pincap": curves}
        if change is not None and state.name == change[0]:
            change[1](data)
        write_json(runs / "tt" / CELL / state.name / "result.json", data)


def write_unseen(runs, pct, skip=None, change=None):
    """unseen.json of every state, the direct runs read off its own curves."""
    check = unseen.check_slews(INDEX)
    for state in cells.states(CELL):
        if state.name == skip:
            continue
        folder = runs / "tt" / CELL / state.name
        result = json.loads((folder / "result.json").read_text())
        direct = [{"pin": curve["pin"], "edge": curve["edge"], "slew_ps": slew,
                   **{f"{key}_ff": unseen.interpolate(INDEX, curve[f"{key}_ff"], slew)
                      for key in unseen.QUANTITIES}}
                  for curve in result["pincap"] for slew in check]
        data = unseen.state_record(CELL, "tt", result, direct, pct, ROLES)
        data["run"] = {"wall_s": 1.0, "child_cpu_s": 0.5, "own_cpu_s": 0.25,
                       "direct_transients": len(direct)}
        if change is not None and state.name == change[0]:
            change[1](data)
        write_json(folder / "unseen.json", data)


def test_state_result_missing_or_garbled_fails(tmp_path):
    runs = tmp_path / "runs"
    name = cells.states(CELL)[0].name
    folder = runs / "tt" / CELL / name
    with pytest.raises(UnseenError, match=f"state result missing: {folder}/result.json"):
        unseen.run_unseen(CELL, "tt", name, folder)
    folder.mkdir(parents=True)
    (folder / "result.json").write_text('{"cell": ')
    with pytest.raises(UnseenError, match=f"{folder}/result.json: garbled state result"):
        unseen.run_unseen(CELL, "tt", name, folder)
    write_results(runs, change=(name, lambda data: data["pincap"][0]["c1_ff"].__setitem__(2, "nan")))
    with pytest.raises(UnseenError, match=f"{folder}/result.json: CLK rise has c1_ff values"):
        unseen.run_unseen(CELL, "tt", name, folder)
    write_results(runs, change=(name, lambda data: data["pincap"].pop()))
    with pytest.raises(UnseenError, match=f"{folder}/result.json: pincap has no curve for D"):
        unseen.run_unseen(CELL, "tt", name, folder)
    write_results(runs, change=(name, lambda data: data["pincap"][1].pop("c2_ff")))
    with pytest.raises(UnseenError, match=f"{folder}/result.json: malformed result"):
        unseen.run_unseen(CELL, "tt", name, folder)
    write_results(runs)
    with pytest.raises(UnseenError, match="cell.sp missing"):
        unseen.run_unseen(CELL, "tt", name, folder)
    assert not (folder / "unseen.json").exists()


def test_cell_file_from_made_up_states(tmp_path, pct):
    runs = tmp_path / "runs"
    write_results(runs)
    write_unseen(runs, pct)
    out = tmp_path / "proof" / f"{CELL}.json"
    data = unseen.run_cell(CELL, "tt", runs, out)
    states = len(cells.states(CELL))
    kinds = [record["kind"] for record in data["comparisons"]]
    assert kinds.count("range") == states * 2 * 6
    assert kinds.count("receiver") == 2 * 2 * 6 * 2
    assert data["misses"] == 0 and json.loads(out.read_text())["misses"] == 0
    assert data["state_runs"] == {"wall_s": states * 1.0, "child_cpu_s": states * 0.5,
                                  "own_cpu_s": states * 0.25,
                                  "direct_transients": states * 12}


@pytest.mark.parametrize("change, match", [
    (None, "unseen points missing: {path}"),
    (lambda data: data.pop("direct"), "{path}: no direct values"),
    (lambda data: data["direct"].pop(3), "{path}: 1 direct runs missing, first CLK .* at 56.57 ps"),
    (lambda data: data["direct"].append(dict(data["direct"][0], slew_ps=300.0)),
     "{path}: direct run of CLK .* at 300 ps belongs to no input edge"),
    (lambda data: data["direct"][0].update(c2_ff=-0.1), "{path}: CLK .* c2_ff -0.1"),
    (lambda data: data["check_slews_ps"].pop(), "{path}: check slews .* are not the midpoints"),
    (lambda data: data.update(index_ps=INDEX[:-1]), "{path}: index .* is not the results'"),
    (lambda data: data.update(state="CLK1_D1_IQN1"), "{path}: state is 'CLK1_D1_IQN1'"),
    (lambda data: data["run"].pop("wall_s"), "{path}: run figures missing"),
])
def test_garbled_or_missing_unseen_file_fails(tmp_path, pct, change, match):
    runs = tmp_path / "runs"
    name = cells.states(CELL)[2].name
    path = runs / "tt" / CELL / name / "unseen.json"
    write_results(runs)
    if change is None:
        write_unseen(runs, pct, skip=name)
    else:
        write_unseen(runs, pct, change=(name, change))
    out = tmp_path / "out.json"
    with pytest.raises(UnseenError, match=match.format(path=path)):
        unseen.run_cell(CELL, "tt", runs, out)
    path.write_text("[1, 2")
    with pytest.raises(UnseenError, match=f"{path}: garbled unseen points"):
        unseen.run_cell(CELL, "tt", runs, out)
    assert not out.exists()


def test_cell_with_a_missing_or_garbled_result_fails(tmp_path, pct):
    runs = tmp_path / "runs"
    names = [state.name for state in cells.states(CELL)]
    write_results(runs)
    write_unseen(runs, pct)
    path = runs / "tt" / CELL / names[5] / "result.json"
    path.unlink()
    with pytest.raises(UnseenError, match=f"result missing: {path}"):
        unseen.run_cell(CELL, "tt", runs, tmp_path / "out.json")
    write_results(runs, change=(names[5], lambda data: data["pincap"][0]["c2_ff"].pop()))
    with pytest.raises(UnseenError, match=f"{path}: CLK .* 6 c2_ff values for 7"):
        unseen.run_cell(CELL, "tt", runs, tmp_path / "out.json")


def test_commands_exit_non_zero(tmp_path, capsys):
    name = cells.states(CELL)[0].name
    with pytest.raises(SystemExit) as stop:
        cli.main(["unseen", CELL, name, "--folder", str(tmp_path / name)])
    assert stop.value.code != 0
    assert "state result missing" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        cli.main(["unseen-cell", CELL, "--runs", str(tmp_path), "--out",
                  str(tmp_path / "out.json")])
    assert stop.value.code != 0
    assert "result missing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Gate on every state of the gated corners
# ------------------------------------------------------------------------------
def gated_cells(root):
    """Cells of every corner of the judged set."""
    return sample.set_cells(folder=root / "sets")


def describe(record):
    where = (f"{record['cell']} {record['pin']} {record['edge']} {record['quantity']} "
             f"at {record['slew_ps']:.3g} ps, state {record['state']}")
    if record["kind"] == "range":
        figure = (f"direct {record['measured']:.4g} fF against the range "
                  f"{record['least']:.4g} to {record['greatest']:.4g} fF "
                  f"({record['error_pct']:+.1f}% past its nearer end)")
    else:
        figure = (f"model {record['model']:.4g} fF against direct "
                  f"{record['measured']:.4g} fF ({record['error_pct']:+.1f}%)")
    return f"{record['class']} {record['kind']}: {where}, {figure}"


def again(record, pct):
    """The record's pass taken again from the locked bound."""
    if record["kind"] == "range":
        return unseen.compare_range(record["measured"], record["least"],
                                    record["greatest"], pct)
    return unseen.compare(record["model"], record["measured"], pct)


def require_gate(root, bounds, only=None):
    pct = bounds["stage_pct"]
    missing, records, uncovered = [], [], []
    for corner_name, names in gated_cells(root).items():
        for cell in names:
            if only is not None and (corner_name, cell) != only:
                continue
            _, family = cells.family_of(cell)
            inputs = cells.input_pins(family)
            states = cells.states(cell)
            found = set()

            def take(path, record, state):
                redone = again(record, pct)
                assert redone["pass"] == record["pass"], f"{path}: {record}"
                records.append(dict(record, **redone, cell=cell, state=state))
                found.add((record["kind"], record["quantity"], record["pin"],
                           record["edge"], round(record["slew_ps"], 6),
                           state if record["kind"] != "receiver" else None))

            # curves, one file per state
            check = None
            for state in states:
                path = root / "build" / "runs" / corner_name / cell / state.name / "unseen.json"
                if not path.is_file():
                    missing.append(str(path))
                    continue
                data = json.loads(path.read_text())
                check = [round(slew, 6) for slew in unseen.check_slews(data["index_ps"])]
                assert [round(slew, 6) for slew in data["check_slews_ps"]] == check, path
                for record in data["comparisons"]:
                    assert record["kind"] == "curve", path
                    take(path, record, state.name)

            # ranges and receiver tables, one file per cell
            path = root / "build" / "proof" / "unseen" / corner_name / f"{cell}.json"
            if not path.is_file():
                missing.append(str(path))
                continue
            data = json.loads(path.read_text())
            assert data["states"] == [state.name for state in states], path
            if check is None:
                check = [round(slew, 6) for slew in unseen.check_slews(data["index_ps"])]
            assert [round(slew, 6) for slew in data["check_slews_ps"]] == check, path
            for record in data["comparisons"]:
                assert record["kind"] in ("range", "receiver"), path
                take(path, record, record["state"])

            # every comparison is there
            wanted = []
            for state in states:
                for pin in inputs:
                    edge = "rise" if state.levels[pin] == 0 else "fall"
                    wanted += [("curve", quantity, pin, edge, slew, state.name)
                               for quantity in unseen.QUANTITIES for slew in check]
                    wanted += [("range", "c_free", pin, edge, slew, state.name)
                               for slew in check]
            wanted += [("receiver", quantity, pin, edge, slew, None)
                       for pin in inputs for edge in unseen.EDGES
                       for quantity in unseen.RECEIVER for slew in check]
            uncovered += [f"{cell} {' '.join(str(part) for part in key if part is not None)}"
                          for key in wanted if key not in found]
    assert not missing, f"{len(missing)} unseen files missing, first {missing[0]}"
    assert not uncovered, f"{len(uncovered)} comparisons not run, first {uncovered[0]}"
    assert records
    missed = [record for record in records if not record["pass"]]
    worst = unseen.worst_by_class(missed) if missed else {}
    text = "\n".join(describe(worst[key]) for key in sorted(worst))
    assert not missed, f"{len(missed)} of {len(records)} comparisons missed, " \
                       f"worst per pin class and kind:\n{text}"


def made_up_root(tmp_path, pct):
    (tmp_path / "sets").mkdir()
    sample.set_path(folder=tmp_path / "sets").write_text(f"tt {CELL}\n")
    runs = tmp_path / "build" / "runs"
    write_results(runs)
    write_unseen(runs, pct)
    out = tmp_path / "build" / "proof" / "unseen" / "tt" / f"{CELL}.json"
    unseen.run_cell(CELL, "tt", runs, out)
    return runs, out


def test_gate_holds_on_made_up_states(tmp_path, bounds):
    made_up_root(tmp_path, bounds["stage_pct"])
    require_gate(tmp_path, bounds)


def test_gate_fails_on_a_missing_state_or_cell(tmp_path, bounds):
    runs, out = made_up_root(tmp_path, bounds["stage_pct"])
    out.unlink()
    with pytest.raises(AssertionError, match=f"1 unseen files missing, first {out}"):
        require_gate(tmp_path, bounds)
    path = runs / "tt" / CELL / cells.states(CELL)[4].name / "unseen.json"
    path.unlink()
    with pytest.raises(AssertionError, match=f"2 unseen files missing, first {path}"):
        require_gate(tmp_path, bounds)
    sample.set_path(folder=tmp_path / "sets").write_text(f"xx {CELL}\n")
    with pytest.raises(sample.SampleError, match="'xx' is not one of tt, ff, ss"):
        require_gate(tmp_path, bounds)


def test_gate_fails_on_a_comparison_not_run(tmp_path, bounds):
    runs, out = made_up_root(tmp_path, bounds["stage_pct"])
    data = json.loads(out.read_text())
    data["comparisons"] = [record for record in data["comparisons"]
                           if not (record["kind"] == "receiver" and record["pin"] == "D"
                                   and record["edge"] == "fall" and record["quantity"] == "c2")]
    out.write_text(json.dumps(data))
    with pytest.raises(AssertionError, match="6 comparisons not run, first .* receiver c2 D fall"):
        require_gate(tmp_path, bounds)


def test_gate_fails_on_a_pass_the_bound_does_not_give(tmp_path, bounds):
    runs, out = made_up_root(tmp_path, bounds["stage_pct"])
    path = runs / "tt" / CELL / cells.states(CELL)[1].name / "unseen.json"
    data = json.loads(path.read_text())
    data["comparisons"][0]["model"] *= 1.2
    path.write_text(json.dumps(data))
    with pytest.raises(AssertionError, match=str(path)):
        require_gate(tmp_path, bounds)


def test_gate_names_the_worst_miss_of_each_class_and_kind(tmp_path, bounds):
    pct = bounds["stage_pct"]
    runs, out = made_up_root(tmp_path, pct)
    states = [state.name for state in cells.states(CELL)]

    # two curve misses of the clock in unequal size, one of the data pin
    def bend(data):
        for record in data["comparisons"]:
            if (record["pin"], record["quantity"]) == ("CLK", "c1"):
                record.update(unseen.compare(record["measured"] * 1.07, record["measured"], pct))
            if (record["pin"], record["quantity"], record["slew_ps"]) == \
                    ("D", "c2", data["check_slews_ps"][-1]):
                record.update(unseen.compare(record["measured"] * 0.9, record["measured"], pct))
        data["comparisons"][0].update(unseen.compare(
            data["comparisons"][0]["measured"] * 1.08, data["comparisons"][0]["measured"], pct))

    write_unseen(runs, pct, change=(states[3], bend))
    unseen.run_cell(CELL, "tt", runs, out)
    with pytest.raises(AssertionError) as failure:
        require_gate(tmp_path, bounds)
    text = str(failure.value)
    assert "8 of" in text
    assert f"clock curve: {CELL} CLK rise c_free at 7.07 ps, state {states[3]}" in text
    assert "(+8.0%)" in text
    assert f"data curve: {CELL} D fall c2 at 226 ps, state {states[3]}" in text
    assert "(-10.0%)" in text


def gate_params():
    found = gated_cells(ROOT)
    return [pytest.param(corner_name, cell, id=f"{corner_name}-{cell}",
                         marks=pytest.mark.left_out(cell, corner_name, "points between the index"))
            for corner_name, names in found.items() for cell in names]


# a cell that misses is left out of the written library and listed as
# left_out:CELL:CORNER; while it is listed its gate must still miss
@pytest.mark.gate
@pytest.mark.parametrize("corner_name, cell", gate_params())
def test_no_point_between_the_index_misses(root, bounds, corner_name, cell):
    require_gate(root, bounds, only=(corner_name, cell))


def test_folder_serves_one_state(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["unseen", CELL, "CLK0_D0_IQN0", "CLK0_D0_IQN1", "--folder", str(tmp_path)])
    assert stop.value.code != 0
    assert "--folder serves one state" in capsys.readouterr().err
