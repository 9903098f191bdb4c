# ------------------------------------------------------------------------------
# test_receiver.py    Receiver tables played back behind real drivers
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from atterm import cells, cli, liberty, receiver, shipped
from atterm.corners import corner, model_card
from atterm.netlist import extract
from atterm.receiver import ReceiverError
from atterm.spice import SpiceError
from atterm.state import write_json

ROOT = Path(__file__).resolve().parent.parent
INDEX = [5, 10, 20, 40, 80, 160, 320]
CHECK = [math.sqrt(low * high) for low, high in zip(INDEX, INDEX[1:])]
INSIDE = 0.999
PAST = 1.001
LN2 = math.log(2)
LN9 = math.log(9)
CELL = "DFFHQNx2_ASAP7_75t_R"
TAG = "set sample, commit abc1234, 2026-12-20"
UNMEASURED = "state CLK0_D0_IQN0: no resistor within 0.001 of the slew"
SETTING = corner("tt")
HEADER = {
    "slew_lower_threshold_pct_rise": "10", "slew_upper_threshold_pct_rise": "90",
    "slew_lower_threshold_pct_fall": "10", "slew_upper_threshold_pct_fall": "90",
    "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
    "slew_derate_from_library": "1",
}


@pytest.fixture(scope="module")
def bounds():
    return receiver.bounds()


@pytest.fixture(scope="module")
def own():
    return receiver.constants()


# ------------------------------------------------------------------------------
# Limits and constants
# ------------------------------------------------------------------------------
def test_bounds_are_read(bounds):
    assert bounds == {"stage_pct": 5.0, "stage_ps": 2.0}


def test_missing_or_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    with pytest.raises(ReceiverError, match="missing"):
        receiver.bounds(path)
    path.write_text("[playback]\nstage_pct = = 5\n")
    with pytest.raises(ReceiverError, match="limits.toml"):
        receiver.bounds(path)
    path.write_text("[playback]\nstage_pct = 5.0\nstage_ps = -2.0\n")
    with pytest.raises(ReceiverError, match="stage_ps"):
        receiver.bounds(path)


