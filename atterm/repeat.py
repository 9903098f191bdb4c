# ------------------------------------------------------------------------------
# repeat.py           Energy-form element repeated at other ramps and steps
# ------------------------------------------------------------------------------
import datetime
import json
import math
import resource
import shutil
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import cells, checks, matrix
from .cells import StateError
from .matrix import MatrixError
from .netlist import NetlistError, extract
from .spice import SpiceError
from .state import write_json

ATTO = 1e18
CASE_KEYS = ("corner", "cell", "state", "element")

# name, t_e (ps), largest step (ps); None keeps the method's own value
VARIANTS = (
    ("method",   None,  None),
    ("ramp_50",  50.0,  None),
    ("ramp_200", 200.0, None),
    ("step_025", None,  0.25),
)
BASE = "method"

# Classes. The resolution is the sign check's own (sign_resolution_af in
# spec/limits.toml) and is read from there, so a run under it reads as zero.
# A capacitance does not depend on the ramp, so the exponent of C against t_e
# (from t_e / 2 to 2 t_e) is 0 for it. One of 0.5 or more changes C by 41%
# or more for each doubling, as a residue of the dissipated energy or of the
# conducted current does.
NUMERICAL_EXPONENT = 0.5        # |exponent| at or above which it is numerical
PHYSICAL_EXPONENT  = 0.1        # |exponent| at or below which it may be physical
STEP_SHARE         = 0.1        # of the base, within which the finer step must read


