# ------------------------------------------------------------------------------
# test_cases.py       Terminal matrix of the test networks and sample cells
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from atterm import checks, matrix
from atterm.checks import CheckError
from atterm.matrix import Device, MatrixError
from atterm.spice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ("two_lead", "three_conductors", "internal_nodes", "series_resistors",
         "conductance", "non_reciprocal")


def load(name):
    record = json.loads((CASES / f"{name}.json").read_text())
    device = Device(name=name, text=(CASES / f"{name}.sp").read_text(),
                    ports=record["ports"], levels=record["levels_v"],
                    complete=record["complete"], reciprocal=record["reciprocal"])
    return device, record


@pytest.fixture(scope="module")
def solved(tmp_path_factory):
    base = tmp_path_factory.mktemp("cases")
    results = {}

    def get(name):
        if name not in results:
            device, record = load(name)
            folder = base / name
            result = matrix.solve(device, folder, analytic=record["capacitance_ff"])
            results[name] = (result, record, folder)
        return results[name]
    return get


@pytest.fixture(scope="module")
def bounds():
    return checks.limits()


def form(result, name):
    if name == "ac":
        return np.array(next(iter(result["ac_ff"].values())))
    return np.array(result[f"{name}_ff"])


# ------------------------------------------------------------------------------
# Every form against the analytic matrix
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("kind", ["charge", "energy", "ac"])
def test_reproduced(solved, bounds, name, kind):
    result, record, _ = solved(name)
    check = checks.analytic(form(result, kind), record["capacitance_ff"], bounds,
                            result["ports"], f"{name}_{kind}",
                            symmetric=kind == "energy")
    assert check["passed"], check["worst"]


@pytest.mark.parametrize("name", NAMES)
def test_checks_of_the_case(solved, name):
    result, record, folder = solved(name)
    names = set(result["checks"])
    assert {"charge_energy", "charge_ac", "frequency"} <= names
    assert ("ac_symmetry" in names) is record["reciprocal"]
    assert ("analytic_charge" in names) is (not record["reciprocal"])
    assert ("column_sums_charge" in names) is record["complete"]
    for check in result["checks"].values():
        assert check["passed"], check
    for stem in ("matrix_charge", "matrix_energy", "matrix_ac", "conductance"):
        ports, written = checks.read_csv(folder / f"{stem}.csv")
        assert ports == record["ports"]
    assert np.allclose(written * 1e6, result["conductance_us"], atol=1e-9)


def test_run_counts(solved):
    result, _, _ = solved("three_conductors")
    # up and down, a DC sweep of two points (held and raised) per share and
    # one transient each, two energy ramps, one base point per form; three
    # AC frequencies per port
    charge_op = 1 + 3 * 2 * 2 * 2
    energy_op = 1 + 6 * 2 * 2 * 2
    assert result["runs"] == {"op": charge_op + energy_op + 1,
                              "tran": 3 * 2 + 6 * 2 * 2, "ac": 3 * 3}


@pytest.mark.parametrize("name", ["two_lead", "three_conductors"])
def test_raw_files_are_the_ones_each_form_wrote(solved, name):
    _, _, folder = solved(name)
    device, _ = load(name)
    found = matrix.raw_files(device)
    assert list(found) == ["charge", "energy", "ac"]
    for form_name, names in found.items():
        written = sorted(path.name for path in (folder / form_name).glob("*.raw"))
        assert sorted(names) == written and len(set(names)) == len(names)


def test_raw_files_of_an_unknown_form_fail():
    device, _ = load("two_lead")
    with pytest.raises(MatrixError, match="no form sweep"):
        matrix.form_raw_files(device, "sweep")


# ------------------------------------------------------------------------------
# DC points of the conducted current, one sweep step from the held levels
# ------------------------------------------------------------------------------
def _sweep_plot(device, rows, currents):
    plot = {f"v({port.lower()})": np.array([row[k] for row in rows])
            for k, port in enumerate(device.ports)}
    for k, port in enumerate(device.ports):
        plot[f"i(v{port.lower()})"] = -np.array([values[k] for values in currents])
    return plot


def test_dc_rise_reads_the_rise_within_one_sweep(monkeypatch):
    device, _ = load("conductance")
    levels = [float(device.levels[port]) for port in device.ports]
    raised = list(levels)
    raised[0] += 0.5 * 0.01
    currents = [[1e-6, 2e-6] + [0.0] * (len(levels) - 2),
                [4e-6, 1e-6] + [0.0] * (len(levels) - 2)]
    plot = _sweep_plot(device, [levels, raised], currents)
    monkeypatch.setattr(matrix, "_plot", lambda folder, raw: plot)
    rise = matrix._dc_rise("f", "dc0p_0.5.raw", device, (0,), 1, 0.5, 0.01)
    assert rise[:2] == pytest.approx([3e-6, -1e-6])


