# ------------------------------------------------------------------------------
# test_driven.py      Pin driven through a resistor: search and split
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from atterm import cells, driven
from atterm.driven import DrivenError

CASES = Path(__file__).resolve().parent / "cases"
CONSTANTS = cells.method()["driven"]


def case(name, level, folder):
    """Setting of a pin case with its run folder, as the ideal-ramp tests set it up."""
    record = json.loads((CASES / f"{name}.json").read_text())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text((CASES / f"{name}.sp").read_text())
    for empty in ("model.inc", "nodeset.inc", "ic.inc"):
        (folder / empty).write_text("")
    setting = driven.Setting(cell=name, state=f"{record['pin']}{level}", corner="case",
                             model="model.inc", temp=25, ports=record["ports"],
                             levels={record["pin"]: level}, loads={}, vdd=record["vdd"],
                             header=record["header"])
    return record, setting


def ramp_into_pole(time, ramp, tau):
    """Share of the swing on a single pole R C driven by a ramp of the given length."""
    if time <= ramp:
        return (time - tau * (1 - math.exp(-time / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-time / tau)


def closed_form_slew(ramp, tau, lower=0.1, upper=0.9):
    end = ramp + 40 * tau
    first = brentq(lambda t: ramp_into_pole(t, ramp, tau) - lower, 0, end)
    last = brentq(lambda t: ramp_into_pole(t, ramp, tau) - upper, 0, end)
    return last - first


# ------------------------------------------------------------------------------
# Linear capacitor
# ------------------------------------------------------------------------------
# The trapezoid companion of the capacitor makes the charge between two time
# points exactly C times the voltage step, so only the three crossings are
# off, interpolated on a current that decays within the step. At 100 steps per
# slew that reads up to 0.027% (C1 at 10 ps), second order in the step.
LINEAR_SHARE = 5e-4
# The search holds the pin's slew in ngspice within its tolerance, and the
# crossings interpolated on the step move the closed form by up to 0.03% more.
SLEW_SHARE = CONSTANTS["tolerance"] + 5e-4


@pytest.mark.parametrize("level", [0, 1])
def test_linear_capacitor_behind_the_found_resistor(level, tmp_path):
    record, setting = case("pin_linear", level, tmp_path)
    edge = "rise" if level == 0 else "fall"
    capacitance = record["expected_ff"][edge]["c_free"]
    slews = record["slews_ps"]
    curve = driven.measure_pin(setting, tmp_path, "A", slews, [capacitance] * len(slews))
    assert curve["edge"] == edge
    for key in ("c_free", "c1", "c2"):
        assert curve[f"{key}_ff"] == pytest.approx([capacitance] * len(slews),
                                                   rel=LINEAR_SHARE), key

    # hand calculation of the ramp into R C at each found resistor
    for slew, ohms in zip(slews, curve["ohms"]):
        tau = ohms * capacitance * 1e-3
        found = closed_form_slew(CONSTANTS["source_ramp_ps"], tau)
        assert found == pytest.approx(slew, rel=SLEW_SHARE), slew


def test_start_resistor_of_a_single_pole():
    # ln 9 R C is the 10-90% time of a step into R C: 20 ps on 0.45 fF
    assert driven.start_ohms(20, 0.45, 1.0) == pytest.approx(20e-12 / (math.log(9) * 0.45e-15))
    assert closed_form_slew(1e-6, 10.0) == pytest.approx(10 * math.log(9), rel=1e-6)


# ------------------------------------------------------------------------------
# Voltage-dependent capacitor
# ------------------------------------------------------------------------------
# The case is memoryless, so the charge between two pin voltages is the same
# for every waveform, and the driven C_free, C1 and C2 must meet the same
# closed form as the ideal ramp. Its B element takes ddt to first order in the
# step, which a constant slope hides but a decaying one does not. At 100 steps
# per slew it reads 1.3% high on C1, 2.3% on C2 and 2.0% on C_free, against
# the ideal ramp's 0.5% on the pieces, and the error falls with the step. The
# test holds that fall and the closed form at 20 times the steps.
FINE_STEPS = 2000
FINE_SHARE = 2e-3           # 2.3% scaled to a twentieth is 0.12%


@pytest.mark.parametrize("level", [0, 1])
def test_voltage_dependent_capacitor_meets_its_closed_form(level, tmp_path):
    record, setting = case("pin_voltage_dependent", level, tmp_path / "coarse")
    case("pin_voltage_dependent", level, tmp_path / "fine")
    edge = "rise" if level == 0 else "fall"
    expected = record["expected_ff"][edge]
    slews = [20.0, 80.0]
    start = [expected["c_free"]] * len(slews)
    fine = dict(CONSTANTS, steps_per_slew=FINE_STEPS)
    coarse = driven.measure_pin(setting, tmp_path / "coarse", "A", slews, start)
    curve = driven.measure_pin(setting, tmp_path / "fine", "A", slews, start, fine)
    for key in ("c_free", "c1", "c2"):
        assert curve[f"{key}_ff"] == pytest.approx([expected[key]] * len(slews),
                                                   rel=FINE_SHARE), key
    assert curve["c_free_ff"] == pytest.approx([0.3 + 0.4 / 2] * len(slews), rel=FINE_SHARE)

    # first order: twenty times the steps, a twentieth of the error
    for method_value, fine_value in zip(coarse["c_free_ff"], curve["c_free_ff"]):
        ratio = (method_value / expected["c_free"] - 1) / (fine_value / expected["c_free"] - 1)
        assert 10 < ratio < 40


# At the method's own steps the driven figures must meet the closed form as
# the ideal ramp's pieces do, within 0.5%; they read up to 2.3% high there,
# and the case stands on the pending list.
METHOD_SHARE = 5e-3


@pytest.mark.miss("driven_voltage_dependent")
@pytest.mark.parametrize("level", [0, 1])
def test_voltage_dependent_capacitor_at_the_method_steps(level, tmp_path):
    record, setting = case("pin_voltage_dependent", level, tmp_path)
    edge = "rise" if level == 0 else "fall"
    expected = record["expected_ff"][edge]
    slews = [20.0, 80.0]
    curve = driven.measure_pin(setting, tmp_path, "A", slews, [expected["c_free"]] * 2)
    for key in ("c_free", "c1", "c2"):
        assert curve[f"{key}_ff"] == pytest.approx([expected[key]] * len(slews),
                                                   rel=METHOD_SHARE), key


# ------------------------------------------------------------------------------
# Search limits
# ------------------------------------------------------------------------------
# On the linear case the 5 ps point needs three simulations, because the
# source ramp is not negligible there.
@pytest.mark.parametrize("iterations, passes", [(2, False), (3, True)])
def test_iteration_limit(iterations, passes, tmp_path):
    _, setting = case("pin_linear", 0, tmp_path)
    constants = dict(CONSTANTS, iterations=iterations)
    if passes:
        curve = driven.measure_pin(setting, tmp_path, "A", [5.0], [0.45], constants)
        assert curve["iterations"] == [3]
        return
    with pytest.raises(DrivenError, match=r"pin A rise slew 5 ps: no resistor .* after 2 "
                                          r"iterations"):
        driven.measure_pin(setting, tmp_path, "A", [5.0], [0.45], constants)


def test_one_iteration_fails_naming_pin_edge_and_slew(tmp_path):
    _, setting = case("pin_linear", 1, tmp_path)
    constants = dict(CONSTANTS, iterations=1)
    with pytest.raises(DrivenError, match="pin A fall slew 10 ps: no resistor"):
        driven.measure_pin(setting, tmp_path, "A", [10.0], [0.45], constants)


# The source alone gives 0.8 of its 2 ps ramp, 1.6 ps.
@pytest.mark.parametrize("slew, passes", [(1.59, False), (1.6, False), (1.65, True)])
def test_slew_the_source_cannot_reach(slew, passes, tmp_path):
    _, setting = case("pin_linear", 0, tmp_path)
    if passes:
        curve = driven.measure_pin(setting, tmp_path, "A", [slew], [0.45])
        assert curve["pin_slews_ps"][0] == pytest.approx(slew, rel=CONSTANTS["tolerance"])
        return
    with pytest.raises(DrivenError, match=f"pin A rise slew {slew:g} ps: the source ramp "
                                          f"alone gives 1.6 ps"):
        driven.measure_pin(setting, tmp_path, "A", [slew], [0.45])


def test_pin_that_never_crosses_fails_naming_the_slew(tmp_path):
    # a window of no time after the source ramp leaves the pin short of 90%
    _, setting = case("pin_linear", 0, tmp_path)
    constants = dict(CONSTANTS, window_taus=0)
    with pytest.raises(DrivenError, match="pin A rise slew 80 ps: .*never crosses"):
        driven.measure_pin(setting, tmp_path, "A", [80.0], [0.45], constants)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driven_raw")
    _, setting = case("pin_linear", 0, folder)
    [wave] = driven.drive(setting, folder, "A",
                          [{"slew": 20.0, "ohms": 20e3, "start_ff": 0.45}], "one")
    assert wave[1][-1] > 0.6
    return folder / driven.raw_name("A", "rise", 20.0, 0)


def test_missing_raw_file_fails_naming_it(tmp_path):
    path = tmp_path / "nowhere.raw"
    with pytest.raises(DrivenError, match=re.escape(f"{path} was not written")):
        driven.read_waveform(path, "A")


@pytest.mark.parametrize("cut", [96, 100])
def test_cut_raw_file_fails_naming_it(raw_file, cut, tmp_path):
    data = raw_file.read_bytes()
    path = tmp_path / f"cut_{cut}.raw"
    path.write_bytes(data[:len(data) - cut])
    with pytest.raises(DrivenError, match=re.escape(f"{path}: ")):
        driven.read_waveform(path, "A")


@pytest.mark.parametrize("text", ["not a raw file\n",
                                  "Title: x\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n"])
def test_garbled_raw_file_fails_naming_it(text, tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(DrivenError, match=re.escape(f"{path}: garbled raw file")):
        driven.read_waveform(path, "A")


def test_raw_file_without_the_pin_fails_naming_it(raw_file):
    with pytest.raises(DrivenError, match=re.escape(f"{raw_file}: no v(b), i(vb)")):
        driven.read_waveform(raw_file, "B")


# ------------------------------------------------------------------------------
# Sample pin on the kit
# ------------------------------------------------------------------------------
SECOND_SHARE = 0.01


def test_sample_pin_by_a_second_deck(tmp_path):
    data = driven.sample_pin(tmp_path)
    assert data["edge"] == "rise"
    for k, slew in enumerate(data["slews_ps"]):
        assert data["pin_slews_ps"][k] == pytest.approx(slew, rel=CONSTANTS["tolerance"])
        for key in ("c_free", "c1", "c2"):
            assert data["second"][key][k] == pytest.approx(data["driven"][key][k],
                                                           rel=SECOND_SHARE), (slew, key)
        # the driven C2 must stand apart from the ideal ramp's by more than the
        # agreement, so that the second deck tells the two apart
        assert abs(data["driven"]["c2"][k] / data["ideal"]["c2"][k] - 1) > 2 * SECOND_SHARE
    assert driven.largest_difference(data) < SECOND_SHARE

    text = driven.sample_report(data, "atterm driven --folder FOLDER")
    assert text.startswith("Generated by `atterm driven --folder FOLDER`")
    assert f"{data['driven']['c2'][0]:.4f}" in text


# ------------------------------------------------------------------------------
# Every pin of a state, and the tables over the states of a cell
# ------------------------------------------------------------------------------
CELL = "DFFHQNx2_ASAP7_75t_R"
INDEX = [5.0, 10.0, 20.0]


def write_states(runs, peaks):
    """driven.json of every state of CELL, each curve 0.3 fF but where peaks
    {(state number, pin, piece, slew number): value} says otherwise."""
    for number, state in enumerate(cells.states(CELL)):
        curves = []
        for pin, level in state.levels.items():
            curve = {"pin": pin, "edge": "rise" if level == 0 else "fall",
                     "slews_ps": INDEX, "c_free_ff": [0.3] * 3}
            for piece in ("c1_ff", "c2_ff"):
                curve[piece] = [peaks.get((number, pin, piece, k), 0.3) for k in range(3)]
            curves.append(curve)
        path = runs / "tt" / CELL / state.name / "driven.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps({"cell": CELL, "corner": "tt", "state": state.name,
                                    "pincap": curves, "run": {}}))


