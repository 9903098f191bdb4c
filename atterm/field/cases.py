# ------------------------------------------------------------------------------
# cases.py            Field cases, their checks, CSV and report
# ------------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import numpy as np

from .. import checks, spec
from .mesh import Conductor, Geometry, MeshError
from .solver import FieldError, solve

PICO = 1e12
LIMITS = spec.LIMITS


class CaseError(RuntimeError):
    pass


def limits(path=LIMITS):
    return spec.read("field", ["closed_form_pct"], CaseError, path, positive=True)


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------
def _number(table, key, where, default=None):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: {key} missing or not a number")
    return float(value)


def read_case(path):
    """Geometry, element size and analytic matrix (pF/m) of one case file."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"case file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise CaseError(f"{path}: {problem}") from None
    for section in ("case", "outer", "analytic"):
        if section not in table:
            raise CaseError(f"{path}: no [{section}] section")
    outer = table["outer"]
    where = f"{path} [outer]"
    geometry = Geometry(outer=str(outer.get("kind")), boundary=str(outer.get("boundary")),
                        radius=_number(outer, "radius", where, 0.0),
                        width=_number(outer, "width", where, 0.0),
                        height=_number(outer, "height", where, 0.0),
                        outer_name=str(outer.get("name", "outer")))
    for number, item in enumerate(table.get("conductor", [])):
        where = f"{path} conductor {number + 1}"
        center = item.get("center", [0.0, 0.0])
        if not (isinstance(center, list) and len(center) == 2):
            raise CaseError(f"{where}: center must be two numbers")
        geometry.conductors.append(Conductor(
            name=str(item.get("name")), kind=str(item.get("kind")),
            center=(float(center[0]), float(center[1])),
            radius=_number(item, "radius", where, 0.0),
            outer_radius=_number(item, "outer_radius", where, 0.0),
            level=_number(item, "level", where, 0.0),
            port=bool(item.get("port", True))))
    for number, item in enumerate(table.get("layer", [])):
        where = f"{path} layer {number + 1}"
        geometry.layers.append((_number(item, "y_low", where), _number(item, "y_high", where),
                                _number(item, "eps_r", where)))
    case = table["case"]
    analytic = table["analytic"]
    names = analytic.get("ports")
    matrix = checks.square(analytic.get("matrix_pf_per_m"), f"{path} analytic")
    if not isinstance(names, list) or len(names) != len(matrix):
        raise CaseError(f"{path}: analytic ports do not match its matrix")
    sizes = [float(value) for value in case.get("sizes", [])]
    return {"name": str(case.get("name", path.stem)), "title": str(case.get("title", "")),
            "size": _number(case, "size", f"{path} [case]"), "sizes": sizes,
            "formula": str(analytic.get("formula", "")), "geometry": geometry,
            "ports": names, "analytic": matrix}


# ------------------------------------------------------------------------------
# One case
# ------------------------------------------------------------------------------
def complete(geometry):
    """The charge of every excitation ends on a port: a closed outer edge and
    no conductor held at 0 V outside the port set."""
    closed = geometry.boundary == "mirror" or (geometry.boundary == "conductor")
    return closed and all(conductor.port for conductor in geometry.conductors)


def run_checks(case, result, bound_pct, matrix_bounds=None):
    """The checks of the matrix that apply to a field case, in pF/m."""
    bounds = matrix_bounds or checks.limits()
    names = result["ports"]
    if names != case["ports"]:
        raise CaseError(f"{case['name']}: ports {names} against analytic {case['ports']}")
    flux, energy = result["flux"] * PICO, result["energy"] * PICO
    closed_form = {"form_agreement_pct": bound_pct, "form_agreement_ff": 0.0}
    records = [checks.ac_symmetry(flux, bounds, names, "symmetry_flux"),
               checks.signs(flux, bounds, names, "signs_flux"),
               checks.signs(energy, bounds, names, "signs_energy"),
               checks.charge_energy(flux, energy, bounds, names),
               checks.analytic(flux, case["analytic"], closed_form, names, "closed_form_flux"),
               checks.analytic(energy, case["analytic"], closed_form, names,
                               "closed_form_energy", symmetric=True)]
    if complete(case["geometry"]):
        records += [checks.column_sums(flux, bounds, names, "column_sums_flux"),
                    checks.column_sums(energy, bounds, names, "column_sums_energy")]
    return records


def worst_error(measured, expected):
    """Largest relative error over the non-zero analytic elements, with its
    element; the first of equals."""
    measured, expected = np.asarray(measured), np.asarray(expected)
    if measured.shape != expected.shape:
        raise CaseError(f"shapes {measured.shape} and {expected.shape} differ")
    best = None
    for (i, j), value in np.ndenumerate(expected):
        if value == 0:
            continue
        error = (measured[i, j] - value) / abs(value)
        if best is None or abs(error) > abs(best[0]):
            best = (float(error), i, j)
    if best is None:
        raise CaseError("the analytic matrix holds no non-zero element")
    return best


def run_case(path, size=None, bound_pct=None):
    case = read_case(path)
    bound_pct = bound_pct if bound_pct is not None else limits()["closed_form_pct"]
    try:
        result = solve(case["geometry"], size or case["size"])
    except MeshError as error:
        raise CaseError(f"{case['name']}: {error}") from None
    records = run_checks(case, result, bound_pct)
    return case, result, records


def write_csv(path, names, matrix):
    """Conductor names as header, then one row per conductor in F/m."""
    lines = [",".join(names)] + [",".join(f"{value:.9e}" for value in row) for row in matrix]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


__all__ = ["CaseError", "FieldError", "complete", "read_case", "run_case", "run_checks",
           "worst_error", "write_csv"]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
REPORT_HEAD = """Generated by `make field` (`atterm field-report`) from a local run of {date}; do not edit.

