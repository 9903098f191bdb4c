# ------------------------------------------------------------------------------
# unseen.py           Capacitance models checked between the index points
# ------------------------------------------------------------------------------
import json
import math
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, liberty, pincap, shipped, spec
from .corners import corner, model_card
from .netlist import extract
from .spice import discard, run
from .state import write_json

LIMITS = spec.LIMITS
CLASSES = cells.PIN_CLASSES
EDGES = ("rise", "fall")
QUANTITIES = ("c_free", "c1", "c2")
RECEIVER = ("c1", "c2")
RUN_KEYS = ("wall_s", "child_cpu_s", "own_cpu_s", "direct_transients")


class UnseenError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------
def bounds(path=LIMITS):
    return spec.read("playback", ("stage_pct",), UnseenError, path, positive=True)


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


# ------------------------------------------------------------------------------
# Index and interpolation
# ------------------------------------------------------------------------------
def _index(slews, name="index"):
    try:
        points = np.asarray(slews, dtype=float)
    except (TypeError, ValueError):
        raise UnseenError(f"{name}: not a list of numbers") from None
    if points.ndim != 1 or points.size < 2:
        raise UnseenError(f"{name}: needs at least two slews")
    if not np.all(np.isfinite(points)) or np.any(points <= 0):
        raise UnseenError(f"{name}: holds a slew that is not a positive number")
    if np.any(np.diff(points) <= 0):
        raise UnseenError(f"{name}: slews are not strictly increasing")
    return points


def require_unseen(check, characterized):
    for slew in check:
        if np.any(np.isclose(slew, characterized, rtol=1e-9, atol=0.0)):
            raise UnseenError(f"check slew {slew:.6g} ps is also a "
                              f"characterization slew")


def check_slews(index):
    """Geometric midpoint of every interval of the index."""
    points = _index(index)
    check = [float(math.sqrt(low * high)) for low, high in zip(points[:-1], points[1:])]
    require_unseen(check, points)
    return check


def interpolate(slews, values, slew):
    """Curve or table value at a slew, linear in slew as OpenSTA reads a
    one-dimensional table, and never past the index."""
    points = _index(slews, "curve")
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise UnseenError("curve: values are not numbers") from None
    if data.shape != points.shape:
        raise UnseenError(f"curve: {data.size} values for {points.size} slews")
    if not np.all(np.isfinite(data)):
        raise UnseenError("curve: holds a value that is not a number")
    if isinstance(slew, bool) or not (isinstance(slew, (int, float)) and math.isfinite(slew)):
        raise UnseenError(f"slew {slew} is not a number")
    if slew < points[0] or slew > points[-1]:
        raise UnseenError(f"slew {slew:.4g} ps lies outside the index "
                          f"{points[0]:g} to {points[-1]:g} ps")
    return float(np.interp(slew, points, data))


def _slew_key(slew):
    return round(float(slew), 6)


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def compare(model, measured, pct):
    """Model against the direct run, bounded by pct of the direct value."""
    for name, value in (("model", model), ("measured", measured)):
        if not _positive(value):
            raise UnseenError(f"{name} value {value} is not a positive number")
    model, measured = float(model), float(measured)
    error = model - measured
    bound = pct / 100 * measured
    return {"model": model, "measured": measured, "error": error,
            "error_pct": 100 * error / measured, "bound": bound,
            "used": abs(error) / bound, "pass": abs(error) <= bound}


def compare_range(measured, least, greatest, pct):
    """Direct value against the written range widened by pct at each end.
    error_pct is how far it lies past the nearer end, negative inside."""
    for name, value in (("measured", measured), ("least", least), ("greatest", greatest)):
        if not _positive(value):
            raise UnseenError(f"{name} value {value} is not a positive number")
    measured, least, greatest = float(measured), float(least), float(greatest)
    if least > greatest:
        raise UnseenError(f"range {least:.4g} to {greatest:.4g} fF runs backwards")
    low, high = least * (1 - pct / 100), greatest * (1 + pct / 100)
    beyond = max(100 * (least - measured) / least, 100 * (measured - greatest) / greatest)
    return {"measured": measured, "least": least, "greatest": greatest,
            "low": low, "high": high, "error_pct": beyond, "used": beyond / pct,
            "pass": low <= measured <= high}