def test_constants_are_present(own):
    assert own["inverters"] == ["INVxp33_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                                "INVx2_ASAP7_75t_R"]
    assert own["driver_kohm"] == [5, 20, 80]
    assert own["iterations"] >= 2 and 0 < own["settle_share"] < 0.01
    # the active inverter's series resistor is ideal next to every resistor
    assert 1e3 * own["hold_ohm"] <= 1e3 * min(own["driver_kohm"])


def test_missing_constants_fail(monkeypatch, own):
    monkeypatch.setattr(cells, "method", lambda: {"spice": {}})
    with pytest.raises(ReceiverError, match="no \\[receiver\\] table"):
        receiver.constants()
    short = {key: value for key, value in own.items() if key != "step_width_share"}
    monkeypatch.setattr(cells, "method", lambda: {"receiver": short})
    with pytest.raises(ReceiverError, match="no step_width_share"):
        receiver.constants()


# ------------------------------------------------------------------------------
# Comparisons at their bounds
# ------------------------------------------------------------------------------
def test_share_and_floor_just_inside_and_past(bounds):
    pct, floor = bounds["stage_pct"], bounds["stage_ps"]
    # 100 ps is held by 5 ps, 10 ps by the 2 ps floor
    for measured, bound in ((100.0, 5.0), (10.0, 2.0)):
        for sign in (1, -1):
            inside = receiver.compare(measured + sign * bound * INSIDE, measured, pct, floor)
            assert inside["pass"] and inside["bound_ps"] == pytest.approx(bound)
            past = receiver.compare(measured + sign * bound * PAST, measured, pct, floor)
            assert not past["pass"]
    record = receiver.compare(13.5, 16.5, pct, floor)
    assert record["error_pct"] == pytest.approx(-100 * 3 / 16.5)
    assert record["used"] == pytest.approx(1.5)


@pytest.mark.parametrize("model, measured", [(1.0, 0.0), (0.0, 1.0), (1.0, -0.5),
                                             (math.nan, 1.0), (1.0, math.inf),
                                             (None, 1.0), (True, 1.0)])
def test_garbled_figure_fails(model, measured):
    with pytest.raises(ReceiverError, match="not a positive number"):
        receiver.compare(model, measured, 5.0, 2.0)


def record_of(delay, slew, bounds, transistor=10.0, **where):
    found = {kind: receiver.compare(value, transistor, bounds["stage_pct"], bounds["stage_ps"])
             for kind, value in (("delay", delay), ("slew", slew))}
    return dict(where, **found, **{"pass": all(item["pass"] for item in found.values())})


def test_worst_in_both_orders(bounds):
    early = record_of(9.0, 10.5, bounds, name="early")
    late = record_of(12.5, 10.1, bounds, name="late")
    for order in ([early, late], [late, early]):
        assert receiver.worst(order, "delay")["name"] == "late"
        assert receiver.worst(order, "slew")["name"] == "early"
    # a short figure counts as much as a long one
    short = record_of(7.0, 10.0, bounds, name="short")
    for order in ([short, late], [late, short]):
        assert receiver.worst(order, "delay")["name"] == "short"
    with pytest.raises(ReceiverError, match="no comparison"):
        receiver.worst([], "delay")


# ------------------------------------------------------------------------------
# Written tables and the states played
# ------------------------------------------------------------------------------
def result_of(name, curves):
    """A made-up state result of CELL; curves hold (pin, edge, c_free, c1, c2)."""
    return {"state": name, "slews_ps": INDEX, "pincap": [
        {"pin": pin, "edge": edge, "slews_ps": INDEX, "c_free_ff": list(free),
         "c1_ff": list(first), "c2_ff": list(second)}
        for pin, edge, free, first, second in curves]}


LOW = [0.30] * 7
HIGH = [0.40] * 7
MIXED = [0.40, 0.40, 0.40, 0.30, 0.30, 0.30, 0.30]
OTHERS = [("D", "rise", LOW, LOW, LOW), ("CLK", "fall", LOW, LOW, LOW),
          ("D", "fall", LOW, LOW, LOW)]


def test_every_state_that_measures_an_edge_plays_it_in_both_orders():
    order = ["A", "B", "C"]
    first = result_of("A", [("CLK", "rise", LOW, HIGH, LOW)] + OTHERS)
    second = result_of("B", [("CLK", "rise", LOW, LOW, HIGH)])
    never = result_of("C", [("CLK", "rise", HIGH, LOW, LOW)])
    for results in ([first, second, never], [never, second, first], [second, never, first]):
        tables, played = receiver.played_pins(results, CELL, order)
        # C sets neither table and still plays, because it may be the slowest
        assert played[("CLK", "rise")] == ["A", "B", "C"]
        assert played[("D", "rise")] == ["A"]
        assert tables["CLK"]["rise"]["c1_states"] == ["A"] * 7
        assert tables["CLK"]["rise"]["c2_states"] == ["B"] * 7


def test_result_of_an_unknown_state_fails():
    first = result_of("A", [("CLK", "rise", LOW, HIGH, LOW)] + OTHERS)
    stranger = result_of("Z", [("CLK", "rise", LOW, LOW, HIGH)])
    with pytest.raises(ReceiverError, match="results name states Z"):
        receiver.played_pins([first, stranger], CELL, ["A", "B"])


def test_free_table_takes_the_greatest_in_both_orders():
    first = result_of("A", [("CLK", "rise", MIXED, LOW, LOW)])
    second = result_of("B", [("CLK", "rise", MIXED[::-1], LOW, LOW)])
    for results in ([first, second], [second, first]):
        table = receiver.free_table(results, "CLK", "rise")
        assert table["c_free_ff"] == [0.40] * 3 + [0.30] + [0.40] * 3
        assert table["c_free_states"][:3] == ["A"] * 3
        assert table["c_free_states"][4:] == ["B"] * 3


def test_free_table_of_a_missing_edge_or_other_slews_fails():
    with pytest.raises(ReceiverError, match="no state gives D fall"):
        receiver.free_table([result_of("A", [("CLK", "rise", LOW, LOW, LOW)])], "D", "fall")
    other = result_of("B", [("CLK", "rise", LOW, LOW, LOW)])
    other["pincap"][0]["slews_ps"] = INDEX[:-1] + [300]
    with pytest.raises(ReceiverError, match="state B has slews"):
        receiver.free_table([result_of("A", [("CLK", "rise", LOW, LOW, LOW)]), other],
                            "CLK", "rise")


VALUES = [0.30, 0.35, 0.41, 0.47, 0.52, 0.50, 0.49]


def test_table_read_linearly_off_the_grid_and_in_the_last_interval():
    assert receiver.table_value(INDEX, VALUES, 7.0, "t") == pytest.approx(0.32, rel=1e-12)
    # 226.3 ps lies (226.3 - 160) / 160 of the way along the last interval
    share = (CHECK[-1] - 160) / 160
    assert receiver.table_value(INDEX, VALUES, CHECK[-1], "t") == pytest.approx(
        0.50 - 0.01 * share, rel=1e-12)
    assert receiver.table_value(INDEX, VALUES, 300.0, "t") == pytest.approx(
        0.50 - 0.01 * 140 / 160, rel=1e-12)


def test_table_read_past_the_index_holds_its_end():
    assert receiver.read_slew(INDEX, 4.999) == 5.0
    assert receiver.read_slew(INDEX, 5.001) == 5.001
    assert receiver.read_slew(INDEX, 320.001) == 320.0
    assert receiver.read_slew(INDEX, 319.999) == 319.999
    assert receiver.table_value(INDEX, VALUES, 3.8, "t") == 0.30
    assert receiver.table_value(INDEX, VALUES, 400.0, "t") == 0.49


@pytest.mark.parametrize("slew", [math.nan, math.inf, None, True, "7"])
def test_garbled_slew_fails(slew):
    with pytest.raises(ReceiverError, match="where: slew"):
        receiver.table_value(INDEX, VALUES, slew, "where")


def test_garbled_table_fails_with_its_place():
    with pytest.raises(ReceiverError, match="CLK rise: curve: 6 values for 7"):
        receiver.table_value(INDEX, VALUES[:6], 7.0, "CLK rise")


# ------------------------------------------------------------------------------
# Linear load in closed form and the resistance cap
# ------------------------------------------------------------------------------
def test_ramp_response_in_closed_form():
    # a ramp much shorter than R C is a step: ln 2 R C to the middle, ln 9 R C
    # from 10% to 90%
    delay, slew = receiver.linear_edge(1e-3, 100.0, 0.1, 0.9, 0.5, 1.0)
    assert delay == pytest.approx(LN2 * 100, rel=1e-4)
    assert slew == pytest.approx(LN9 * 100, rel=1e-4)
    # a ramp much longer than R C lags it by R C with its own slew
    delay, slew = receiver.linear_edge(1000.0, 1.0, 0.1, 0.9, 0.5, 1.0)
    assert delay == pytest.approx(1.0, rel=1e-3)
    assert slew == pytest.approx(800.0, rel=1e-3)
    ramp, tau = 50.0, 20.0
    assert receiver.ramp_response(ramp, ramp, tau) == pytest.approx(
        1 - tau / ramp * (1 - math.exp(-ramp / tau)))
    assert receiver.ramp_response(ramp + 1e-9, ramp, tau) == pytest.approx(
        receiver.ramp_response(ramp, ramp, tau), abs=1e-9)


def test_resistance_limit_keeps_the_pin_inside(own):
    target = own["slew_headroom"] * INDEX[-1]
    ramp = CHECK[-1] / 0.8
    # the greatest rising CLK of ICGx3_ASAP7_75t_R at tt is about 2.28 fF
    limit = receiver.resistance_limit(2.28, CHECK[-1], INDEX[-1], 0.1, 0.9, 1.0,
                                      own["slew_headroom"], own["step_kohm"])
    assert 5 < limit < 80
    inside = receiver.linear_edge(ramp, limit * 2.28, 0.1, 0.9, 0.5, 1.0)[1]
    past = receiver.linear_edge(ramp, (limit + own["step_kohm"]) * 2.28,
                                0.1, 0.9, 0.5, 1.0)[1]
    assert inside <= target < past
    assert receiver.driver_resistances(own["driver_kohm"], limit) == [
        {"kohm": 5.0, "nominal_kohm": [5.0]}, {"kohm": 20.0, "nominal_kohm": [20.0]},
        {"kohm": limit, "nominal_kohm": [80.0]}]
    # a small pin keeps every nominal resistance
    small = receiver.resistance_limit(0.5, CHECK[-1], INDEX[-1], 0.1, 0.9, 1.0,
                                      own["slew_headroom"], own["step_kohm"])
    assert small > 80
    assert [item["kohm"] for item in receiver.driver_resistances([5, 20, 80], small)] == \
        [5, 20, 80]
    # two nominal resistances over the limit fall together
    assert receiver.driver_resistances([5, 20, 80], 12.0) == [
        {"kohm": 5.0, "nominal_kohm": [5.0]}, {"kohm": 12.0, "nominal_kohm": [20.0, 80.0]}]


def test_source_slew_past_the_headroom_fails():
    with pytest.raises(ReceiverError, match="no room"):
        receiver.resistance_limit(1.0, 310, 320, 0.1, 0.9, 1.0, 0.95, 0.1)


def test_plan_holds_every_inverter_and_the_capped_resistors(own):
    limit, drivers = receiver.plan_drivers(2.28, CHECK, INDEX, HEADER, "rise", own)
    assert [driver["driver"] for driver in drivers[:3]] == own["inverters"]
    assert {driver["kind"] for driver in drivers[:3]} == {"inverter"}
    assert [driver["kohm"] for driver in drivers[3:]] == [5.0, 20.0, limit]
    assert drivers[-1]["driver"] == f"{limit:g} kOhm"
    assert drivers[-1]["nominal_kohm"] == [80.0]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def straight(rising=True, scale=1.0, inverted=False):
    time = np.linspace(0, 200e-12, 2001)
    source = 0.7 * np.clip((time - 20e-12) / 50e-12, 0, 1)
    pin = 0.7 * np.clip((time - 30e-12) / 100e-12, 0, 1) * scale
    if not rising:
        source, pin = 0.7 - source, 0.7 - pin
    if inverted:
        source = 0.7 - source
    return time, source, pin


@pytest.mark.parametrize("inverted", [False, True])
def test_edge_times_both_edges(inverted):
    for rising in (True, False):
        delay, slew = receiver.edge_times(*straight(rising, inverted=inverted),
                                          0.7, 0.1, 0.9, 0.5, 1.0)
        assert delay == pytest.approx(80 - 45, rel=1e-6)
        assert slew == pytest.approx(80, rel=1e-6)


def test_edge_times_with_a_derate_and_another_source_threshold():
    delay, slew = receiver.edge_times(*straight(), 0.7, 0.1, 0.9, 0.5, 0.5, 0.4)
    assert delay == pytest.approx(80 - 40, rel=1e-6)
    assert slew == pytest.approx(160, rel=1e-6)


def test_no_crossing_fails():
    with pytest.raises(ReceiverError, match="never crosses"):
        receiver.edge_times(*straight(scale=0.8), 0.7, 0.1, 0.9, 0.5, 1.0)


def test_empty_or_garbled_waveform_fails():
    time, source, pin = straight()
    with pytest.raises(ReceiverError, match="empty"):
        receiver.edge_times(time[:0], source[:0], pin[:0], 0.7, 0.1, 0.9, 0.5, 1.0)
    with pytest.raises(ReceiverError, match="differ in length"):
        receiver.edge_times(time, source, pin[:-1], 0.7, 0.1, 0.9, 0.5, 1.0)
    pin[900] = math.nan
    with pytest.raises(ReceiverError, match="not a number"):
        receiver.edge_times(time, source, pin, 0.7, 0.1, 0.9, 0.5, 1.0)


def test_missing_or_garbled_raw_file_fails_with_its_name(tmp_path):
    with pytest.raises(SpiceError, match="rt_CLK_0.raw was not written"):
        receiver._plot(tmp_path, "rt_CLK_0.raw", ["v(clk)"])
    (tmp_path / "rt_CLK_1.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(ReceiverError, match="rt_CLK_1.raw: garbled raw file"):
        receiver._plot(tmp_path, "rt_CLK_1.raw", ["v(clk)"])


# ------------------------------------------------------------------------------
# Two-piece load in numpy against the model deck
# ------------------------------------------------------------------------------
def numpy_edge(kohm, c1_ff, c2_ff, slew_ps, rising, own, stop_ps=100.0, step_ps=0.002):
    ramp = slew_ps / 0.8
    time = np.arange(0.0, stop_ps, step_ps)
    source = 0.7 * np.clip((time - 20.0) / ramp, 0, 1)
    if not rising:
        source = 0.7 - source
    pin = receiver.two_piece_response(time, source, kohm, c1_ff, c2_ff, 0.7, 0.5,
                                      own["step_width_share"], rising)
    return receiver.edge_times(time * 1e-12, source, pin, 0.7, 0.1, 0.9, 0.5, 1.0)


def test_numpy_load_of_equal_pieces_is_the_closed_form(own):
    delay, slew = numpy_edge(20.0, 0.5, 0.5, CHECK[0], True, own)
    closed = receiver.linear_edge(CHECK[0] / 0.8, 10.0, 0.1, 0.9, 0.5, 1.0)
    assert (delay, slew) == pytest.approx(closed, rel=1e-4)


def capacitor_bench(folder, level=0, farads="1f"):
    """A testbench whose cell is one grounded capacitor on pin A."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(
        f".subckt LINCAP VSS VDD A Y\nC1 A VSS {farads}\nR1 Y VSS 1k\n.ends\n")
    (folder / "nodeset.inc").write_text("\n")
    (folder / "ic.inc").write_text("\n")
    own = receiver.constants()
    bench = receiver.Testbench(
        "LINCAP", "A", "tt", folder, ["VSS", "VDD", "A", "Y"], {"A": level}, ["Y"], 1.0,
        SETTING["vdd"], SETTING["temp"], model_card("tt"), HEADER,
        inverters=[extract(name) for name in own["inverters"]], own=own)
    bench.write_drivers()
    return bench


def model_point(edge, driver, slew, c1, c2, cf, window_ff=None, d1=None, d2=None):
    """A model point whose driven pieces are the ideal ones unless given."""
    d1, d2 = d1 or c1, d2 or c2
    return {"pin": "A", "edge": edge, "driver": driver, "slew_ps": slew,
            "window_ff": window_ff or max(c1, c2, d1, d2, cf), "c1_ff": c1, "c2_ff": c2,
            "d1_ff": d1, "d2_ff": d2, "cf_ff": cf}


def flat(point, farads):
    """A point whose every load is farads."""
    return dict(point, **{f"{key}_ff": farads for key in receiver.TABLE_KEYS})


RESISTOR = {"driver": "20 kOhm", "kind": "resistor", "kohm": 20.0, "nominal_kohm": [20.0]}
C1, C2 = 0.33, 0.64
TOLERANCE = 0.02


def test_model_deck_against_numpy(tmp_path, own):
    bench = capacitor_bench(tmp_path)
    cases = [(edge, first, second) for edge in ("rise", "fall")
             for first, second in ((C1, C2), (C2, C1))]
    # the driven pieces are the ideal ones exchanged, so a load wired to the
    # other's pieces is caught
    found = receiver.run_models(bench, [model_point(edge, RESISTOR, CHECK[0], first, second,
                                                    first, d1=second, d2=first)
                                        for edge, first, second in cases], "numpy")
    figures = {}
    for (edge, first, second), loads in zip(cases, found):
        two, one = loads["two"], loads["one"]
        expected = numpy_edge(20.0, first, second, CHECK[0], edge == "rise", own)
        assert two == pytest.approx(expected, rel=TOLERANCE), (edge, first, second)
        assert loads["drv"] == pytest.approx(numpy_edge(20.0, second, first, CHECK[0],
                                                        edge == "rise", own),
                                             rel=TOLERANCE), (edge, first, second)
        # the one capacitor of C1 is the closed form
        assert one == pytest.approx(receiver.linear_edge(CHECK[0] / 0.8, 20 * first,
                                                         0.1, 0.9, 0.5, 1.0), rel=TOLERANCE)
        figures[(edge, first)] = two
    # C1 and C2 exchanged move both figures by far more than the tolerance
    for edge in ("rise", "fall"):
        for kind in (0, 1):
            right, swapped = figures[(edge, C1)][kind], figures[(edge, C2)][kind]
            assert abs(swapped - right) > 10 * TOLERANCE * right


def test_factor_of_two_is_caught(tmp_path, own):
    bench = capacitor_bench(tmp_path)
    loads, = receiver.run_models(bench, [model_point("rise", RESISTOR, CHECK[0],
                                                     2 * C1, 2 * C2, C1, d1=C1, d2=C2)],
                                 "double")
    expected = numpy_edge(20.0, C1, C2, CHECK[0], True, own)
    for found, right in zip(loads["two"], expected):
        assert abs(found - right) > 10 * TOLERANCE * right
    # the driven load of the right pieces beside it is not moved
    assert loads["drv"] == pytest.approx(expected, rel=TOLERANCE)


# ------------------------------------------------------------------------------
# Transistor and model decks on a capacitor
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level", [0, 1])
def test_transistor_deck_on_a_capacitor_by_hand(tmp_path, level):
    # 100 kOhm and 1 fF behind a fast ramp is nearly a step: ln 2 R C = 69.3 ps
    # and ln 9 R C = 219.7 ps; 20 kOhm behind 7.07 ps gives the ramp response
    bench = capacitor_bench(tmp_path, level)
    edge = receiver.own_edge(level)
    step = dict(RESISTOR, driver="100 kOhm", kohm=100.0)
    points = [{"pin": "A", "edge": edge, "driver": step, "slew_ps": 0.01, "window_ff": 1.0},
              {"pin": "A", "edge": edge, "driver": RESISTOR, "slew_ps": CHECK[0],
               "window_ff": 1.0}]
    (step_delay, step_slew), (ramp_delay, ramp_slew) = receiver.run_transistor(bench, points)
    assert step_delay == pytest.approx(LN2 * 100, rel=2e-3)
    assert step_slew == pytest.approx(LN9 * 100, rel=2e-3)
    delay, slew = receiver.linear_edge(CHECK[0] / 0.8, 20.0, 0.1, 0.9, 0.5, 1.0)
    assert (ramp_delay, ramp_slew) == pytest.approx((delay, slew), rel=2e-3)


@pytest.mark.parametrize("level", [0, 1])
def test_inverters_drive_both_decks_alike(tmp_path, level, own):
    # behind the same inverter, a 1 fF cell and a model of 1 fF in both pieces
    # must give the same pin, so the wiring and the source of the two decks agree
    bench = capacitor_bench(tmp_path, level)
    edge = receiver.own_edge(level)
    points = [{"pin": "A", "edge": edge, "driver": {"driver": name, "kind": "inverter"},
               "slew_ps": slew, "window_ff": 1.0}
              for name in own["inverters"] for slew in (CHECK[0], CHECK[-1])]
    transistor = receiver.run_transistor(bench, points)
    models = receiver.run_models(bench, [flat(point, 1.0) for point in points], "alike")
    for point, figures, loads in zip(points, transistor, models):
        assert figures[0] > 0 and figures[1] > 0
        for load in receiver.LOADS:
            assert loads[load] == pytest.approx(figures, rel=5e-3), \
                (point["driver"]["driver"], load)
    # a weaker inverter is slower
    slows = [figures[1] for figures in transistor[::2]]
    assert slows[0] > slows[1] > slows[2]


def test_points_group_by_pin_and_driver():
    inverter = {"driver": "INVx1_ASAP7_75t_R", "kind": "inverter"}
    points = [{"pin": pin, "driver": driver} for pin, driver in
              (("A", RESISTOR), ("B", RESISTOR), ("A", inverter), ("A", RESISTOR),
               ("B", RESISTOR))]
    assert receiver.driver_groups(points) == [
        (("A", "20 kOhm"), [0, 3]), (("B", "20 kOhm"), [1, 4]),
        (("A", "INVx1_ASAP7_75t_R"), [2])]


def test_each_deck_holds_its_own_driver_alone(tmp_path, own):
    # an idle kit inverter costs as much per step as an active one, so a deck
    # holds one driver, and a resistor deck of the model holds no transistor
    bench = capacitor_bench(tmp_path)
    inverter = {"driver": own["inverters"][0], "kind": "inverter"}
    points = [{"pin": "A", "edge": "rise", "driver": driver, "slew_ps": CHECK[0],
               "window_ff": 1.0} for driver in (RESISTOR, inverter, RESISTOR)]
    receiver.run_transistor(bench, points)
    receiver.run_models(bench, [flat(point, 1.0) for point in points], "one")
    # every raw file stays until the state's comparisons are written
    assert sorted(bench.written) == sorted(path.name for path in tmp_path.glob("*.raw"))
    assert len(bench.written) == 2 * len(points)
    decks = {path.name: path.read_text() for path in tmp_path.glob("receiver_*.sp")
             if path.name != receiver.DRIVERS}
    assert sorted(decks) == sorted([
        "receiver_transistor_A_20_kOhm.sp", f"receiver_transistor_A_{own['inverters'][0]}.sp",
        "receiver_model_one_20_kOhm.sp", f"receiver_model_one_{own['inverters'][0]}.sp"])
    for name, text in decks.items():
        instances = [line for line in text.splitlines()
                     if line[:1] in "Xx" and "INV" in line.upper()]
        tran = text.count("\ntran ")
        if "kOhm" in name:
            assert not instances and receiver.DRIVERS not in text, name
            assert tran == 2, name
        else:
            assert len(instances) == (1 if "transistor" in name else len(receiver.LOADS)), name
            assert tran == 1, name
    assert "7nm_TT.pm" not in decks["receiver_model_one_20_kOhm.sp"]
    # behind a resistor the pin sits at its source's level at the operating point
    assert "\n.ic v(A)=0\n" in decks["receiver_transistor_A_20_kOhm.sp"]
    assert ".ic v(A)" not in decks[f"receiver_transistor_A_{own['inverters'][0]}.sp"]


RISING_TABLE = (INDEX, [1.0, 1.1, 1.25, 1.4, 1.5, 1.55, 1.58])


def settle_point(tables, driver=RESISTOR, slew=CHECK[0]):
    """tables: c1, c2 and cf, and d1 and d2 where given, else c1 and c2."""
    c1, c2, cf = tables[:3]
    d1, d2 = tables[3:] or (c1, c2)
    return {"pin": "A", "edge": "rise", "driver": driver, "slew_ps": slew,
            "window_ff": 1.6, "c1": c1, "c2": c2, "d1": d1, "d2": d2, "cf": cf}


def test_models_settle_at_the_pins_slew(tmp_path, own):
    bench = capacitor_bench(tmp_path)
    flat = (INDEX, [1.2] * 7)
    settled, count, decks = receiver.settle(
        bench, [settle_point((RISING_TABLE, RISING_TABLE, flat, flat, flat))], own)
    two, one, driven = settled["two"], settled["one"], settled["drv"]
    found = two[0]
    assert found["iterations"] > 1 and decks == count == max(found["iterations"],
                                                              one[0]["iterations"])
    assert found["c1_at_source_ff"] == pytest.approx(
        receiver.table_value(*RISING_TABLE, CHECK[0], "t"))
    at_pin = receiver.table_value(*RISING_TABLE, found["slew_ps"], "t")
    assert abs(at_pin - found["c1_ff"]) <= own["settle_share"] * found["c1_ff"]
    assert found["c1_ff"] == found["c2_ff"] > found["c1_at_source_ff"] * 1.1
    # equal pieces are one capacitor, so the pin's slew is the ramp response
    assert found["slew_ps"] == pytest.approx(receiver.linear_edge(
        CHECK[0] / 0.8, 20 * found["c1_ff"], 0.1, 0.9, 0.5, 1.0)[1], rel=2e-3)
    assert one[0]["c_ff"] == 1.2 and one[0]["iterations"] == 1
    # the driven load of flat tables settles in its first run on its own
    assert driven[0]["c1_ff"] == driven[0]["c2_ff"] == 1.2 and driven[0]["iterations"] == 1
    assert driven[0]["slew_ps"] < found["slew_ps"]


def test_models_start_at_the_transistor_slew(tmp_path, own):
    # started at the fixed point, the model settles in its first run, while
    # the source's slew still reads the tables there
    bench = capacitor_bench(tmp_path)
    flat = (INDEX, [1.2] * 7)
    point = settle_point((RISING_TABLE, RISING_TABLE, flat))
    two = receiver.settle(bench, [point], own)[0]["two"]
    fixed = two[0]["slew_ps"]
    settled, count, _ = receiver.settle(bench, [dict(point, first_slew_ps=fixed)], own)
    again = settled["two"]
    assert two[0]["iterations"] > 1 and again[0]["iterations"] == count == 1
    assert again[0]["slew_ps"] == pytest.approx(fixed, rel=own["settle_share"])
    assert again[0]["c1_at_source_ff"] == two[0]["c1_at_source_ff"]


def test_settle_share_just_inside_and_past(monkeypatch, own):
    # C = 1 + 0.01 slew, so the source's 10 ps gives 1.1 fF, and the pin's
    # slew of the fake run moves every table by share times INSIDE or PAST
    table = (INDEX, [1 + 0.01 * slew for slew in INDEX])
    share = own["settle_share"]
    for factor, iterations in ((INSIDE, 1), (PAST, 2)):
        pin_slew = (1.1 * (1 + share * factor) - 1) / 0.01
        monkeypatch.setattr(receiver, "run_models", lambda bench, points, name: [
            {load: (5.0, pin_slew) for load in receiver.LOADS} for _ in points])
        settled, count, decks = receiver.settle(
            None, [settle_point((table,) * 3, slew=10.0)], own)
        two = settled["two"]
        assert all(settled[load][0]["iterations"] == iterations for load in receiver.LOADS)
        assert decks == iterations
        assert two[0]["c1_at_source_ff"] == pytest.approx(1.1)
        assert two[0]["c2_ff"] == pytest.approx(1.1 if iterations == 1 else
                                                1.1 * (1 + share * factor))


def test_unsettled_model_fails(tmp_path, own):
    bench = capacitor_bench(tmp_path)
    with pytest.raises(ReceiverError, match="did not settle in 1 iterations"):
        receiver.settle(bench, [settle_point((RISING_TABLE,) * 3)], dict(own, iterations=1))


# ------------------------------------------------------------------------------
# One state from made-up results
# ------------------------------------------------------------------------------
def write_results(runs, change=None):
    """Made-up results of every state of CELL; each state scales its curves,
    so the last state in order that holds a pin's edge sets both tables."""
    for number, state in enumerate(cells.states(CELL)):
        scale = 1 + 0.01 * number
        curves = [{"pin": pin, "edge": receiver.own_edge(level), "slews_ps": INDEX,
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
        write_driven(runs, state, scale)


def write_driven(runs, state, scale):
    """Made-up driven results of one state: C1 0.8 and C2 1.3 of the values,
    scaled as the state's results, so the last state sets both tables."""
    curves = [{"pin": pin, "edge": receiver.own_edge(level), "slews_ps": INDEX,
               "c_free_ff": [scale * value for value in VALUES],
               "c1_ff": [0.8 * scale * value for value in VALUES],
               "c2_ff": [1.3 * scale * value for value in VALUES]}
              for pin, level in state.levels.items()]
    write_json(runs / "tt" / CELL / state.name / "driven.json",
               {"cell": CELL, "corner": "tt", "state": state.name, "pincap": curves,
                "run": {"wall_s": 30.0, "child_cpu_s": 24.0, "transients": 5}})


def measuring():
    """{(pin, edge): every state that measures it} of the made-up results."""
    found = {}
    for state in cells.states(CELL):
        for pin, level in state.levels.items():
            found.setdefault((pin, receiver.own_edge(level)), []).append(state.name)
    return found


def setters():
    """{(pin, edge): state} of the made-up results."""
    found = {}
    for state in cells.states(CELL):
        for pin, level in state.levels.items():
            found[(pin, receiver.own_edge(level))] = state.name
    return found


def test_made_up_states_play_every_state_of_each_edge(tmp_path):
    runs = tmp_path / "runs"
    write_results(runs)
    results = liberty.read_results(CELL, "tt", runs)
    _, played = receiver.played_pins(results, CELL, [s.name for s in cells.states(CELL)])
    assert played == measuring()
    assert played[("CLK", "rise")] == ["CLK0_D0_IQN0", "CLK0_D0_IQN1", "CLK0_D1_IQN0",
                                       "CLK0_D1_IQN1"]


def test_missing_or_garbled_result_fails_with_its_name(tmp_path):
    runs = tmp_path / "runs"
    name = cells.states(CELL)[3].name
    folder = runs / "tt" / CELL / name
    first = runs / "tt" / CELL / cells.states(CELL)[0].name / "result.json"
    with pytest.raises(ReceiverError, match=f"result missing: {first}"):
        receiver.run_receiver(CELL, "tt", name, folder)
    write_results(runs, change=(name, lambda data: data["pincap"][0]["c2_ff"].__setitem__(
        2, -1.0)))
    with pytest.raises(ReceiverError, match=f"{folder}/result.json: CLK rise has c2_ff"):
        receiver.run_receiver(CELL, "tt", name, folder)
    (folder / "result.json").write_text('{"cell": ')
    with pytest.raises(ReceiverError, match=f"{folder}/result.json: garbled result"):
        receiver.run_receiver(CELL, "tt", name, folder)
    assert not (folder / "receiver.json").exists()


def test_every_state_needs_its_run_folder(tmp_path):
    runs = tmp_path / "runs"
    write_results(runs)
    name = cells.states(CELL)[0].name
    assert name not in setters().values()
    with pytest.raises(ReceiverError, match="cell.sp missing; run the state first"):
        receiver.run_receiver(CELL, "tt", name, runs / "tt" / CELL / name)


def test_command_exits_non_zero(tmp_path, capsys):
    name = cells.states(CELL)[0].name
    with pytest.raises(SystemExit) as stop:
        cli.main(["receiver", "run", CELL, name, "--folder",
                  str(tmp_path / "runs" / "tt" / CELL / name)])
    assert stop.value.code != 0
    assert "result missing" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        cli.main(["receiver", "run", CELL, "--runs", str(tmp_path)])
    assert stop.value.code != 0
    assert "one cell and one state" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Gate and pending rows from made-up receiver files
# ------------------------------------------------------------------------------
def expected_drivers(runs, pin, edge):
    results = liberty.read_results(CELL, "tt", runs)
    free = receiver.free_table(results, pin, edge)
    return receiver.plan_drivers(max(free["c_free_ff"]), CHECK, INDEX,
                                 shipped.header(CELL, "tt"), edge, receiver.constants())[1]


def ten(pin, edge, driver, slew):
    return 10.0, 10.0


def write_receivers(runs, bounds, figures=ten, change=None, driven=None, single=ten,
                    unmeasured=()):
    """receiver.json of every state; figures gives the ideal model's delay and
    slew against 10 ps from the transistors in every state, driven the driven
    model's (default the ideal one's) and single the one capacitor's. The
    (pin, edge) pairs of unmeasured have no driven tables."""
    driven = driven or figures
    played = measuring()
    for state in cells.states(CELL):
        records = []
        for (pin, edge), names in played.items():
            if state.name not in names:
                continue
            name = state.name
            for driver in expected_drivers(runs, pin, edge):
                for slew in CHECK:
                    delay, pin_slew = figures(pin, edge, driver["driver"], slew)
                    record = record_of(delay, pin_slew, bounds, pin=pin, edge=edge,
                                       state=name, driver=driver["driver"],
                                       source_slew_ps=slew)
                    record["driven"] = record_of(*driven(pin, edge, driver["driver"], slew),
                                                 bounds)
                    if (pin, edge) in unmeasured:
                        record["driven"] = {"unmeasured": UNMEASURED}
                    record["one_capacitor"] = record_of(
                        *single(pin, edge, driver["driver"], slew), bounds)
                    records.append(record)
        data = {"cell": CELL, "corner": "tt", "state": state.name, "index_ps": INDEX,
                "check_slews_ps": CHECK, "comparisons": records}
        if change is not None and state.name == change[0]:
            change[1](data)
        write_json(runs / "tt" / CELL / state.name / "receiver.json", data)


def made_up_runs(tmp_path, bounds, **options):
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, **options)
    return runs


def test_gate_reads_every_state_that_sets_a_value(tmp_path, bounds):
    runs = made_up_runs(tmp_path, bounds)
    found, missing = receiver.collect(CELL, "tt", runs)
    assert set(found) == set(setters())
    for key, records in found.items():
        assert not missing[key]
        assert len(records) == len(expected_drivers(runs, *key)) * len(CHECK)
        assert all(record["pass"] for record in records)
    assert receiver.pending_rows([CELL], "tt", runs, TAG) == []


@pytest.mark.parametrize("change, match", [
    (lambda path: path.unlink(), "receiver comparisons missing"),
    (lambda path: path.write_text("[1, 2"), "receiver.json: garbled receiver comparisons"),
    (lambda path: path.write_text("[]"),
     "receiver.json: garbled receiver comparisons: not an object"),
    (lambda path: path.write_text(json.dumps(dict(json.loads(path.read_text()),
                                                  corner="ss"))),
     "receiver.json: corner is 'ss', 'tt' expected"),
    (lambda path: path.write_text(json.dumps(dict(json.loads(path.read_text()),
                                                  comparisons=None))),
     "receiver.json: garbled: no comparisons list"),
])
def test_missing_or_garbled_receiver_file_is_named(tmp_path, bounds, change, match):
    runs = made_up_runs(tmp_path, bounds)
    name = setters()[("CLK", "rise")]
    change(runs / "tt" / CELL / name / "receiver.json")
    _, missing = receiver.collect(CELL, "tt", runs)
    assert len(missing[("CLK", "rise")]) == 1
    assert name in missing[("CLK", "rise")][0] and match in missing[("CLK", "rise")][0]
    with pytest.raises(ReceiverError, match=match):
        receiver.pending_rows([CELL], "tt", runs, TAG)


def drop(pin, driver=None, slew=None, field=None):
    def change(data):
        kept = []
        for record in data["comparisons"]:
            hit = record["pin"] == pin and driver in (None, record["driver"]) and \
                slew in (None, record["source_slew_ps"])
            if hit and field is not None:
                record["delay"].pop(field)
            if not hit or field is not None:
                kept.append(record)
        data["comparisons"] = kept
    return change


@pytest.mark.parametrize("change, match", [
    (drop("CLK", driver="INVx1_ASAP7_75t_R"), "behind INVx1_ASAP7_75t_R at 7.071 ps"),
    (drop("CLK", slew=CHECK[-1]), "behind INVxp33_ASAP7_75t_R at 226.3 ps"),
    (drop("CLK", driver="5 kOhm", slew=CHECK[2], field="model_ps"),
     "garbled ideal comparison of CLK rise"),
])
def test_missing_driver_or_slew_is_named(tmp_path, bounds, change, match):
    runs = tmp_path / "runs"
    write_results(runs)
    name = setters()[("CLK", "rise")]
    write_receivers(runs, bounds, change=(name, change))
    _, missing = receiver.collect(CELL, "tt", runs)
    assert any(match in gap for gap in missing[("CLK", "rise")]), missing[("CLK", "rise")]
    assert not missing[("D", "rise")]


def test_stored_pass_is_taken_again_from_the_bounds(tmp_path, bounds):
    # every state reads 10 ps, so the first in order is compared
    name = measuring()[("CLK", "rise")][0]

    def forged(data):
        data["comparisons"][0]["slew"]["model_ps"] = 12.5
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, change=(name, forged))
    found, _ = receiver.collect(CELL, "tt", runs)
    missed = [record for record in found[("CLK", "rise")] if not record["pass"]]
    assert len(missed) == 1 and missed[0]["slew"]["error_ps"] == pytest.approx(2.5)


def test_pending_row_names_the_worst_figures(tmp_path, bounds):
    def figures(pin, edge, driver, slew):
        if (pin, edge) != ("CLK", "rise"):
            return 10.0, 10.0
        if driver == "INVxp33_ASAP7_75t_R" and slew == CHECK[0]:
            return 10.5, 7.5
        if driver == "20 kOhm" and slew == CHECK[3]:
            return 12.5, 10.5
        return 10.0, 10.0

    def driven(pin, edge, driver, slew):
        if (pin, edge, driver, slew) == ("CLK", "rise", "80 kOhm", CHECK[-1]):
            return 13.0, 7.0
        return 10.0, 10.0
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, figures=figures, driven=driven)
    rows = receiver.pending_rows([CELL], "tt", runs, TAG)
    # every state reads 10 ps, so the first in order holds the greatest
    name = measuring()[("CLK", "rise")][0]
    total = len(expected_drivers(runs, "CLK", "rise")) * len(CHECK)
    assert rows == [
        f"left_out:receiver:{CELL}:CLK:rise:tt  receiver study ({TAG}): no model holds; "
        f"ideal: 2 of {total} miss, worst delay behind 20 kOhm at 56.6 ps in {name}: "
        f"12.50 ps against 10.00 ps (+25.0%, bound 2.00 ps), worst slew behind "
        f"INVxp33_ASAP7_75t_R at 7.07 ps in {name}: 7.50 ps against 10.00 ps "
        f"(-25.0%, bound 2.00 ps); driven: 1 of {total} miss, worst delay behind 80 kOhm "
        f"at 226 ps in {name}: 13.00 ps against 10.00 ps (+30.0%, bound 2.00 ps), worst "
        f"slew behind 80 kOhm at 226 ps in {name}: 7.00 ps against 10.00 ps (-30.0%, "
        f"bound 2.00 ps)"]
    # where the driven model holds, the pin and edge stands on no row
    write_receivers(runs, bounds, figures=figures)
    assert len(receiver.pending_rows([CELL], "tt", runs, TAG)) == 1
    write_receivers(runs, bounds, figures=figures, driven=ten)
    assert receiver.pending_rows([CELL], "tt", runs, TAG) == []


def test_rows_command_prints_the_rows(tmp_path, bounds, capsys):
    def figures(pin, edge, driver, slew):
        return (7.5, 10.0) if (pin, edge) == ("D", "fall") else (10.0, 10.0)
    runs = made_up_runs(tmp_path, bounds, figures=figures)
    out = tmp_path / "outcome_tt.json"
    write_json(out, receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20"))
    cli.main(["receiver", "rows", CELL, "--corner", "tt", "--runs", str(runs),
              "--outcome", str(out)])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"left_out:receiver:{CELL}:D:fall:tt  receiver study "
                               f"(set sample, commit abc1234, 2026-12-20): ")
    # without the outcome file of the run, or with a garbled one, it fails
    with pytest.raises(SystemExit) as stop:
        cli.main(["receiver", "rows", CELL, "--corner", "tt", "--runs", str(runs)])
    assert stop.value.code != 0 and "takes --outcome" in capsys.readouterr().err
    out.write_text('{"set": "sample"}')
    with pytest.raises(SystemExit) as stop:
        cli.main(["receiver", "rows", CELL, "--corner", "tt", "--runs", str(runs),
                  "--outcome", str(out)])
    assert stop.value.code != 0 and "garbled receiver outcome" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Outcome file of the receiver job
# ------------------------------------------------------------------------------
# The receiver job runs outside CI; its outcome file passes the pins and edges
# whose tables make lib may write, and a miss is listed as
# left_out:receiver:CELL:PIN:EDGE:CORNER with the figures of that run.
def test_outcome_passes_only_the_edges_that_hold(tmp_path, bounds):
    def figures(pin, edge, driver, slew):
        return (10.0, 12.5) if (pin, edge, driver) == ("D", "rise", "INVx2_ASAP7_75t_R") \
            else (10.0, 10.0)
    runs = made_up_runs(tmp_path, bounds, figures=figures)
    data = receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    assert (data["set"], data["corner"], data["commit"]) == ("sample", "tt", "abc1234")
    verdicts = {(entry["pin"], entry["edge"]): entry["model"] for entry in data["pins"]}
    assert verdicts == {("CLK", "rise"): "ideal", ("CLK", "fall"): "ideal",
                        ("D", "rise"): None, ("D", "fall"): "ideal"}
    out = tmp_path / "outcome_tt.json"
    write_json(out, data)
    assert receiver.passed_pins(out, "tt") == {CELL: {("CLK", "rise"): "ideal",
                                                      ("CLK", "fall"): "ideal",
                                                      ("D", "fall"): "ideal"}}


def one_ps_off(share):
    """Figures whose every delay reads share of the bound slow."""
    return lambda pin, edge, driver, slew: (10.0 + 2.0 * share, 10.0)


@pytest.mark.parametrize("ideal, driven, chosen", [
    (0.5, 0.25, "driven"), (0.25, 0.5, "ideal"), (0.5, 0.5, "ideal"),
    (PAST, 0.5, "driven"), (0.5, PAST, "ideal"), (PAST, PAST, None),
    (INSIDE, PAST, "ideal"), (PAST, INSIDE, "driven")])
def test_outcome_names_the_model_that_holds_in_both_orders(tmp_path, bounds, ideal, driven,
                                                           chosen):
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, figures=one_ps_off(ideal), driven=one_ps_off(driven))
    data = receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    assert {entry["model"] for entry in data["pins"]} == {chosen}
    for entry in data["pins"]:
        assert entry["pass"] is (chosen is not None)
        assert ("tables" in entry) is (chosen == "driven")
    out = tmp_path / "outcome_tt.json"
    write_json(out, data)
    passed = receiver.passed_pins(out, "tt")
    if chosen is None:
        assert passed == {}
    elif chosen == "ideal":
        assert set(passed[CELL].values()) == {"ideal"}
    else:
        # the driven tables are the greatest over the states: the last state
        # in order that measures the pin's edge sets them
        last = {key: names[-1] for key, names in measuring().items()}
        for (pin, edge), tables in passed[CELL].items():
            scale = 1 + 0.01 * [s.name for s in cells.states(CELL)].index(last[(pin, edge)])
            assert tables["slews_ps"] == INDEX
            assert tables["c1_ff"] == pytest.approx([0.8 * scale * v for v in VALUES])
            assert tables["c2_ff"] == pytest.approx([1.3 * scale * v for v in VALUES])


