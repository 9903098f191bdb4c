# ------------------------------------------------------------------------------
# test_checks.py      Terminal matrix checks at and past their limits
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from atterm import checks
from atterm.checks import CheckError

INSIDE = 0.99
PAST = 1.01


@pytest.fixture(scope="module")
def bounds():
    return checks.limits()


def symmetric(diagonal, off):
    matrix = np.full((len(diagonal), len(diagonal)), float(off))
    np.fill_diagonal(matrix, diagonal)
    return matrix


# ------------------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------------------
def test_limits_are_read(bounds):
    assert bounds["ac_symmetry_pct"] == 2.0
    assert bounds["sign_resolution_af"] == 0.1
    assert bounds["form_agreement_pct"] == 5.0
    assert bounds["form_agreement_ff"] == 0.05
    assert bounds["column_sum_pct"] == 0.5
    assert bounds["frequency_agreement_pct"] == 0.5
    assert bounds["frequency_agreement_af"] == 0.1


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        checks.limits(tmp_path / "limits.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[matrix]\nac_symmetry_pct = = 2\n")
    with pytest.raises(CheckError):
        checks.limits(path)


@pytest.mark.parametrize("value", ['"2"', "-1.0", "nan", "true"])
def test_bad_limit_value_fails(tmp_path, value):
    text = checks.LIMITS.read_text().replace("ac_symmetry_pct         = 2.0",
                                             f"ac_symmetry_pct = {value}")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match="ac_symmetry_pct"):
        checks.limits(path)


def test_missing_limit_key_fails(tmp_path):
    text = checks.LIMITS.read_text().replace("column_sum_pct", "column_total_pct")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match="column_sum_pct"):
        checks.limits(path)