def worst(records):
    """The record using the largest share of its bound, the first of equals."""
    if not records:
        raise UnseenError("no comparison to pick the worst from")
    return max(records, key=lambda record: record["used"])


def worst_by_class(records):
    """Worst record of every pin class and comparison kind."""
    found = {}
    for record in records:
        key = (record["class"], record["kind"])
        found.setdefault(key, []).append(record)
    return {key: worst(group) for key, group in found.items()}


def _record(kind, quantity, roles, pin, edge, slew, comparison, **where):
    role = roles.get(pin)
    if role not in CLASSES:
        raise UnseenError(f"pin {pin} has no pin class")
    record = {"kind": kind, "quantity": quantity, "pin": pin, "edge": edge,
              "role": role, "class": CLASSES[role], "slew_ps": slew}
    record.update(where)
    record.update(comparison)
    return record


# ------------------------------------------------------------------------------
# Direct values
# ------------------------------------------------------------------------------
def direct_values(entries, label):
    """Direct C_free, C1 and C2 of one state by (pin, edge, slew)."""
    if not isinstance(entries, list) or not entries:
        raise UnseenError(f"{label}: no direct values")
    found = {}
    for entry in entries:
        try:
            pin, edge, slew = entry["pin"], entry["edge"], entry["slew_ps"]
            values = {quantity: entry[f"{quantity}_ff"] for quantity in QUANTITIES}
        except (KeyError, TypeError):
            raise UnseenError(f"{label}: garbled direct entry {entry!r}") from None
        if not _positive(slew):
            raise UnseenError(f"{label}: {pin} {edge} direct slew {slew!r} is not "
                              f"a positive number")
        bad = [quantity for quantity, value in values.items() if not _positive(value)]
        if bad:
            raise UnseenError(f"{label}: {pin} {edge} at {slew:.4g} ps has "
                              f"{bad[0]}_ff {values[bad[0]]!r}, not a positive number")
        key = (pin, edge, _slew_key(slew))
        if key in found:
            raise UnseenError(f"{label}: {pin} {edge} at {slew:.4g} ps twice")
        found[key] = values
    return found


def _direct(found, label, pin, edge, slew):
    values = found.get((pin, edge, _slew_key(slew)))
    if values is None:
        raise UnseenError(f"{label}: no direct run of {pin} {edge} at {slew:.4g} ps")
    return values


def _curve_values(curve, quantity, label):
    values = curve.get(f"{quantity}_ff")
    if values is None:
        raise UnseenError(f"{label}: {curve.get('pin')} {curve.get('edge')} "
                          f"has no {quantity}_ff curve")
    return values


# ------------------------------------------------------------------------------
# The three comparisons
# ------------------------------------------------------------------------------
def curve_records(result, entries, check, pct, roles):
    """Each curve of one state, linear in slew, against its own direct runs."""
    state = result["state"]
    found = direct_values(entries, state)
    records = []
    for curve in result["pincap"]:
        pin, edge = curve["pin"], curve["edge"]
        for slew in check:
            direct = _direct(found, state, pin, edge, slew)
            for quantity in QUANTITIES:
                values = _curve_values(curve, quantity, state)
                try:
                    model = interpolate(curve["slews_ps"], values, slew)
                except UnseenError as error:
                    raise UnseenError(f"{state} {pin} {edge} {quantity}_ff: "
                                      f"{error}") from None
                records.append(_record("curve", quantity, roles, pin, edge, slew,
                                       compare(model, direct[quantity], pct),
                                       state=state))
    return records


def _tables(function, results, roles):
    try:
        return function(results, list(roles))
    except liberty.LibertyError as error:
        raise UnseenError(str(error)) from None
    except KeyError as error:
        raise UnseenError(f"state results name pin {error}, which is no input") from None


