# ------------------------------------------------------------------------------
# test_repeat.py      Energy-form element repeated at other ramps and steps
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from atterm import checks, matrix, repeat
from atterm.matrix import Device
from atterm.repeat import RepeatError

CASES = Path(__file__).resolve().parent / "cases"
RESOLUTION = checks.limits()["sign_resolution_af"]

CASE = """
[[case]]
corner  = "tt"
cell    = "DLLx2_ASAP7_75t_R"
state   = "CLK0_D0_IQ0"
element = ["D", "Q"]
"""


def values(base=1.0, short=1.0, long=1.0, finer=1.0):
    return {"method": base, "ramp_50": short, "ramp_200": long, "step_025": finer}


def network(name):
    record = json.loads((CASES / f"{name}.json").read_text())
    return Device(name=name, text=(CASES / f"{name}.sp").read_text(),
                  ports=record["ports"], levels=record["levels_v"],
                  complete=record["complete"], reciprocal=record["reciprocal"])


# ------------------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------------------
# t_e from 50 to 200 ps is a factor 4, so an exponent e reads 4**e between them
@pytest.mark.parametrize("short, long, wanted", [
    # resolution
    (RESOLUTION, 1.0, "numerical"),
    (RESOLUTION + 1e-4, RESOLUTION + 1e-4, "physical"),
    # numerical exponent, rising and falling
    (1.0, 4 ** 0.5, "numerical"),
    (1.0, 4 ** 0.499, "not decided"),
    (4 ** 0.5, 1.0, "numerical"),
    (4 ** 0.499, 1.0, "not decided"),
    # physical exponent, rising and falling
    (1.0, 4 ** 0.0999, "physical"),
    (1.0, 4 ** 0.101, "not decided"),
    (4 ** 0.0999, 1.0, "physical"),
    (4 ** 0.101, 1.0, "not decided"),
    # sign flip
    (1.0, -1.0, "numerical"),
])
def test_classes_on_both_sides_of_each_threshold(short, long, wanted):
    assert repeat.classify(values(short=short, long=long), RESOLUTION) == wanted


@pytest.mark.parametrize("finer, wanted", [(1.0999, "physical"), (1.1001, "not decided"),
                                           (0.9001, "physical"), (0.8999, "not decided")])
def test_finer_step_must_read_alike_for_physical(finer, wanted):
    assert repeat.classify(values(finer=finer), RESOLUTION) == wanted


@pytest.mark.parametrize("order", [1, -1])
def test_the_run_that_decides_is_found_in_either_order(order):
    items = list(values(base=1.0, short=1.0, long=1.0, finer=0.05).items())[::order]
    assert repeat.classify(dict(items), RESOLUTION) == "numerical"


def test_classes_without_a_variant_or_with_a_garbled_value_fail():
    with pytest.raises(RepeatError, match="no method"):
        repeat.classify({"ramp_50": 1.0, "ramp_200": 1.0, "step_025": 1.0}, RESOLUTION)
    with pytest.raises(RepeatError, match="not a number"):
        repeat.classify(values(long=float("nan")), RESOLUTION)


# ------------------------------------------------------------------------------
# Arithmetic on made-up energies
# ------------------------------------------------------------------------------
def test_element_from_energies_by_hand():
    # S = (E_ij - E_i - E_j) / delta^2 at each ramp, then 2 long - short:
    # short (7 - 3 - 5) aJ = -10 aF, long (11 - 4 - 6) aJ = +10 aF,
    # extrapolated (15 - 5 - 7) aJ = +30 aF, which is 2 (+10) - (-10)
    short = {(0,): 3e-22, (2,): 5e-22, (0, 2): 7e-22}
    long = {(0,): 4e-22, (2,): 6e-22, (0, 2): 11e-22}
    for i, j in ((0, 2), (2, 0)):
        value, first, second = repeat.element_from_energies(short, long, i, j, 0.01)
        assert first * 1e18 == pytest.approx(-1.0)
        assert second * 1e18 == pytest.approx(1.0)
        assert value * 1e18 == pytest.approx(3.0)