def test_tables_take_the_greatest_state_in_both_orders(tmp_path):
    # two states that measure CLK rising each hold the peak of one slew; the
    # greatest is taken whichever of them comes first
    names = [state.name for state in cells.states(CELL)]
    rising = [number for number, state in enumerate(cells.states(CELL))
              if state.levels["CLK"] == 0][:2]
    for first, second in (rising, rising[::-1]):
        peaks = {(first, "CLK", "c1_ff", 0): 0.5, (second, "CLK", "c1_ff", 0): 0.4,
                 (second, "CLK", "c2_ff", 2): 0.7, (first, "CLK", "c2_ff", 2): 0.6}
        write_states(tmp_path / str(first), peaks)
        tables = driven.tables(CELL, "tt", tmp_path / str(first), ["CLK", "D"])
        table = tables["CLK"]["rise"]
        assert table["c1_ff"] == [0.5, 0.3, 0.3] and table["c2_ff"] == [0.3, 0.3, 0.7]
        assert table["c1_states"][0] == names[first]
        assert table["c2_states"][2] == names[second]
        assert tables["D"]["fall"]["c1_ff"] == [0.3] * 3


@pytest.mark.parametrize("change, match", [
    (lambda path: path.unlink(), "driven result missing: .*driven.json"),
    (lambda path: path.write_text('{"cell": '), "driven.json: garbled driven result"),
    (lambda path: path.write_text(json.dumps(dict(json.loads(path.read_text()),
                                                  corner="ss"))),
     "driven.json: corner is 'ss', 'tt' expected"),
    (lambda path: path.write_text(json.dumps(dict(json.loads(path.read_text()),
                                                  pincap=[{"pin": "CLK"}]))),
     "driven.json: garbled driven result: KeyError"),
    (lambda path: path.write_text(path.read_text().replace("0.3]", "-0.3]", 1)),
     "is not 3 positive numbers"),
])
def test_missing_or_garbled_state_fails_with_its_name(tmp_path, change, match):
    write_states(tmp_path, {})
    state = cells.states(CELL)[2].name
    change(tmp_path / "tt" / CELL / state / "driven.json")
    with pytest.raises(DrivenError, match=match) as error:
        driven.tables(CELL, "tt", tmp_path, ["CLK", "D"])
    assert state in str(error.value)