@pytest.mark.parametrize("change, match", [
    (lambda entry: entry.update(model="one capacitor"), "names no written model"),
    (lambda entry: entry.update(model=None), "garbled entry"),
    (lambda entry: entry.update(tables=dict(entry["tables"], c2_ff=[0.4, -1.0])),
     "garbled driven tables"),
    (lambda entry: entry.pop("tables"), "garbled receiver outcome"),
])
def test_garbled_outcome_entry_fails(tmp_path, bounds, change, match):
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, figures=one_ps_off(PAST), driven=one_ps_off(0.5))
    data = receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    change(data["pins"][0])
    out = tmp_path / "outcome_tt.json"
    write_json(out, data)
    with pytest.raises(ReceiverError, match=match):
        receiver.passed_pins(out, "tt")


def test_driven_figures_are_read_for_the_driven_model(tmp_path, bounds):
    runs = made_up_runs(tmp_path, bounds)
    name = setters()[("CLK", "rise")]
    path = runs / "tt" / CELL / name / "receiver.json"
    data = json.loads(path.read_text())
    for record in data["comparisons"]:
        record.pop("driven")
    write_json(path, data)
    found, missing = receiver.collect(CELL, "tt", runs)
    assert not missing[("CLK", "rise")]
    _, missing = receiver.collect(CELL, "tt", runs, model="driven")
    assert any("garbled driven comparison of CLK rise: record holds no driven figures" in gap
               for gap in missing[("CLK", "rise")])
    with pytest.raises(ReceiverError, match="no model 'twice'"):
        receiver.figures(data["comparisons"][0], "twice")