def test_group_energy_by_hand():
    # rise times excess of port 0 is 0, 1, 2 on unit time steps, a trapezoid of
    # 2 for the up run; the down run doubles the excess, 4; the mean is 3.
    # Port 1 adds 0.5 in both runs to the pair.
    time = np.array([0.0, 1.0, 2.0])
    up = {"time": time, "rise": np.array([[0, 1, 2], [0, 1, 0]]),
          "excess": np.array([[1, 1, 1], [0.5, 0.5, 0.5]])}
    down = {"time": time, "rise": np.array([[0, -1, -2], [0, -1, 0]]),
            "excess": np.array([[-2, -2, -2], [-0.5, -0.5, -0.5]])}
    results = {((0,), 1, 100): up, ((0,), -1, 100): down,
               ((0, 1), 1, 100): up, ((0, 1), -1, 100): down}
    assert matrix.group_energy(results, [1, -1], (0,), 100) == pytest.approx(3.0)
    assert matrix.group_energy(results, [1, -1], (0, 1), 100) == pytest.approx(3.5)


def test_variant_settings_leave_the_method_alone():
    settings = {"energy_ramp_ps": 100, "step_ps": 1.0, "delta_v": 0.01}
    changed = repeat.variant_settings(settings, 50.0, None)
    assert changed["energy_ramp_ps"] == 50.0 and changed["step_ps"] == 1.0
    assert repeat.variant_settings(settings, None, 0.25)["step_ps"] == 0.25
    assert settings == {"energy_ramp_ps": 100, "step_ps": 1.0, "delta_v": 0.01}


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def test_committed_case_file_loads():
    cases = repeat.load_cases(CASES / "energy_repeat.toml")
    assert len(cases) == 8
    assert all(case["element"][0] != case["element"][1] for case in cases)