def test_state_without_its_run_fails(tmp_path):
    state = cells.states(CELL)[0].name
    with pytest.raises(DrivenError, match="result.json missing; run the state first"):
        driven.run_state(CELL, "tt", state, tmp_path)
    for name in ("result.json", "cell.sp", "nodeset.inc", "ic.inc"):
        (tmp_path / name).write_text("")
    (tmp_path / "result.json").write_text('{"cell": ')
    with pytest.raises(DrivenError, match="result.json: garbled result"):
        driven.run_state(CELL, "tt", state, tmp_path)
    (tmp_path / "result.json").write_text(json.dumps(
        {"cell": CELL, "corner": "ss", "state": state, "pincap": [], "load_ff": 1,
         "vdd": 0.7, "temp": 25}))
    with pytest.raises(DrivenError, match=f"is not {CELL} {state} at tt"):
        driven.run_state(CELL, "tt", state, tmp_path)
    assert not (tmp_path / "driven.json").exists()


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("level", [0, 1])
def test_deck_sets_the_pin_at_its_source_level(tmp_path, level):
    # the resistor carries no current at the operating point, so the pin and
    # its sense node sit at the source's level there
    _, setting = case("pin_linear", level, tmp_path)
    pin = next(iter(setting.levels))
    text = driven.deck(setting, pin, [{"slew": 20.0, "ohms": 1e4, "start_ff": 0.5,
                                       "raw": "x.raw"}])
    volts = f"{level * setting.vdd:g}"
    assert f".ic v({pin})={volts} v(sense_{pin})={volts}" in text