class RepeatError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def load_cases(path):
    path = Path(path)
    if not path.is_file():
        raise RepeatError(f"{path}: no such case file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RepeatError(f"{path}: garbled: {error}") from None
    listed = data.get("case")
    if not isinstance(listed, list) or not listed:
        raise RepeatError(f"{path}: no [[case]] tables")

    cases, seen = [], set()
    for number, case in enumerate(listed, 1):
        what = f"{path} case {number}"
        if not isinstance(case, dict):
            raise RepeatError(f"{what}: not a table")
        missing = [key for key in CASE_KEYS if key not in case]
        extra = sorted(set(case) - set(CASE_KEYS))
        if missing or extra:
            raise RepeatError(f"{what}: missing {', '.join(missing) or 'nothing'}, "
                              f"unknown {', '.join(extra) or 'nothing'}")
        if not all(isinstance(case[key], str) and case[key] for key in CASE_KEYS[:3]):
            raise RepeatError(f"{what}: corner, cell and state must be names")
        element = case["element"]
        if (not isinstance(element, list) or len(element) != 2
                or not all(isinstance(port, str) and port for port in element)):
            raise RepeatError(f"{what}: element must be two port names")
        if element[0] == element[1]:
            raise RepeatError(f"{what}: C({element[0]},{element[1]}) is a diagonal")
        key = (case["corner"], case["cell"], case["state"], *element)
        if key in seen:
            raise RepeatError(f"{what}: listed twice")
        seen.add(key)
        cases.append({"corner": case["corner"], "cell": case["cell"],
                      "state": case["state"], "element": list(element)})
    return cases


def element_indices(ports, element, what):
    row, col = element
    missing = [port for port in (row, col) if port not in ports]
    if missing:
        raise RepeatError(f"{what}: C({row},{col}) names {', '.join(missing)}, "
                          f"the ports are {', '.join(ports)}")
    return ports.index(row), ports.index(col)


def ac_key(settings):
    return f"{float(settings['ac_freq_hz'][0]):g}"


def prepare(case, runs, settings):
    """The state's folder and what its matrix.json holds for the element,
    checked before any simulation."""
    folder = Path(runs) / case["corner"] / case["cell"] / case["state"]
    what = f"{case['corner']} {case['cell']} {case['state']}"
    for name in (cells.VOLTAGES, "nodeset.inc", "matrix.json"):
        if not (folder / name).is_file():
            raise RepeatError(f"{what}: {folder / name} missing, the state and its "
                              f"matrix must run first")
    path = folder / "matrix.json"
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RepeatError(f"{path}: garbled: {error}") from None
    if "error" in data:
        raise RepeatError(f"{path}: the matrix did not solve: {data['error']}")
    try:
        cells.find_state(case["cell"], case["state"])
        netlist = extract(case["cell"])
    except (StateError, NetlistError) as error:
        raise RepeatError(f"{what}: {error}") from None
    try:
        solved = data["matrix"]
        ports = list(solved["ports"])
        if ports != list(netlist.ports):
            raise RepeatError(f"{path}: ports {', '.join(ports)}, the netlist has "
                              f"{', '.join(netlist.ports)}")
        i, j = element_indices(ports, case["element"], what)
        key = ac_key(settings)
        ac = float(solved["ac_ff"][key][i][j]) * 1e3
        stored = float(solved["energy_ff"][i][j]) * 1e3
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise RepeatError(f"{path}: garbled: {type(error).__name__} {error}") from None
    return {**case, "folder": str(folder), "indices": [i, j], "ac_af": ac,
            "ac_hz": float(key), "stored_af": stored}


# ------------------------------------------------------------------------------
# One element by the energy form
# ------------------------------------------------------------------------------
def off_diagonal(energies, i, j, delta):
    pair = (min(i, j), max(i, j))
    return (energies[pair] - energies[(i,)] - energies[(j,)]) / delta**2


def element_from_energies(short, long, i, j, delta):
    """Extrapolated element and the element at each ramp, in F."""
    extrapolated = {group: 2 * long[group] - short[group] for group in short}
    return (off_diagonal(extrapolated, i, j, delta),
            off_diagonal(short, i, j, delta), off_diagonal(long, i, j, delta))


def pair_element(device, folder, i, j, settings):
    """C(i,j) of the energy form from the two singles and the pair alone."""
    delta = settings["delta_v"]
    ramps = [settings["energy_ramp_ps"], 2 * settings["energy_ramp_ps"]]
    groups = [(i,), (j,), (min(i, j), max(i, j))]
    results, signs, runs = matrix._excite(device, folder, "energy", groups, ramps, settings)
    short, long = ({group: matrix.group_energy(results, signs, group, ramp) for group in groups}
                   for ramp in ramps)
    value, first, second = element_from_energies(short, long, i, j, delta)
    return {"c": value, "by_ramp": [first, second], "ramps_ps": ramps, "runs": runs}


def variant_settings(settings, ramp_ps, step_ps):
    changed = dict(settings)
    if ramp_ps is not None:
        changed["energy_ramp_ps"] = ramp_ps
    if step_ps is not None:
        changed["step_ps"] = step_ps
    return changed


# ------------------------------------------------------------------------------
# Classes
# ------------------------------------------------------------------------------
def classify(values, resolution, base=BASE):
    """values: extrapolated element (aF) by variant name."""
    missing = [name for name, _, _ in VARIANTS if name not in values]
    if missing:
        raise RepeatError(f"no {', '.join(missing)} variant among {', '.join(values)}")
    numbers = {name: float(value) for name, value in values.items()}
    if not all(math.isfinite(value) for value in numbers.values()):
        raise RepeatError(f"a variant is not a number: {values}")
    if min(numbers.values()) <= resolution:
        return "numerical"

    (low, short), (high, long) = ramp_span()
    slope = math.log(numbers[long] / numbers[short]) / math.log(high / low)
    if abs(slope) >= NUMERICAL_EXPONENT:
        return "numerical"
    start = numbers[base]
    finer = [name for name, ramp, step in VARIANTS if step is not None]
    if abs(slope) <= PHYSICAL_EXPONENT and all(
            abs(numbers[name] - start) <= STEP_SHARE * start for name in finer):
        return "physical"
    return "not decided"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def element_folder(out, case):
    row, col = case["element"]
    return Path(out) / case["corner"] / case["cell"] / case["state"] / f"C_{row}_{col}"


def run_variant(case, variant, out):
    """One variant in its own scratch folder, with the CPU time of its
    ngspice runs. Each pool worker runs one variant at a time, so the
    children's usage taken around it is this variant's alone."""
    name, ramp_ps, step_ps = variant
    folder = element_folder(out, case) / name
    if folder.exists():
        shutil.rmtree(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    record = {"variant": name, "folder": str(folder)}
    try:
        settings = variant_settings(matrix.constants(), ramp_ps, step_ps)
        record.update(ramp_ps=settings["energy_ramp_ps"], step_ps=settings["step_ps"])
        state_folder = Path(case["folder"])
        voltages = cells.state_voltages(state_folder)
        state = cells.find_state(case["cell"], case["state"])
        device = matrix.state_device(extract(case["cell"]), state, case["corner"],
                                     state_folder, voltages)
        found = pair_element(device, folder, *case["indices"], settings)
        record.update(c_af=found["c"] * ATTO,
                      by_ramp_af=[value * ATTO for value in found["by_ramp"]],
                      ramps_ps=found["ramps_ps"], runs=found["runs"])
    except (SpiceError, MatrixError, StateError, NetlistError) as error:
        record["error"] = f"{type(error).__name__}: {error}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    record["cpu_s"] = round(after.ru_utime + after.ru_stime
                            - before.ru_utime - before.ru_stime, 2)
    return record


def run_cases(cases_path, runs, out, report, jobs=1):
    if jobs < 1:
        raise RepeatError(f"jobs must be 1 or more, not {jobs}")
    settings = matrix.constants()
    resolution = checks.limits()["sign_resolution_af"]
    cases = [prepare(case, runs, settings) for case in load_cases(cases_path)]

    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [[pool.submit(run_variant, case, variant, out) for variant in VARIANTS]
                   for case in cases]
        found = [[future.result() for future in row] for row in futures]

    records = []
    for case, variants in zip(cases, found):
        record = {key: case[key] for key in ("corner", "cell", "state", "element", "ac_af",
                                             "ac_hz", "stored_af")}
        record["variants"] = {item["variant"]: item for item in variants}
        record["cpu_s"] = round(sum(item["cpu_s"] for item in variants), 2)
        failed = [item for item in variants if "error" in item]
        if failed:
            record["class"] = "failed"
        else:
            record["class"] = classify({item["variant"]: item["c_af"] for item in variants},
                                       resolution)
        write_json(element_folder(out, case) / "repeat.json", record)
        records.append(record)

    text = report_text(records, cases_path, resolution, datetime.date.today().isoformat())
    partial = Path(report).with_suffix(".partial")
    partial.write_text(text)
    partial.replace(report)

    failed = [f"{record['corner']} {record['cell']} {record['state']} {name}: {item['error']}"
              for record in records for name, item in record["variants"].items()
              if "error" in item]
    if failed:
        raise RepeatError(f"{len(failed)} runs failed, listed in {report}:\n"
                          + "\n".join(failed))
    return records


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
REPORT_HEAD = """\
Generated by `make energy-repeat` (`atterm repeat-energy {cases}`), local run of {date}; do not edit.

# Energy-form elements repeated at other ramps and steps

## 1. Method

Each element is measured again by the energy form alone, from its two ports
excited singly and as a pair, in a deck of its own. The energy at the ramp
t_e and at 2 t_e is extrapolated to W = 2 W(2 t_e) - W(t_e) as in the matrix
run. The method's own run (t_e of {ramp:g} ps, largest step {step:g} ps) is
repeated with {others}.
The AC value is the state's matrix.json at {ac_mhz:g} MHz.{stored}

The classes are decided from the extrapolated values of the {count} runs as
given in the following table, with the resolution of the sign check
({resolution:g} aF).

| Class | Rule |
|---|---|
| numerical | a run reads {resolution:g} aF or less, or the exponent is {numerical:g} or more in size |
| physical | every run reads above {resolution:g} aF, the exponent is {physical:g} or less in size, and the finer step reads within {step_share:.0%} of the method's own run |
| not decided | neither of the above |

The exponent is the slope of log C against log t_e from {low:g} ps to
{high:g} ps. It is 0 for a capacitance, which does not depend on the ramp.

## 2. Results

The following table gives the extrapolated element of each run in aF.

| Corner | Cell | State | C | {labels} | AC {ac_mhz:g} MHz | Exponent | Class |
|---|---|---|---|{rules}---|---|---|
"""

RAMPS_HEAD = """
## 3. Values at each ramp

The following table gives the element at t_e and at 2 t_e of each run in aF,
and the CPU time of the ngspice runs of the case.

| Corner | Cell | State | C | {labels} | CPU (s) |
|---|---|---|---|{rules}---|
"""


def label(variant):
    name, ramp_ps, step_ps = variant
    if name == BASE:
        return "Method"
    parts = []
    if ramp_ps is not None:
        parts.append(f"t_e {ramp_ps:g} ps")
    if step_ps is not None:
        parts.append(f"step {step_ps:g} ps")
    return ", ".join(parts)


def _described(variant):
    _, ramp_ps, step_ps = variant
    parts = []
    if ramp_ps is not None:
        parts.append(f"t_e of {ramp_ps:g} ps")
    if step_ps is not None:
        parts.append(f"a largest step of {step_ps:g} ps")
    return " and ".join(parts)


def _listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def _value(item, text):
    return "failed" if "error" in item else text


def ramp_span():
    """The runs of the shortest and the longest t_e at the method's step."""
    ramps = sorted((ramp_ps, name) for name, ramp_ps, step_ps in VARIANTS
                   if step_ps is None and ramp_ps is not None)
    return (ramps[0], ramps[-1]) if len(ramps) > 1 else None


def exponent(record):
    span = ramp_span()
    if span is None:
        return None
    (low, short), (high, long) = span
    first, last = record["variants"][short], record["variants"][long]
    if "error" in first or "error" in last or min(first["c_af"], last["c_af"]) <= 0:
        return None
    return math.log(last["c_af"] / first["c_af"]) / math.log(high / low)


def report_text(records, cases_path, resolution, date):
    settings = matrix.constants()
    names = [variant[0] for variant in VARIANTS]
    others = [_described(variant) for variant in VARIANTS if variant[0] != BASE]
    solved = [record for record in records if "error" not in record["variants"][BASE]]
    stored = ""
    if solved:
        worst = max(abs(record["variants"][BASE]["c_af"] - record["stored_af"])
                    for record in solved)
        bound = max(math.ceil(worst * 1e3), 1) / 1e3
        stored = (f"\nThe method's own run reads the energy form of matrix.json within "
                  f"{bound:.3f} aF\non every case that solved.")
    labels = [label(variant) for variant in VARIANTS]
    rules = "---|" * len(names)
    span = ramp_span() or ((math.nan, BASE), (math.nan, BASE))
    text = REPORT_HEAD.format(
        cases=cases_path, date=date, ramp=settings["energy_ramp_ps"],
        step=settings["step_ps"], others=_listed(others),
        ac_mhz=float(ac_key(settings)) / 1e6, stored=stored, count=len(names),
        resolution=resolution, numerical=NUMERICAL_EXPONENT,
        physical=PHYSICAL_EXPONENT, step_share=STEP_SHARE,
        low=span[0][0], high=span[1][0],
        labels=" | ".join(labels), rules=rules)
    for record in records:
        row, col = record["element"]
        values = " | ".join(_value(item, f"{item.get('c_af', 0.0):+.2f}")
                            for item in (record["variants"][name] for name in names))
        slope = exponent(record)
        slope = "-" if slope is None else f"{slope:+.2f}"
        text += (f"| {record['corner']} | {record['cell']} | {record['state']} "
                 f"| C({row},{col}) | {values} | {record['ac_af']:+.3f} | {slope} "
                 f"| {record['class']} |\n")

    text += RAMPS_HEAD.format(labels=" | ".join(labels), rules=rules)
    for record in records:
        row, col = record["element"]
        values = " | ".join(
            _value(item, " / ".join(f"{value:+.2f}" for value in item.get("by_ramp_af", [])))
            for item in (record["variants"][name] for name in names))
        text += (f"| {record['corner']} | {record['cell']} | {record['state']} "
                 f"| C({row},{col}) | {values} | {record['cpu_s']:.1f} |\n")

    failed = [(record, variant) for record in records for variant in VARIANTS
              if "error" in record["variants"][variant[0]]]
    if failed:
        text += "\n## 4. Failed runs\n\nThe following runs did not solve.\n\n"
        text += "| Corner | Cell | State | Run | Error |\n|---|---|---|---|---|\n"
        for record, variant in failed:
            error = record["variants"][variant[0]]["error"].split(" (see ")[0]
            text += (f"| {record['corner']} | {record['cell']} | {record['state']} "
                     f"| {label(variant)} | {error} |\n")
    return text