@pytest.mark.parametrize("text, message", [
    ("[[case]\ncorner = 'tt'", "garbled"),
    ("title = 'no cases'\n", r"no \[\[case\]\] tables"),
    (CASE.replace('state   = "CLK0_D0_IQ0"\n', ""), "missing state"),
    (CASE + "ramp = 50\n", "unknown ramp"),
    (CASE.replace('["D", "Q"]', '["D"]'), "two port names"),
    (CASE.replace('["D", "Q"]', '"C(D,Q)"'), "two port names"),
    (CASE.replace('["D", "Q"]', '["Q", "Q"]'), "is a diagonal"),
    (CASE.replace('"tt"', "7"), "must be names"),
    (CASE + CASE, "listed twice"),
])
def test_garbled_case_file_fails(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(RepeatError, match=message):
        repeat.load_cases(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(RepeatError, match="no such case file"):
        repeat.load_cases(tmp_path / "cases.toml")


def test_port_not_in_the_state_fails():
    ports = ["VSS", "VDD", "CLK", "D", "Q"]
    assert repeat.element_indices(ports, ["D", "Q"], "t") == (3, 4)
    assert repeat.element_indices(ports, ["Q", "D"], "t") == (4, 3)
    with pytest.raises(RepeatError, match=r"C\(D,QN\) names QN, the ports are VSS, VDD"):
        repeat.element_indices(ports, ["D", "QN"], "t")


def state_folder(root, matrix_text):
    folder = root / "tt" / "DLLx2_ASAP7_75t_R" / "CLK0_D0_IQ0"
    folder.mkdir(parents=True)
    for name in ("voltages.json", "nodeset.inc"):
        (folder / name).write_text("")
    if matrix_text is not None:
        (folder / "matrix.json").write_text(matrix_text)
    return folder


def solved_matrix(ports, ac_keys=("1e+08", "1e+09")):
    zeros = [[0.0] * len(ports) for _ in ports]
    return json.dumps({"matrix": {"ports": ports, "energy_ff": zeros,
                                  "ac_ff": {key: zeros for key in ac_keys}}})


@pytest.mark.parametrize("matrix_text, message", [
    (None, "matrix.json missing"),
    ("{not json", "garbled"),
    (json.dumps({"error": "SpiceError: ngspice error"}), "did not solve"),
    (solved_matrix(["VSS", "VDD", "CLK", "D", "Q"], ac_keys=("1e+09",)), "garbled"),
    (solved_matrix(["VSS", "VDD", "CLK", "D"]), "the netlist has"),
])
def test_state_without_a_usable_matrix_fails(tmp_path, matrix_text, message):
    state_folder(tmp_path, matrix_text)
    case = {"corner": "tt", "cell": "DLLx2_ASAP7_75t_R", "state": "CLK0_D0_IQ0",
            "element": ["D", "Q"]}
    with pytest.raises(RepeatError, match=message):
        repeat.prepare(case, tmp_path, matrix.constants())


def test_state_without_its_preamble_voltages_fails(tmp_path):
    folder = state_folder(tmp_path, solved_matrix(["VSS", "VDD", "CLK", "D", "Q"]))
    (folder / "voltages.json").unlink()
    case = {"corner": "tt", "cell": "DLLx2_ASAP7_75t_R", "state": "CLK0_D0_IQ0",
            "element": ["Q", "D"]}
    with pytest.raises(RepeatError, match="voltages.json missing"):
        repeat.prepare(case, tmp_path, matrix.constants())


def test_element_named_from_the_state_matrix(tmp_path):
    state_folder(tmp_path, solved_matrix(["VSS", "VDD", "CLK", "D", "Q"]))
    case = {"corner": "tt", "cell": "DLLx2_ASAP7_75t_R", "state": "CLK0_D0_IQ0",
            "element": ["D", "QN"]}
    with pytest.raises(RepeatError, match=r"C\(D,QN\) names QN"):
        repeat.prepare(case, tmp_path, matrix.constants())
    case["element"] = ["Q", "D"]
    assert repeat.prepare(case, tmp_path, matrix.constants())["indices"] == [4, 3]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("power", [1.0, -1.0])
def test_exponent_spans_the_shortest_and_the_longest_ramp(monkeypatch, order, power):
    variants = (("method", None, None), ("ramp_50", 50.0, None), ("ramp_100", 100.0, None),
                ("ramp_400", 400.0, None), ("step_025", None, 0.25))
    monkeypatch.setattr(repeat, "VARIANTS", variants[::order])
    ramps = {"method": 100.0, "ramp_50": 50.0, "ramp_100": 100.0, "ramp_400": 400.0,
             "step_025": 100.0}
    record = {"variants": {name: {"c_af": (ramps[name] / 100.0) ** power}
                           for name in ramps}}
    record["variants"]["step_025"]["c_af"] = 5.0
    assert repeat.exponent(record) == pytest.approx(power)
    record["variants"]["ramp_400"]["c_af"] = -0.2
    assert repeat.exponent(record) is None


def test_failed_run_is_reported_as_failed():
    failed = {"variant": "ramp_50", "error": "SpiceError: ngspice error on x (see y)",
              "cpu_s": 0.1}
    variants = {name: {"variant": name, "c_af": 0.5, "by_ramp_af": [1.0, 0.75],
                       "cpu_s": 1.0} for name, _, _ in repeat.VARIANTS}
    variants["ramp_50"] = failed
    record = {"corner": "tt", "cell": "C", "state": "S", "element": ["D", "Q"],
              "ac_af": -0.001, "stored_af": 0.5, "variants": variants,
              "cpu_s": 3.1, "class": "failed"}
    text = repeat.report_text([record], "cases.toml", RESOLUTION, "2026-12-20")
    assert text.startswith("Generated by `make energy-repeat`")
    assert "| failed |" in text
    assert "| t_e 50 ps | SpiceError: ngspice error on x |" in text


# ------------------------------------------------------------------------------
# One pair against the whole energy form
# ------------------------------------------------------------------------------
def test_pair_element_matches_the_energy_form(tmp_path):
    device = network("series_resistors")
    settings = matrix.constants()
    whole = matrix.energy_form(device, tmp_path / "whole", settings)
    for i, j in ((0, 2), (2, 1)):
        found = repeat.pair_element(device, tmp_path / f"pair_{i}_{j}", i, j, settings)
        assert found["c"] == pytest.approx(whole["c"][i, j], rel=1e-6)
        for value, by_ramp in zip(found["by_ramp"], whole["by_ramp"]):
            assert value == pytest.approx(by_ramp[i, j], rel=1e-6)
        assert found["c"] < -1e-16