# ------------------------------------------------------------------------------
# A slew that no resistor gives
# ------------------------------------------------------------------------------
def test_slew_that_jumps_past_the_target_fails_with_its_bracket(monkeypatch, tmp_path):
    # the pin's slew jumps from 18 to 22 ps between 14.9 and 15.0 kOhm, as on
    # ENA falling of ICGx3_ASAP7_75t_R in ENA1_SE0_CLK0_IQ1 at ff
    def fake(setting, folder, pin, points, name, constants=None):
        return [("wave", point["ohms"]) for point in points]
    monkeypatch.setattr(driven, "drive", fake)
    monkeypatch.setattr(driven, "pin_slew", lambda wave, ohms, *rest: (
        18.0 * ohms / 14950.0 if ohms < 14950.0 else 22.0 * ohms / 14950.0))
    setting = driven.Setting(cell="CELL", state="S", corner="ff", model="m", temp=0,
                             ports=["VSS", "VDD", "ENA"], levels={"ENA": 1}, loads={},
                             vdd=0.77, header={"slew_lower_threshold_pct_fall": "10",
                                               "slew_upper_threshold_pct_fall": "90",
                                               "slew_derate_from_library": "1"})
    with pytest.raises(driven.SlewUnreachable) as error:
        driven.search(setting, tmp_path, "ENA", [20.0], [0.5])
    text = str(error.value)
    assert "CELL pin ENA fall slew 20 ps: no resistor within 0.001" in text
    found = re.search(r"; (\S+) Ohm gave (\S+) ps and (\S+) Ohm (\S+) ps$", text)
    low_ohms, low_slew, high_ohms, high_slew = map(float, found.groups())
    assert low_slew < 20.0 < high_slew and low_ohms < 14950.0 <= high_ohms
    assert driven.bracket([(1.0, 19.0), (3.0, 19.5), (2.0, 21.0), (4.0, 20.5)], 20.0) == \
        "; 3 Ohm gave 19.5 ps and 4 Ohm 20.5 ps"
    assert driven.bracket([(1.0, 19.0)], 20.0) == ""