def test_driven_figures_against_other_transistor_figures_fail(bounds):
    case = SLOWEST["cases"][0]
    entries = with_transistor(planted(case, bounds), case, bounds)
    for name, record in entries:
        record["driven"] = {kind: dict(record[kind]) for kind in receiver.KINDS}
    assert receiver.slowest(entries, bounds, "driven")["pass"] is case["pass"]
    entries[0][1]["driven"]["delay"]["transistor_ps"] += 1.0
    entries[1][1]["driven"]["delay"]["transistor_ps"] += 1.0
    with pytest.raises(ReceiverError, match="driven delay was compared with"):
        receiver.slowest(entries, bounds, "driven")


def test_outcome_fails_on_a_missing_file(tmp_path, bounds):
    runs = made_up_runs(tmp_path, bounds)
    name = setters()[("D", "fall")]
    (runs / "tt" / CELL / name / "receiver.json").unlink()
    with pytest.raises(ReceiverError, match="receiver comparisons missing: .*receiver.json"):
        receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    with pytest.raises(ReceiverError, match="result missing"):
        receiver.outcome([CELL], "tt", tmp_path / "nowhere", "sample", "abc1234", "2026-12-20")


# ------------------------------------------------------------------------------
# The model against the slowest state
# ------------------------------------------------------------------------------
SLOWEST = json.loads((ROOT / "tests" / "cases" / "receiver" / "slowest_state.json").read_text())


