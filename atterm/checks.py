# ------------------------------------------------------------------------------
# checks.py           Terminal matrix checks against the specification
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from . import spec

LIMITS = spec.LIMITS
KEYS = ("ac_symmetry_pct", "sign_resolution_af", "form_agreement_pct",
        "form_agreement_ff", "column_sum_pct", "frequency_agreement_pct",
        "frequency_agreement_af")
ATTO = 1e-3                     # fF per aF


class CheckError(RuntimeError):
    pass


def limits(path=LIMITS):
    return spec.read("matrix", KEYS, CheckError, path)


# ------------------------------------------------------------------------------
# Inputs and records
# ------------------------------------------------------------------------------
def square(matrix, name="matrix", size=None):
    try:
        array = np.array(matrix, dtype=float)
    except (TypeError, ValueError):
        raise CheckError(f"{name}: not a numeric matrix") from None
    if array.ndim != 2 or array.shape[0] != array.shape[1] or array.shape[0] == 0:
        raise CheckError(f"{name}: shape {array.shape} is not square")
    if size is not None and array.shape[0] != size:
        raise CheckError(f"{name}: {array.shape[0]} ports, {size} expected")
    if not np.all(np.isfinite(array)):
        raise CheckError(f"{name}: holds NaN or infinite values")
    return array


def read_csv(path):
    """Matrix CSV with port names as header, as written by atterm.matrix."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"matrix file missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CheckError(f"{path}: empty")
    ports = [name.strip() for name in lines[0].split(",")]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            rows.append([float(field) for field in line.split(",")])
        except ValueError:
            raise CheckError(f"{path}:{number}: unparsed line '{line}'") from None
    if len(rows) != len(ports) or any(len(row) != len(ports) for row in rows):
        raise CheckError(f"{path}: {len(rows)} rows for {len(ports)} ports")
    return ports, square(rows, str(path))


def _name(ports, index):
    return ports[index] if ports else str(index)


def _used(deviation, bound):
    if bound > 0:
        return deviation / bound
    return 0.0 if deviation <= bound else math.inf


def _record(check, items, ports, pick="used"):
    """items: (row, col, value, bound, margin, passed) of every element tested."""
    record = {"check": check, "passed": True, "count": len(items), "worst": None}
    if not items:
        return record
    if pick == "used":
        worst = max(items, key=lambda item: _used(item[2], item[3]))
    else:
        worst = min(items, key=lambda item: item[4])
    row, col, value, bound, margin, _ = worst
    record["passed"] = all(item[5] for item in items)
    record["worst"] = {"row": _name(ports, row), "col": _name(ports, col),
                       "value_ff": float(value), "bound_ff": float(bound),
                       "margin_ff": float(margin)}
    if pick == "used":
        record["worst"]["used"] = float(_used(value, bound))
    return record


def _bounded(i, j, deviation, bound):
    return (i, j, deviation, bound, bound - deviation, deviation <= bound)


def require(records):
    missed = [record for record in records if not record["passed"]]
    if missed:
        text = "; ".join(
            f"{record['check']} at {record['worst']['row']},{record['worst']['col']}: "
            f"{record['worst']['value_ff']:.5g} fF against {record['worst']['bound_ff']:.5g} fF"
            for record in missed)
        raise CheckError(f"matrix check missed: {text}")
    return records


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def ac_symmetry(matrix, bounds, ports=None, check="ac_symmetry"):
    array = square(matrix, check)
    share = bounds["ac_symmetry_pct"] / 100
    items = []
    for i in range(len(array)):
        for j in range(i + 1, len(array)):
            bound = share * max(array[i, i], array[j, j])
            items.append(_bounded(i, j, abs(array[i, j] - array[j, i]), bound))
    return _record(check, items, ports)


def signs(matrix, bounds, ports=None, check="signs"):
    # Values under the resolution count as zero, so a diagonal must reach it
    # and an off-diagonal must stay below it.
    array = square(matrix, check)
    resolution = bounds["sign_resolution_af"] * ATTO
    items = []
    for i in range(len(array)):
        for j in range(len(array)):
            value = array[i, j]
            if i == j:
                margin = value - resolution
                items.append((i, j, value, resolution, margin, margin >= 0))
            else:
                margin = resolution - value
                items.append((i, j, value, resolution, margin, margin > 0))
    return _record(check, items, ports, pick="margin")


def agreement(reference, other, bounds, ports=None, check="agreement",
              symmetric=False):
    """Element by element, or diagonal and pair means when symmetric."""
    first = square(reference, f"{check} reference")
    second = square(other, f"{check} compared", len(first))
    if symmetric:
        first = (first + first.T) / 2
        second = (second + second.T) / 2
    share = bounds["form_agreement_pct"] / 100
    floor = bounds["form_agreement_ff"]
    items = []
    for i in range(len(first)):
        for j in range(i if symmetric else 0, len(first)):
            bound = max(share * abs(first[i, j]), floor)
            items.append(_bounded(i, j, abs(first[i, j] - second[i, j]), bound))
    return _record(check, items, ports)


def charge_energy(charge, energy, bounds, ports=None):
    return agreement(charge, energy, bounds, ports, "charge_energy", symmetric=True)


def charge_ac(charge, ac, bounds, ports=None):
    return agreement(charge, ac, bounds, ports, "charge_ac")


def column_sums(matrix, bounds, ports=None, check="column_sums"):
    array = square(matrix, check)
    share = bounds["column_sum_pct"] / 100
    items = []
    for j in range(len(array)):
        bound = share * array[j, j]
        items.append(_bounded(j, j, abs(array[:, j].sum()), bound))
    return _record(check, items, ports)


def frequency(low, high, bounds, ports=None, check="frequency"):
    first = square(low, f"{check} low")
    second = square(high, f"{check} high", len(first))
    share = bounds["frequency_agreement_pct"] / 100
    floor = bounds["frequency_agreement_af"] * ATTO
    items = []
    for i in range(len(first)):
        for j in range(len(first)):
            bound = max(share * max(abs(first[i, j]), abs(second[i, j])), floor)
            items.append(_bounded(i, j, abs(first[i, j] - second[i, j]), bound))
    return _record(check, items, ports)


def analytic(matrix, expected, bounds, ports=None, check="analytic",
             symmetric=False):
    """A measured matrix against the analytic one, bounded on the analytic value."""
    return agreement(expected, matrix, bounds, ports, check, symmetric)