def test_state_that_could_not_be_measured_leaves_its_pin_without_tables(tmp_path):
    # the first state in order that could not measure a pin and edge gives
    # the reason, whichever states fail
    names = [state.name for state in cells.states(CELL)]
    rising = [number for number, state in enumerate(cells.states(CELL))
              if state.levels["CLK"] == 0][:2]
    for first, second in (rising, rising[::-1]):
        runs = tmp_path / str(first)
        write_states(runs, {})
        for number in (first, second):
            path = runs / "tt" / CELL / names[number] / "driven.json"
            data = json.loads(path.read_text())
            for curve in data["pincap"]:
                if curve["pin"] == "CLK":
                    for key in ("c_free_ff", "c1_ff", "c2_ff"):
                        curve.pop(key)
                    curve["error"] = f"no resistor in {names[number]}"
            path.write_text(json.dumps(data))
        tables = driven.tables(CELL, "tt", runs, ["CLK", "D"])
        earlier = names[min(first, second)]
        assert tables["CLK"]["rise"] == {"error": f"state {earlier}: no resistor in {earlier}"}
        assert tables["CLK"]["fall"]["c1_ff"] == [0.3] * 3
        assert tables["D"]["rise"]["c2_ff"] == [0.3] * 3
    # an error entry beside values, or an empty one, is garbled
    for change in ({"error": "no resistor", "c1_ff": [0.3] * 3}, {"error": ""}):
        write_states(runs, {})
        path = runs / "tt" / CELL / names[first] / "driven.json"
        data = json.loads(path.read_text())
        data["pincap"][0].update(change)
        path.write_text(json.dumps(data))
        with pytest.raises(DrivenError, match="garbled error entry"):
            driven.tables(CELL, "tt", runs, ["CLK", "D"])