def planted(case, bounds):
    """(state, record) of each state of a planted case, the model beside each."""
    return [(name, record_of(case["model"]["delay_ps"], case["model"]["slew_ps"], bounds,
                             pin="CLK", edge="rise", driver="20 kOhm", source_slew_ps=28.28,
                             state=name))
            for name, _ in case["states"]]


def with_transistor(entries, case, bounds):
    figures = dict(case["states"])
    found = []
    for name, record in entries:
        record = dict(record)
        for kind in receiver.KINDS:
            record[kind] = receiver.compare(record[kind]["model_ps"],
                                            figures[name][f"{kind}_ps"],
                                            bounds["stage_pct"], bounds["stage_ps"])
        found.append((name, record))
    return found


@pytest.mark.parametrize("case", SLOWEST["cases"], ids=[case["name"] for case in
                                                         SLOWEST["cases"]])
def test_model_against_the_slowest_state_in_both_orders(bounds, case):
    entries = with_transistor(planted(case, bounds), case, bounds)
    for order in (entries, entries[::-1]):
        merged = receiver.slowest(order, bounds)
        assert merged["pass"] is case["pass"]
        assert (merged["delay_state"], merged["slew_state"]) == \
            (case["delay_state"], case["slew_state"])
    if case["name"] == "matches_the_slower_state":
        # against the faster state alone the model reads slow past the bound
        fast = [entry for entry in entries if entry[0] == "FAST"]
        assert receiver.slowest(fast, bounds)["pass"] is False