def range_records(results, directs, check, pct, roles):
    """Every direct C_free against the written range of its pin and edge."""
    edges = _tables(liberty.pin_edges, results, roles)
    records = []
    for result in results:
        state = result["state"]
        found = direct_values(directs.get(state), state)
        for curve in result["pincap"]:
            pin, edge = curve["pin"], curve["edge"]
            least, greatest = edges[pin][edge].least, edges[pin][edge].greatest
            for slew in check:
                value = _direct(found, state, pin, edge, slew)["c_free"]
                records.append(_record(
                    "range", "c_free", roles, pin, edge, slew,
                    compare_range(value, least.value_ff, greatest.value_ff, pct),
                    state=state, least_state=least.state, least_slew_ps=least.slew_ps,
                    greatest_state=greatest.state, greatest_slew_ps=greatest.slew_ps))
    return records


def receiver_records(results, directs, check, pct, roles):
    """The written receiver tables, linear in slew, against the greatest
    direct C1 and C2 over the states of each edge."""
    tables = _tables(liberty.receiver_tables, results, roles)
    found = {result["state"]: direct_values(directs.get(result["state"]), result["state"])
             for result in results}
    records = []
    for pin in roles:
        for edge in EDGES:
            table = tables[pin][edge]
            states = [result["state"] for result in results
                      if any(curve["pin"] == pin and curve["edge"] == edge
                             for curve in result["pincap"])]
            slews = table["slews_ps"]
            for slew in check:
                # index points of the interval, the last one for its end point
                below = min(int(np.searchsorted(slews, slew, side="right")) - 1,
                            len(slews) - 2)
                ends = (below, below + 1)
                for quantity in RECEIVER:
                    key = f"{quantity}_ff"
                    try:
                        model = interpolate(slews, table[key], slew)
                    except UnseenError as error:
                        raise UnseenError(f"{pin} {edge} receiver {key}: {error}") from None
                    # first state in order wins a tie
                    values = [(state, _direct(found[state], state, pin, edge, slew)[quantity])
                              for state in states]
                    state, measured = max(values, key=lambda item: item[1])
                    setters = table[f"{quantity}_states"]
                    records.append(_record(
                        "receiver", quantity, roles, pin, edge, slew,
                        compare(model, measured, pct), state=state,
                        table_states=[setters[k] for k in ends],
                        table_slews_ps=[slews[k] for k in ends]))
    return records


# ------------------------------------------------------------------------------
# Direct runs
# ------------------------------------------------------------------------------
@dataclass
class Testbench:
    cell: str
    state: str
    corner: str
    folder: Path
    ports: list
    levels: dict                # input pin -> 0 or 1
    outputs: list
    load_ff: float
    vdd: float
    temp: float
    model: Path
    header: dict
    watch: list = field(default_factory=list)
    checked: object = None      # cells.State whose levels every run must hold
    written: list = field(default_factory=list)     # raw files of its runs

    def common(self):
        supply, ground = cells.rails(self.ports)
        return {"cell": self.cell, "state": self.state, "corner": self.corner,
                "model": self.model, "temp": self.temp, "vdd": f"{self.vdd:g}",
                "supply": supply, "ground": ground, "ports": self.ports,
                "loads": [{"port": pin, "farads": f"{self.load_ff:g}f"}
                          for pin in self.outputs],
                "watch": self.watch, "options": cells.method()["spice"]["options"]}

    def check(self, values):
        if self.checked is not None:
            cells.check_levels(self.checked, values, self.vdd,
                               cells.method()["states"]["rail_share"])


def _edge(level):
    return "rise" if level == 0 else "fall"