# Field cases

Each case of `tests/cases/field` is solved on a cross-section mesh of gmsh with
quadratic elements of scikit-fem, one solve per port at 1 V with the other
conductors at 0 V. The flux form takes the charge on each conductor as the
residual of the assembled system on its nodes (Equation 7 of the reference
*Calculating capacitance by finite element method*), and the energy form the
volume integral of eps grad Phi_i . grad Phi_j (Equation 8). Each must
reproduce the closed form within {bound:g}% on every element. The element of
the largest error of each form is given in the following table, in pF/m.

| case | closed form | ports | nodes | flux | energy | closed form value | flux error | energy error | checks |
|---|---|---|---|---|---|---|---|---|---|
"""


def case_line(case, result, records):
    flux, energy = result["flux"] * PICO, result["energy"] * PICO
    flux_error, i, j = worst_error(flux, case["analytic"])
    energy_error, k, m = worst_error((energy + energy.T) / 2, case["analytic"])
    missed = [record["check"] for record in records if not record["passed"]]
    names = result["ports"]
    element = f"C({names[i]},{names[j]})"
    return (f"| {case['name']} | {case['formula']} | {', '.join(names)} | {result['nodes']} "
            f"| {element} {flux[i, j]:.4f} | C({names[k]},{names[m]}) {energy[k, m]:.4f} "
            f"| {case['analytic'][i, j]:.4f} | {100 * flux_error:+.3f}% "
            f"| {100 * energy_error:+.3f}% | {'missed: ' + ', '.join(missed) if missed else 'pass'} |\n")


def convergence(path, sizes=None):
    """Error of the flux form at each element size of the case, with the
    order between neighbouring sizes."""
    case = read_case(path)
    sizes = sizes or case["sizes"]
    if len(sizes) < 3:
        raise CaseError(f"{case['name']}: a convergence table needs three sizes or more")
    rows = []
    for size in sizes:
        result = solve(case["geometry"], size)
        error, _, _ = worst_error(result["flux"] * PICO, case["analytic"])
        rows.append({"size": size, "nodes": result["nodes"], "error": error})
    for before, after in zip(rows, rows[1:]):
        if before["error"] != 0 and after["error"] != 0:
            after["order"] = (math.log(abs(before["error"]) / abs(after["error"]))
                              / math.log(before["size"] / after["size"]))
    return case, rows


def report_text(lines, bound, case, rows, date):
    text = REPORT_HEAD.format(date=date, bound=bound) + "".join(lines)
    text += (f"\nThe error of the flux form of the case {case['name']} at each element size "
             "is given in the following table. The size is that of the elements on the "
             "smallest conductor, as a share of its radius, and the order is the slope of "
             "log abs(error) against log size between neighbouring sizes.\n\n"
             "| size | nodes | error | order |\n|---|---|---|---|\n")
    for row in rows:
        order = f"{row['order']:.2f}" if "order" in row else "-"
        text += f"| {row['size']:g} | {row['nodes']} | {100 * row['error']:+.4f}% | {order} |\n"
    return text


def run_report(paths, convergence_case, out, date):
    bound = limits()["closed_form_pct"]
    lines = []
    for path in paths:
        case, result, records = run_case(path, bound_pct=bound)
        lines.append(case_line(case, result, records))
    case, rows = convergence(convergence_case)
    text = report_text(lines, bound, case, rows, date)
    Path(out).write_text(text)
    return text
