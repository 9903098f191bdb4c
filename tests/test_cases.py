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
    # up and down, three DC solves and one transient each, two energy ramps
    assert result["runs"] == {"op": 1 + 3 * 2 * 2 + 1 + 6 * 2 * 2 + 1,
                              "tran": 3 * 2 + 6 * 2 * 2, "ac": 3 * 2}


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