# ------------------------------------------------------------------------------
# Garbled matrices
# ------------------------------------------------------------------------------
GARBLED = {
    "nan": [[1.0, math.nan], [-1.0, 1.0]],
    "infinite": [[1.0, -1.0], [-1.0, math.inf]],
    "not square": [[1.0, -1.0, 0.0], [-1.0, 1.0, 0.0]],
    "one row": [1.0, -1.0],
    "empty": [],
    "text": [["a", "b"], ["c", "d"]],
    "ragged": [[1.0, -1.0], [-1.0]],
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_matrix_fails_every_check(bounds, name):
    bad = GARBLED[name]
    good = [[1.0, -1.0], [-1.0, 1.0]]
    calls = [
        lambda: checks.ac_symmetry(bad, bounds),
        lambda: checks.signs(bad, bounds),
        lambda: checks.column_sums(bad, bounds),
        lambda: checks.charge_energy(bad, good, bounds),
        lambda: checks.charge_energy(good, bad, bounds),
        lambda: checks.charge_ac(bad, good, bounds),
        lambda: checks.charge_ac(good, bad, bounds),
        lambda: checks.frequency(bad, good, bounds),
        lambda: checks.frequency(good, bad, bounds),
        lambda: checks.analytic(bad, good, bounds),
        lambda: checks.analytic(good, bad, bounds),
    ]
    for call in calls:
        with pytest.raises(CheckError):
            call()


def test_mismatched_sizes_fail(bounds):
    two = np.eye(2)
    three = np.eye(3)
    with pytest.raises(CheckError, match="ports"):
        checks.charge_ac(two, three, bounds)
    with pytest.raises(CheckError, match="ports"):
        checks.frequency(three, two, bounds)


# ------------------------------------------------------------------------------
# AC symmetry
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("diagonal", [(2.0, 1.0), (1.0, 2.0)])
def test_symmetry_bound_takes_the_larger_diagonal(bounds, diagonal):
    bound = 0.02 * 2.0
    for factor, passed in ((INSIDE, True), (PAST, False)):
        matrix = symmetric(diagonal, -0.5)
        matrix[0, 1] -= factor * bound
        record = checks.ac_symmetry(matrix, bounds)
        assert record["passed"] is passed
        assert record["worst"]["bound_ff"] == pytest.approx(bound)


def test_symmetry_past_on_smaller_diagonal_only(bounds):
    # 1.5% of the larger diagonal passes, though it is 3% of the smaller one
    matrix = symmetric((2.0, 1.0), -0.5)
    matrix[1, 0] -= 0.03
    assert checks.ac_symmetry(matrix, bounds)["passed"]


@pytest.mark.parametrize("order", [(0.9, 1.2), (1.2, 0.9)])
def test_symmetry_reports_the_worst_pair(bounds, order):
    matrix = symmetric((1.0, 1.0, 1.0), -0.2)
    bound = 0.02
    matrix[0, 1] -= order[0] * bound
    matrix[1, 2] -= order[1] * bound
    record = checks.ac_symmetry(matrix, bounds, ["a", "b", "c"])
    assert not record["passed"]
    worst = record["worst"]
    expected = ("a", "b") if order[0] > order[1] else ("b", "c")
    assert (worst["row"], worst["col"]) == expected
    assert worst["used"] == pytest.approx(1.2)
    assert worst["margin_ff"] == pytest.approx(-0.2 * bound)


# ------------------------------------------------------------------------------
# Signs
# ------------------------------------------------------------------------------
RESOLUTION = 1e-4       # fF


@pytest.mark.parametrize("factor,passed", [(PAST, True), (INSIDE, False),
                                           (0.0, False), (-5.0, False)])
def test_diagonal_must_reach_the_resolution(bounds, factor, passed):
    matrix = symmetric((1.0, factor * RESOLUTION), -RESOLUTION / 2)
    assert checks.signs(matrix, bounds)["passed"] is passed


@pytest.mark.parametrize("factor,passed", [(INSIDE, True), (PAST, False),
                                           (-1000.0, True), (1000.0, False)])
def test_off_diagonal_under_the_resolution_counts_as_zero(bounds, factor, passed):
    matrix = symmetric((1.0, 1.0), -0.5)
    matrix[1, 0] = factor * RESOLUTION
    assert checks.signs(matrix, bounds)["passed"] is passed


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_signs_report_the_least_margin(bounds, order):
    matrix = symmetric((1.0, 1.0, 1.0), -0.5)
    matrix[0, 2] = order[0] * 1e-3
    matrix[2, 1] = order[1] * 1e-3
    record = checks.signs(matrix, bounds, ["a", "b", "c"])
    assert not record["passed"]
    expected = ("a", "c") if order[0] > order[1] else ("c", "b")
    assert (record["worst"]["row"], record["worst"]["col"]) == expected
    assert record["worst"]["margin_ff"] == pytest.approx(RESOLUTION - 0.7e-3)


def test_signs_pass_a_capacitor_matrix(bounds):
    record = checks.signs([[1.0, -1.0], [-1.0, 1.0]], bounds)
    assert record["passed"]
    assert record["worst"]["margin_ff"] == pytest.approx(1.0 - RESOLUTION)


# ------------------------------------------------------------------------------
# Charge against energy and against AC
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("reference,bound", [(2.0, 0.1), (0.5, 0.05), (-2.0, 0.1)])
def test_agreement_takes_the_larger_of_share_and_floor(bounds, reference, bound):
    for factor, passed in ((INSIDE, True), (PAST, False)):
        for sign in (1, -1):
            charge = symmetric((4.0, 4.0), 0.0)
            charge[0, 0] = charge[1, 1] = reference if reference > 0 else 4.0
            charge[0, 1] = charge[1, 0] = reference if reference < 0 else -0.01
            other = charge.copy()
            index = (0, 0) if reference > 0 else (0, 1)
            other[index] += sign * factor * bound
            if reference < 0:
                other[1, 0] += sign * factor * bound
            record = checks.charge_ac(charge, other, bounds)
            assert record["passed"] is passed
            record = checks.charge_energy(charge, other, bounds)
            assert record["passed"] is passed


def test_agreement_is_bounded_on_the_charge_form(bounds):
    # 0.104 fF is past 5% of 2.0 fF and inside 5% of 2.104 fF
    low = symmetric((2.0, 3.0), -0.1)
    high = symmetric((2.104, 3.0), -0.1)
    assert not checks.charge_ac(low, high, bounds)["passed"]
    assert checks.charge_ac(high, low, bounds)["passed"]
    assert not checks.charge_energy(low, high, bounds)["passed"]
    assert checks.charge_energy(high, low, bounds)["passed"]


def test_energy_is_compared_with_the_symmetric_part(bounds):
    charge = np.array([[1.0, -0.3], [-0.5, 1.0]])
    energy = np.array([[1.0, -0.4], [-0.4, 1.0]])
    assert checks.charge_energy(charge, energy, bounds)["passed"]
    assert not checks.charge_ac(charge, energy, bounds)["passed"]
    past = energy + np.array([[0.0, -0.051], [-0.051, 0.0]])
    assert not checks.charge_energy(charge, past, bounds)["passed"]


@pytest.mark.parametrize("order", [(0.9, 1.3), (1.3, 0.9)])
def test_agreement_reports_the_worst_element(bounds, order):
    charge = symmetric((1.0, 1.0, 1.0), -0.2)
    other = charge.copy()
    other[0, 0] += order[0] * 0.05
    other[2, 2] += order[1] * 0.05
    record = checks.charge_ac(charge, other, bounds, ["a", "b", "c"])
    assert not record["passed"]
    expected = "a" if order[0] > order[1] else "c"
    assert record["worst"]["row"] == record["worst"]["col"] == expected
    assert record["worst"]["used"] == pytest.approx(1.3)


def test_analytic_is_bounded_on_the_analytic_value(bounds):
    expected = np.array([[3.0, -3.0], [-1.0, 4.0]])
    inside = expected + np.array([[0.0, INSIDE * 0.15], [0.0, 0.0]])
    past = expected + np.array([[0.0, PAST * 0.15], [0.0, 0.0]])
    assert checks.analytic(inside, expected, bounds)["passed"]
    assert not checks.analytic(past, expected, bounds)["passed"]
    assert not checks.analytic(expected.T, expected, bounds)["passed"]
    symmetric_part = (expected + expected.T) / 2
    assert checks.analytic(symmetric_part, expected, bounds, symmetric=True)["passed"]


# ------------------------------------------------------------------------------
# Column sums
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("diagonal", [(1.0, 4.0), (4.0, 1.0)])
def test_column_sum_is_bounded_on_its_own_diagonal(bounds, diagonal):
    for column in (0, 1):
        bound = 0.005 * diagonal[column]
        for factor, passed in ((INSIDE, True), (PAST, False)):
            matrix = np.array([[diagonal[0], -diagonal[1]], [-diagonal[0], diagonal[1]]])
            matrix[1 - column, column] += factor * bound
            record = checks.column_sums(matrix, bounds)
            assert record["passed"] is passed
            assert record["worst"]["bound_ff"] == pytest.approx(bound)


def test_column_sum_of_a_negative_diagonal_fails(bounds):
    assert not checks.column_sums([[-1.0, 1.0], [1.0, -1.0]], bounds)["passed"]


@pytest.mark.parametrize("order", [(0.8, 1.1), (1.1, 0.8)])
def test_column_sums_report_the_worst_column(bounds, order):
    matrix = np.array([[2.0, -1.0, -1.0], [-1.0, 2.0, -1.0], [-1.0, -1.0, 2.0]])
    matrix[1, 0] += order[0] * 0.01
    matrix[0, 2] += order[1] * 0.01
    record = checks.column_sums(matrix, bounds, ["a", "b", "c"])
    assert not record["passed"]
    assert record["worst"]["col"] == ("a" if order[0] > order[1] else "c")


# ------------------------------------------------------------------------------
# AC frequency agreement
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("swap", [False, True])
def test_frequency_share_of_the_larger_value(bounds, swap):
    # 0.00502 fF is 0.5% of 1.00502 fF but past 0.5% of 1.0 fF
    for step, passed in ((0.00502, True), (0.00506, False)):
        low = symmetric((1.0, 1.0), -0.5)
        high = low.copy()
        high[0, 0] += step
        pair = (high, low) if swap else (low, high)
        assert checks.frequency(*pair, bounds)["passed"] is passed


@pytest.mark.parametrize("swap", [False, True])
def test_frequency_floor_on_near_zero_terms(bounds, swap):
    floor = 1e-4                    # fF
    for factor, passed in ((INSIDE, True), (PAST, False)):
        low = symmetric((1.0, 1.0), 0.5e-4)
        high = low.copy()
        high[0, 1] -= factor * floor
        pair = (high, low) if swap else (low, high)
        record = checks.frequency(*pair, bounds)
        assert record["passed"] is passed
        assert record["worst"]["bound_ff"] == pytest.approx(floor)


@pytest.mark.parametrize("order", [(0.7, 1.4), (1.4, 0.7)])
def test_frequency_reports_the_worst_element(bounds, order):
    low = symmetric((1.0, 1.0), -0.5)
    high = low.copy()
    high[0, 1] += order[0] * 0.0025
    high[1, 0] += order[1] * 0.0025
    record = checks.frequency(low, high, bounds, ["a", "b"])
    assert not record["passed"]
    assert (record["worst"]["row"], record["worst"]["col"]) == \
        (("a", "b") if order[0] > order[1] else ("b", "a"))


# ------------------------------------------------------------------------------
# Records and matrix files
# ------------------------------------------------------------------------------
def test_require_raises_on_any_miss(bounds):
    good = checks.signs([[1.0, -1.0], [-1.0, 1.0]], bounds)
    bad = checks.signs([[1.0, 1.0], [-1.0, 1.0]], bounds)
    assert checks.require([good]) == [good]
    with pytest.raises(CheckError, match="signs"):
        checks.require([good, bad])


def test_matrix_file_round_trip(tmp_path):
    from atterm.matrix import write_csv
    path = tmp_path / "matrix_charge.csv"
    write_csv(path, ["VSS", "VDD"], np.array([[1e-15, -1e-15], [-1e-15, 1e-15]]))
    ports, matrix = checks.read_csv(path)
    assert ports == ["VSS", "VDD"]
    assert matrix[0, 1] == -1e-15


@pytest.mark.parametrize("text,match", [
    (None, "missing"),
    ("", "empty"),
    ("a,b\n1,2\n3,x\n", "unparsed"),
    ("a,b\n1,2\n", "rows"),
    ("a,b\n1,2,3\n4,5,6\n", "rows"),
    ("a,b\n1,nan\n3,4\n", "NaN"),
])
def test_bad_matrix_file_fails(tmp_path, text, match):
    path = tmp_path / "matrix.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=match):
        checks.read_csv(path)