def test_tie_goes_to_the_first_state(bounds):
    case = SLOWEST["cases"][0]
    equal = dict(case, states=[["A", {"delay_ps": 40.0, "slew_ps": 100.0}],
                               ["B", {"delay_ps": 40.0, "slew_ps": 100.0}]])
    entries = with_transistor(planted(equal, bounds), equal, bounds)
    assert receiver.slowest(entries, bounds)["delay_state"] == "A"
    assert receiver.slowest(entries[::-1], bounds)["delay_state"] == "B"


def test_missing_or_garbled_transistor_record_fails(bounds):
    case = SLOWEST["cases"][0]
    entries = with_transistor(planted(case, bounds), case, bounds)
    with pytest.raises(ReceiverError, match="no state to compare"):
        receiver.slowest([], bounds)
    broken = dict(entries[1][1], slew={"model_ps": 103.0})
    with pytest.raises(ReceiverError, match="garbled slew figure"):
        receiver.slowest([entries[0], ("SLOW", broken)], bounds)


def test_gate_compares_the_model_with_the_slowest_state(tmp_path, bounds):
    # one state of CLK rising reads 14 ps behind every driver, the others 10 ps;
    # a model at 14 ps holds against it, though it reads 40% slow of the rest
    runs = tmp_path / "runs"
    write_results(runs)
    slow = measuring()[("CLK", "rise")][2]

    def slower(data):
        for record in data["comparisons"]:
            if record["pin"] == "CLK":
                for kind in receiver.KINDS:
                    record[kind] = receiver.compare(14.0, 14.0, bounds["stage_pct"],
                                                    bounds["stage_ps"])
    write_receivers(runs, bounds, figures=lambda pin, edge, driver, slew:
                    (14.0, 14.0) if (pin, edge) == ("CLK", "rise") else (10.0, 10.0),
                    change=(slow, slower))
    found, missing = receiver.collect(CELL, "tt", runs)
    assert not missing[("CLK", "rise")]
    assert all(record["pass"] and record["delay_state"] == slow
               for record in found[("CLK", "rise")])
    # the same model against the fast states alone misses
    (runs / "tt" / CELL / slow / "receiver.json").unlink()
    found, missing = receiver.collect(CELL, "tt", runs)
    assert any("receiver comparisons missing" in gap for gap in missing[("CLK", "rise")])