def run_direct(bench, points):
    """C_free, C1 and C2 (fF) at each (port, slew), measured as the state's
    own curves are."""
    plan = {}
    for port, slew in points:
        plan.setdefault(port, []).append(slew)
    pins = [{"port": port, "before": f"{level * bench.vdd:g}",
             "after": f"{(1 - level) * bench.vdd:g}"}
            for port, level in bench.levels.items()]
    deck_points = pincap._points(bench, bench.header, None, plan,
                                 cells.method()["pincap"], "ud")
    bench.written += [point["raw"] for point in deck_points]
    deck = cells.render("pincap.sp", pins=pins, points=deck_points, holds=[],
                        **bench.common())
    run(deck, bench.folder, "unseen_direct")

    found = {}
    for point, values, initial in pincap._measure(deck_points, bench.folder, bench.header,
                                                  bench.vdd, bench.watch):
        bench.check(initial)
        found[(point["port"], point["slew"])] = values
    return [found[(port, slew)] for port, slew in points]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"{what} missing: {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise UnseenError(f"{path}: garbled {what}: {error}") from None
    if not isinstance(data, dict):
        raise UnseenError(f"{path}: garbled {what}: not an object")
    return data


def read_result(path, cell, corner_name, state_name):
    """One state's result, checked as the Liberty writer checks it."""
    data = _load(path, "state result")
    state = cells.find_state(cell, state_name)
    _, family = cells.family_of(cell)
    try:
        liberty.check_result(data, cell, corner_name, state, cells.input_pins(family))
    except liberty.LibertyError as error:
        raise UnseenError(f"{path}: {error}") from None
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise UnseenError(f"{path}: malformed result: {type(error).__name__}: "
                          f"{error}") from None
    _index(data["slews_ps"], f"{path} slews_ps")
    return data


def read_unseen(path, cell, corner_name, state, index):
    """One state's direct runs, checked to cover each input at every check slew."""
    data = _load(path, "unseen points")
    for key, want in (("cell", cell), ("corner", corner_name), ("state", state.name)):
        if data.get(key) != want:
            raise UnseenError(f"{path}: {key} is {data.get(key)!r}, {want!r} expected")
    if data.get("index_ps") != list(index):
        raise UnseenError(f"{path}: index {data.get('index_ps')} is not the "
                          f"results' {list(index)}")
    check = check_slews(index)
    written = data.get("check_slews_ps")
    if not isinstance(written, list) or len(written) != len(check) or not all(
            _positive(slew) and _slew_key(slew) == _slew_key(want)
            for slew, want in zip(written, check)):
        raise UnseenError(f"{path}: check slews {written} are not the midpoints "
                          f"of the index")
    found = direct_values(data.get("direct"), str(path))
    wanted = {(pin, _edge(level), _slew_key(slew))
              for pin, level in state.levels.items() for slew in check}
    missing = sorted(wanted - set(found))
    if missing:
        pin, edge, slew = missing[0]
        raise UnseenError(f"{path}: {len(missing)} direct runs missing, first "
                          f"{pin} {edge} at {slew:.4g} ps")
    extra = sorted(set(found) - wanted)
    if extra:
        pin, edge, slew = extra[0]
        raise UnseenError(f"{path}: direct run of {pin} {edge} at {slew:.4g} ps "
                          f"belongs to no input edge of the state")
    usage = data.get("run")
    if not isinstance(usage, dict) or not all(
            isinstance(usage.get(key), (int, float)) and math.isfinite(usage[key])
            for key in RUN_KEYS):
        raise UnseenError(f"{path}: run figures missing or garbled")
    return data


def _roles(cell):
    _, family = cells.family_of(cell)
    return {pin: family["pins"][pin] for pin in cells.input_pins(family)}


def state_record(cell, corner_name, result, direct, pct, roles):
    """unseen.json of one state without its run figures."""
    index = result["slews_ps"]
    check = check_slews(index)
    for curve in result["pincap"]:
        require_unseen(check, curve["slews_ps"])
    records = curve_records(result, direct, check, pct, roles)
    return {"cell": cell, "corner": corner_name, "state": result["state"],
            "index_ps": index, "check_slews_ps": check, "bounds": {"stage_pct": pct},
            "direct": direct, "comparisons": records,
            "misses": sum(not record["pass"] for record in records)}