@pytest.mark.parametrize("fault", ["one_point", "not_raised", "wrong_port", "not_held"])
def test_dc_rise_refuses_a_sweep_off_its_levels(monkeypatch, fault):
    device, _ = load("conductance")
    levels = [float(device.levels[port]) for port in device.ports]
    raised = list(levels)
    raised[0] += 0.01
    rows = {"one_point": [levels],
            "not_raised": [levels, levels],
            "wrong_port": [levels, [levels[0]] + [v + 0.01 for v in levels[1:]]],
            "not_held": [raised, raised]}[fault]
    plot = _sweep_plot(device, rows, [[0.0] * len(levels)] * len(rows))
    monkeypatch.setattr(matrix, "_plot", lambda folder, raw: plot)
    with pytest.raises(MatrixError, match="dc0p_1.raw"):
        matrix._dc_rise("f", "dc0p_1.raw", device, (0,), 1, 1.0, 0.01)


def test_levels_follow_the_port_order():
    device = Device(name="three", text="", ports=["b", "c", "a"],
                    levels={"a": 0.1, "b": 0.2, "c": 0.3})
    assert matrix._levels(device).tolist() == [0.2, 0.3, 0.1]
    device.levels.pop("c")
    with pytest.raises(MatrixError, match="three: no held level for c"):
        matrix._levels(device)


@pytest.mark.parametrize("reader", ["transient", "dc_rise"])
def test_port_without_a_level_fails_in_both_readers(monkeypatch, reader):
    device, _ = load("conductance")
    levels = [float(device.levels[port]) for port in device.ports]
    points = 3 if reader == "transient" else 2
    plot = _sweep_plot(device, [levels] * points, [[0.0] * len(levels)] * points)
    plot["time"] = np.linspace(0.0, 2e-12, points)
    monkeypatch.setattr(matrix, "_plot", lambda folder, raw: plot)
    device.levels.pop(device.ports[-1])
    with pytest.raises(MatrixError, match=f"no held level for {device.ports[-1]}"):
        if reader == "transient":
            matrix._transient("f", "tran0p_10.raw", device)
        else:
            matrix._dc_rise("f", "dc0p_1.raw", device, (0,), 1, 1.0, 0.01)


def test_conducted_current_follows_the_curve_through_the_points():
    # I = 2 s + 4 s^2 above a start of 1, at shares 0.5 and 1 (by hand: 2 and 6)
    start = np.array([1.0])
    points = [(0.5, np.array([2.0])), (1.0, np.array([6.0]))]
    shape = np.array([0.0, 0.25, 0.75, 1.0])
    expected = 1 + 2 * shape + 4 * shape**2
    assert matrix._conducted(start, points, shape)[:, 0] == pytest.approx(expected)


# ------------------------------------------------------------------------------
# The AC frequency that sees the charge form's window
# ------------------------------------------------------------------------------
def test_window_frequency_equalises_the_two_worst_differences():
    frequency = matrix.window_frequency(300e-12, 10e-12)
    assert 330e6 < frequency < 345e6
    taus = 300e-12 * np.logspace(-4, 4, 4001)
    difference = (matrix.window_fractions(300e-12, 10e-12, taus)
                  - matrix.ac_fractions(frequency, taus))
    # a best fit over every time constant errs alike in both senses
    assert difference.max() == pytest.approx(-difference.min(), rel=0.02)
    assert 0.08 < difference.max() < 0.1
    for other in (0.99 * frequency, 1.01 * frequency):
        worse = (matrix.window_fractions(300e-12, 10e-12, taus)
                 - matrix.ac_fractions(other, taus))
        assert np.abs(worse).max() > np.abs(difference).max()


def test_window_frequency_scales_with_the_window():
    # twice the window and twice the ramp: half the frequency, by hand
    assert (matrix.window_frequency(600e-12, 20e-12)
            == pytest.approx(matrix.window_frequency(300e-12, 10e-12) / 2, rel=2e-3))


def test_window_fractions_by_hand():
    # one time constant of 100 ps: a 10 ps ramp, read 300 ps after it starts
    tau, ramp, window = 100e-12, 10e-12, 300e-12
    by_hand = 1 - tau / ramp * (np.exp(-2.9) - np.exp(-3.0))
    assert matrix.window_fractions(window, ramp, [tau])[0] == pytest.approx(by_hand)
    assert matrix.ac_fractions(1 / (2 * np.pi * tau), [tau])[0] == pytest.approx(0.5)


@pytest.mark.parametrize("window, ramp", [(300e-12, 300e-12), (300e-12, 0.0),
                                          (10e-12, 300e-12)])
def test_window_frequency_refuses_a_ramp_not_shorter_than_its_window(window, ramp):
    with pytest.raises(MatrixError, match="ramp must be shorter"):
        matrix.window_frequency(window, ramp)


