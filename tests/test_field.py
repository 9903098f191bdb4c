# ------------------------------------------------------------------------------
# test_field.py       2D field solver against closed forms
# ------------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from atterm.field import cases
from atterm.field.cases import CaseError
from atterm.field.mesh import Conductor, Geometry, MeshError, build
from atterm.field.solver import EPS0, solve

ROOT = Path(__file__).resolve().parent.parent
FIELD = ROOT / "tests" / "cases" / "field"
NAMES = ("coax", "concentric", "two_wire", "wire_over_plane", "plates_two_layer")
BOUND = cases.limits()["closed_form_pct"]


@pytest.fixture(scope="module")
def solved():
    found = {}

    def get(name):
        if name not in found:
            found[name] = cases.run_case(FIELD / f"{name}.toml", bound_pct=BOUND)
        return found[name]
    return get


# ------------------------------------------------------------------------------
# Cases against their closed forms
# ------------------------------------------------------------------------------
def test_cases_are_the_generator_output(tmp_path):
    spec = importlib.util.spec_from_file_location("make_field_cases",
                                                  FIELD / "make_field_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in FIELD.glob("*.toml"))
    for name in made:
        assert (tmp_path / name).read_text() == (FIELD / name).read_text(), name


def test_bound_is_the_specification_one_percent():
    assert BOUND == 1.0


@pytest.mark.parametrize("name", NAMES)
def test_both_forms_reproduce_the_closed_form(solved, name):
    case, result, records = solved(name)
    missed = [(record["check"], record["worst"]) for record in records if not record["passed"]]
    assert not missed
    names = {record["check"] for record in records}
    assert {"closed_form_flux", "closed_form_energy", "charge_energy", "signs_flux"} <= names
    assert ("column_sums_flux" in names) is cases.complete(case["geometry"])
    for form in ("flux", "energy"):
        error, _, _ = cases.worst_error(result[form] * cases.PICO, case["analytic"])
        assert abs(error) < BOUND / 100


def test_coax_by_hand(solved):
    # 2 pi eps0 / ln 2 = 80.26 pF/m, and a factor of 2 or a swapped sign is far off
    case, result, _ = solved("coax")
    hand = 2 * math.pi * EPS0 / math.log(2)
    assert result["flux"][0, 0] == pytest.approx(hand, rel=0.005)
    assert result["flux"][0, 1] == pytest.approx(-hand, rel=0.005)
    assert case["analytic"][0, 0] == pytest.approx(hand * 1e12, rel=1e-9)


def test_two_layer_plates_by_hand(solved):
    # w eps0 / (0.4 / 3.9 + 0.6) with w and d of 1: the series of two layers
    _, result, _ = solved("plates_two_layer")
    assert result["energy"][1, 1] == pytest.approx(EPS0 / (0.4 / 3.9 + 0.6), rel=1e-6)


def test_convergence_of_the_coax():
    case, rows = cases.convergence(FIELD / "coax.toml", sizes=[0.2, 0.1, 0.05])
    errors = [abs(row["error"]) for row in rows]
    assert errors[0] > errors[1] > errors[2]
    assert rows[1]["order"] > 1.5


# ------------------------------------------------------------------------------
# The checks at the bound
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
def test_closed_form_check_just_inside_and_just_past_the_bound(solved, share, passes):
    case, result, _ = solved("coax")
    # an analytic matrix that the solved one misses by exactly the share
    flux = result["flux"] * cases.PICO
    energy = (result["energy"] + result["energy"].T) / 2 * cases.PICO
    shifted = dict(case, analytic=flux / (1 + share))
    records = cases.run_checks(shifted, dict(result, energy=energy / cases.PICO), BOUND)
    closed = {record["check"]: record["passed"] for record in records}
    assert closed["closed_form_flux"] is passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_found_in_either_order(order):
    expected = np.array([[2.0, -1.0], [-1.0, 2.0]])
    errors = [0.01, -0.03][::order]
    measured = expected.copy()
    measured[0, 0] *= 1 + errors[0]
    measured[1, 1] *= 1 + errors[1]
    error, i, j = cases.worst_error(measured, expected)
    assert error == pytest.approx(-0.03)
    assert (i, j) == ((1, 1) if order == 1 else (0, 0))


def test_worst_error_skips_analytic_zeros_and_refuses_an_empty_matrix():
    expected = np.array([[1.0, 0.0], [0.0, 1.0]])
    assert cases.worst_error(expected + [[0, 0.5], [0, 0]], expected)[0] == 0.0
    with pytest.raises(CaseError, match="no non-zero"):
        cases.worst_error(np.zeros((2, 2)), np.zeros((2, 2)))


# ------------------------------------------------------------------------------
# Geometry and case files
# ------------------------------------------------------------------------------
def test_conductors_that_touch_are_refused():
    geometry = Geometry(outer="circle", boundary="conductor", radius=10.0, conductors=[
        Conductor("left", "circle", center=(-1.0, 0.0), radius=1.0),
        Conductor("right", "circle", center=(1.0, 0.0), radius=1.0)])
    with pytest.raises(MeshError, match="conductors left and right touch"):
        build(geometry, 0.1)


def test_conductor_touching_the_outer_edge_or_the_plane_is_refused():
    touching = Geometry(outer="circle", boundary="conductor", radius=2.0,
                        conductors=[Conductor("core", "circle", center=(1.0, 0.0), radius=1.0)])
    with pytest.raises(MeshError, match="touches the outer boundary"):
        build(touching, 0.1)
    low = Geometry(outer="halfdisk", boundary="open", radius=10.0,
                   conductors=[Conductor("wire", "circle", center=(0.0, 0.1), radius=0.1)])
    with pytest.raises(MeshError, match="touches the ground plane"):
        build(low, 0.1)


def test_missing_or_garbled_case_file_fails(tmp_path):
    with pytest.raises(CaseError, match="case file missing"):
        cases.read_case(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[case\nname = 1\n")
    with pytest.raises(CaseError, match="garbled.toml"):
        cases.read_case(garbled)
    text = (FIELD / "coax.toml").read_text()
    (tmp_path / "no_analytic.toml").write_text(text.split("[analytic]")[0])
    with pytest.raises(CaseError, match=r"no \[analytic\] section"):
        cases.read_case(tmp_path / "no_analytic.toml")
    (tmp_path / "bad_radius.toml").write_text(text.replace("radius = 1.0", 'radius = "one"'))
    with pytest.raises(CaseError, match="radius missing or not a number"):
        cases.read_case(tmp_path / "bad_radius.toml")


def test_csv_carries_the_conductor_names(tmp_path):
    cases.write_csv(tmp_path / "coax.csv", ["core", "shield"], [[1e-10, -1e-10], [-1e-10, 1e-10]])
    lines = (tmp_path / "coax.csv").read_text().splitlines()
    assert lines[0] == "core,shield" and lines[1] == "1.000000000e-10,-1.000000000e-10"