def test_report_counts_misses_per_class_and_driver(tmp_path, bounds):
    def figures(pin, edge, driver, slew):
        return (12.5, 10.0) if (pin, edge, driver) == ("D", "rise", "20 kOhm") else (10.0, 10.0)

    def driven(pin, edge, driver, slew):
        return (10.0, 7.5) if (pin, driver) == ("CLK", "5 kOhm") else (10.0, 10.0)
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, figures=figures, driven=driven, single=figures)
    for state in cells.states(CELL):
        path = runs / "tt" / CELL / state.name / "receiver.json"
        data = json.loads(path.read_text())
        data["run"] = {"child_cpu_s": 60.0, "own_cpu_s": 6.0, "wall_s": 70.0,
                       "transistor_transients": 10, "model_transients": 20}
        write_json(path, data)
    lines = receiver.report([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    text = "\n".join(lines)
    assert lines[0] == "# Receiver study at tt"
    # the two edges of D behind 20 kOhm, the rising one missing at every slew
    # for the ideal model and the one capacitor; both edges of CLK behind
    # 5 kOhm for the driven one
    size = 2 * len(CHECK)
    assert f"| data | 20 kOhm | {size} | {len(CHECK)} | 0 | {len(CHECK)} |" in text
    assert f"| clock | 5 kOhm | {size} | 0 | {size} | 0 |" in text
    assert ("Of 4 pins and edges, 3 hold with the ideal model, 2 with the driven model "
            "and 3 with one capacitor; 4 are written.") in text
    rise = [line for line in lines if line.startswith(f"| {CELL} | D | rise |")]
    assert len(rise) == 1 and rise[0].startswith(
        f"| {CELL} | D | rise | driven | {len(CHECK)} / 0 of ")
    assert "| +25.0% (12.5 / 10.0 ps) 20 kOhm, 7.07 ps, " in rise[0]
    count = len(cells.states(CELL))
    assert f"{count * 60 / 60:.1f} core-minutes of ngspice" in text
    assert f"{count * 10} transistor and {count * 20} model transients" in text
    assert f"The driven targets took {count * 24 / 60:.1f} core-minutes of ngspice for " \
           f"{count * 5} transients" in text
    # a state without its run entry fails, and so does one without its driven run
    path = runs / "tt" / CELL / cells.states(CELL)[0].name / "receiver.json"
    data = json.loads(path.read_text())
    del data["run"]
    write_json(path, data)
    with pytest.raises(ReceiverError, match="garbled run entry"):
        receiver.report([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    path.parent.joinpath("driven.json").unlink()
    with pytest.raises(ReceiverError, match="driven result missing"):
        receiver.report([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")


def test_outcome_and_report_need_a_set_and_a_file(tmp_path, capsys):
    for action in ("outcome", "report"):
        with pytest.raises(SystemExit) as stop:
            cli.main(["receiver", action, CELL, "--runs", str(tmp_path)])
        assert stop.value.code != 0
        assert f"receiver {action} takes --set and --out" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# A pin and edge without driven tables
# ------------------------------------------------------------------------------
def test_pin_without_driven_tables_is_judged_on_the_ideal_model_alone(tmp_path, bounds):
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, figures=one_ps_off(PAST), driven=one_ps_off(0.5),
                    unmeasured={("CLK", "rise")})
    found, missing = receiver.collect(CELL, "tt", runs, model="driven")
    assert not missing[("CLK", "rise")]
    assert isinstance(found[("CLK", "rise")], receiver.Unmeasured)
    assert found[("CLK", "rise")].reason == UNMEASURED and found[("D", "rise")]
    data = receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    entries = {(entry["pin"], entry["edge"]): entry for entry in data["pins"]}
    assert entries[("CLK", "rise")]["model"] is None
    assert entries[("CLK", "rise")]["unmeasured"] == {"driven": UNMEASURED}
    assert "driven" not in entries[("CLK", "rise")]["misses"]
    assert entries[("D", "rise")]["model"] == "driven"
    rows = receiver.pending_rows([CELL], "tt", runs, TAG)
    assert len(rows) == 1 and rows[0].startswith(f"left_out:receiver:{CELL}:CLK:rise:tt  ")
    assert rows[0].endswith(f"; driven: not measured, {UNMEASURED}")
    # the ideal model holding there writes it
    write_receivers(runs, bounds, figures=ten, unmeasured={("CLK", "rise")})
    data = receiver.outcome([CELL], "tt", runs, "sample", "abc1234", "2026-12-20")
    assert {entry["model"] for entry in data["pins"]} == {"ideal"}


def test_report_lists_the_pins_without_driven_tables(tmp_path, bounds):
    runs = tmp_path / "runs"
    write_results(runs)
    write_receivers(runs, bounds, figures=one_ps_off(PAST), driven=ten,
                    unmeasured={("D", "fall")})
    for state in cells.states(CELL):
        path = runs / "tt" / CELL / state.name / "receiver.json"
        data = json.loads(path.read_text())
        data["run"] = {"child_cpu_s": 1.0, "own_cpu_s": 1.0, "wall_s": 1.0,
                       "transistor_transients": 1, "model_transients": 1}
        write_json(path, data)
    text = "\n".join(receiver.report([CELL], "tt", runs, "sample", "abc1234", "2026-12-20"))
    # three edges hold with the driven model; the fourth is not measured
    assert "0 hold with the ideal model, 3 with the driven model" in text
    assert f"| {CELL} | D | fall | driven | {UNMEASURED} |" in text
    assert f"| {CELL} | D | fall | none | {len(CHECK) * 6} / not measured of " in text