def cell_record(cell, corner_name, results, unseen, pct, roles):
    """Cell file of the range and receiver comparisons over every state."""
    index = results[0]["slews_ps"]
    check = check_slews(index)
    directs = {data["state"]: data["direct"] for data in unseen}
    records = (range_records(results, directs, check, pct, roles)
               + receiver_records(results, directs, check, pct, roles))
    totals = {key: round(sum(data["run"][key] for data in unseen), 2) for key in RUN_KEYS}
    return {"cell": cell, "corner": corner_name, "index_ps": index,
            "check_slews_ps": check, "bounds": {"stage_pct": pct},
            "states": [data["state"] for data in unseen], "comparisons": records,
            "misses": sum(not record["pass"] for record in records),
            "state_runs": totals}


# ------------------------------------------------------------------------------
# One state
# ------------------------------------------------------------------------------
def run_unseen(cell, corner_name, state_name, folder):
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_before = resource.getrusage(resource.RUSAGE_SELF)
    folder = Path(folder)
    pct = bounds()["stage_pct"]
    result = read_result(folder / "result.json", cell, corner_name, state_name)
    check = check_slews(result["slews_ps"])

    # testbench of the state
    state = cells.find_state(cell, state_name)
    setting = corner(corner_name)
    vdd = setting["vdd"]
    for name in ("cell.sp", "nodeset.inc", "ic.inc"):
        if not (folder / name).is_file():
            raise UnseenError(f"{folder / name} missing; run the state first")
    roles = _roles(cell)
    bench = Testbench(
        cell=cell, state=state_name, corner=corner_name, folder=folder,
        ports=extract(cell, path=folder / "cell.sp").ports,
        levels={pin: state.levels[pin] for pin in roles},
        outputs=list(state.outputs), load_ff=result["load_ff"], vdd=vdd,
        temp=setting["temp"], model=model_card(corner_name),
        header=shipped.header(cell, corner_name),
        watch=[node.lower() for node in cells.expected_levels(state, vdd)],
        checked=state)

    # direct runs at every check slew
    points = [(pin, slew) for pin in bench.levels for slew in check]
    measured = run_direct(bench, points)
    direct = [{"pin": pin, "edge": _edge(bench.levels[pin]), "slew_ps": slew,
               "c_free_ff": c_free, "c1_ff": c1, "c2_ff": c2}
              for (pin, slew), (c_free, c1, c2) in zip(points, measured)]
    data = state_record(cell, corner_name, result, direct, pct, roles)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_after = resource.getrusage(resource.RUSAGE_SELF)
    data["run"] = {
        "wall_s": round(time.time() - started, 2),
        "child_cpu_s": round(after.ru_utime + after.ru_stime
                             - before.ru_utime - before.ru_stime, 2),
        "own_cpu_s": round(own_after.ru_utime + own_after.ru_stime
                           - own_before.ru_utime - own_before.ru_stime, 2),
        "direct_transients": len(points)}
    write_json(folder / "unseen.json", data)
    discard(folder, bench.written)
    return data


# ------------------------------------------------------------------------------
# One cell
# ------------------------------------------------------------------------------
def run_cell(cell, corner_name, runs_folder, out_path):
    started = time.time()
    pct = bounds()["stage_pct"]
    try:
        results = liberty.read_results(cell, corner_name, runs_folder)
    except liberty.LibertyError as error:
        raise UnseenError(str(error)) from None
    index = results[0]["slews_ps"]
    _index(index, f"{cell} at {corner_name} slews_ps")

    unseen = []
    for state in cells.states(cell):
        path = liberty.result_path(runs_folder, corner_name, cell, state.name)
        unseen.append(read_unseen(path.with_name("unseen.json"), cell, corner_name,
                                  state, index))
    data = cell_record(cell, corner_name, results, unseen, pct, _roles(cell))
    data["run"] = {"wall_s": round(time.time() - started, 2)}
    write_json(out_path, data)
    return data