# ------------------------------------------------------------------------------
# Conductance, series resistors and the non-reciprocal network
# ------------------------------------------------------------------------------
def test_conductance_is_removed(solved):
    result, record, _ = solved("conductance")
    expected = np.array(record["conductance_us"])
    assert np.allclose(result["conductance_us"], expected, rtol=1e-4, atol=1e-6)
    for values in result["ac_conductance_us"].values():
        assert np.allclose(values, expected, rtol=1e-4, atol=1e-6)
    for kind in ("charge", "energy", "ac"):
        assert np.allclose(form(result, kind), record["capacitance_ff"], atol=2e-3)


def test_series_resistors_leave_the_charge_form(solved):
    series, _, _ = solved("series_resistors")
    plain, _, _ = solved("internal_nodes")
    assert np.allclose(form(series, "charge"), form(plain, "charge"), atol=1e-3)


def test_series_resistors_energy_converges_with_ramp(solved):
    result, record, _ = solved("series_resistors")
    expected = np.diag(record["capacitance_ff"])
    short, long = (np.diag(result["energy_by_ramp_ff"][ramp]) for ramp in ("100", "200"))
    extrapolated = np.diag(result["energy_ff"])
    error_short = short - expected
    error_long = long - expected
    error_final = np.abs(extrapolated - expected)
    # dissipation in the resistors over-reads by about 2 R C / t_e
    assert np.all(error_short > 0.02 * expected)
    assert np.allclose(error_long / error_short, 0.5, atol=0.05)
    assert np.all(error_final < 0.1 * error_long)


def test_non_reciprocal(solved):
    result, _, _ = solved("non_reciprocal")
    # C(a,b) = -Cab - gain Cs = -1 - 2 x 1 fF, C(b,a) = -Cab = -1 fF
    for kind in ("charge", "ac"):
        values = form(result, kind)
        assert values[0, 1] == pytest.approx(-3.0, rel=0.01)
        assert values[1, 0] == pytest.approx(-1.0, rel=0.01)
    energy = form(result, "energy")
    assert energy[0, 1] == pytest.approx(-2.0, rel=0.01)


# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------
def test_hand_entry_through_internal_node(solved):
    result, _, _ = solved("internal_nodes")
    # a and b meet only at x (2 fF each); x holds 5 fF and couples 1 fF to y,
    # which holds 2.5 fF: C(a,b) = -2 x 2 x 2.5 / (5 x 2.5 - 1 x 1)
    hand = -2.0 * 2.0 * 2.5 / (5.0 * 2.5 - 1.0)
    for kind in ("charge", "energy", "ac"):
        assert form(result, kind)[0, 1] == pytest.approx(hand, rel=0.005)


def test_hand_conductance(solved):
    result, _, _ = solved("conductance")
    # 1 kOhm between a and b: G(a,b) = -1 / 1000 S = -1000 uS
    assert result["conductance_us"][0][1] == pytest.approx(-1000.0, rel=0.001)
    assert result["conductance_us"][1][1] == pytest.approx(1000.0, rel=0.001)


def test_hand_column_sum(solved):
    result, _, _ = solved("three_conductors")
    # the column of a sums to its 2 fF to ground
    for kind in ("charge", "energy", "ac"):
        assert form(result, kind)[:, 0].sum() == pytest.approx(2.0, rel=0.005)


# ------------------------------------------------------------------------------
# Failures leave no value
# ------------------------------------------------------------------------------
def test_missed_check_leaves_no_matrix(tmp_path):
    device, record = load("non_reciprocal")
    transposed = np.array(record["capacitance_ff"]).T
    with pytest.raises(CheckError, match="analytic_charge"):
        matrix.solve(device, tmp_path, analytic=transposed)
    assert not list(tmp_path.glob("*.csv"))


def test_non_reciprocal_needs_its_analytic_matrix(tmp_path):
    device, _ = load("non_reciprocal")
    with pytest.raises(MatrixError, match="analytic"):
        matrix.solve(device, tmp_path)


def test_broken_netlist_fails(tmp_path):
    device, _ = load("two_lead")
    device.text = device.text.replace("C1 a b 1f", "C1 a b")
    with pytest.raises(SpiceError, match="not a valid"):
        matrix.charge_form(device, tmp_path)
    device.text = device.text.replace("C1 a b", "X1 a b nowhere")
    with pytest.raises(SpiceError):
        matrix.charge_form(device, tmp_path)


def test_missing_raw_file_fails(tmp_path):
    device, _ = load("two_lead")
    with pytest.raises(MatrixError, match="not written"):
        matrix._transient(tmp_path, "tran0p_10.raw", device)


def test_cut_raw_file_fails(tmp_path):
    device, _ = load("two_lead")
    matrix.charge_form(device, tmp_path)
    raw = tmp_path / "tran0p_10.raw"
    raw.write_bytes(raw.read_bytes()[:-64])
    with pytest.raises(MatrixError, match="cut short"):
        matrix._transient(tmp_path, "tran0p_10.raw", device)


def test_lost_state_fails(tmp_path):
    device, _ = load("two_lead")
    device.watch = {"a": (0.0, 0.05)}
    with pytest.raises(MatrixError, match="state wants"):
        matrix.charge_form(device, tmp_path)
