# ------------------------------------------------------------------------------
# unseen.py           Pin capacitance model between the index points
# ------------------------------------------------------------------------------
import json
import math
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, pincap, shipped, spec
from .corners import corner, model_card
from .netlist import extract
from .spice import SpiceError, read_raw, run
from .state import write_json

LIMITS = spec.LIMITS
CLASSES = cells.PIN_CLASSES


class UnseenError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bounds and constants
# ------------------------------------------------------------------------------
def bounds(path=LIMITS):
    return spec.read("playback", ("stage_pct", "stage_ps"), UnseenError, path,
                     positive=True)


def constants():
    table = cells.method().get("unseen")
    if table is None:
        raise UnseenError("method.toml has no [unseen] table")
    return table


# ------------------------------------------------------------------------------
# Index and model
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
    """C_free at a slew, linear in log(slew) and never past the index."""
    points = _index(slews, "curve")
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise UnseenError("curve: values are not numbers") from None
    if data.shape != points.shape:
        raise UnseenError(f"curve: {data.size} values for {points.size} slews")
    if not np.all(np.isfinite(data)):
        raise UnseenError("curve: holds a value that is not a number")
    if not (isinstance(slew, (int, float)) and math.isfinite(slew)):
        raise UnseenError(f"slew {slew} is not a number")
    if slew < points[0] or slew > points[-1]:
        raise UnseenError(f"slew {slew:.4g} ps lies outside the index "
                          f"{points[0]:g} to {points[-1]:g} ps")
    return float(np.interp(math.log(slew), np.log(points), data))


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def compare(model, measured, pct, floor=0.0):
    """Model against the transistor netlist, bounded by pct of the latter or floor."""
    for name, value in (("model", model), ("measured", measured)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise UnseenError(f"{name} value {value} is not a positive number")
    model, measured = float(model), float(measured)
    error = model - measured
    bound = max(pct / 100 * measured, floor)
    return {"model": model, "measured": measured, "error": error,
            "error_pct": 100 * error / measured, "bound": bound,
            "used": abs(error) / bound, "pass": abs(error) <= bound}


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


def extreme_states(curves, slew):
    """States of the least and the greatest model value at the slew.
    curves holds (state, slews, values) in state order; the first of equals wins."""
    if not curves:
        raise UnseenError("no state to choose from")
    values = [(name, interpolate(slews, data, slew)) for name, slews, data in curves]
    least = min(values, key=lambda item: item[1])[0]
    greatest = max(values, key=lambda item: item[1])[0]
    return least, greatest


# ------------------------------------------------------------------------------
# Linear load in closed form
# ------------------------------------------------------------------------------
def ramp_response(t, ramp, tau):
    """R C driven by a 0 to 1 ramp that starts at 0 and lasts ramp."""
    if t <= 0:
        return 0.0
    if t <= ramp:
        return (t + tau * math.expm1(-t / tau)) / ramp
    return 1 - tau / ramp * (math.exp((ramp - t) / tau) - math.exp(-t / tau))


def response_time(share, ramp, tau):
    low, high = 0.0, ramp + 60 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if ramp_response(middle, ramp, tau) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def linear_edge(ramp, tau, lower, upper, middle, derate):
    """50% delay from the source's and library slew of R C behind a ramp."""
    delay = response_time(middle, ramp, tau) - middle * ramp
    slew = (response_time(upper, ramp, tau) - response_time(lower, ramp, tau)) / derate
    return delay, slew


def resistance_limit(c_ff, slew_ps, last_ps, lower, upper, derate, headroom, step_kohm):
    """Largest resistance (kOhm, on a grid of step_kohm) whose linear pin slew
    stays under headroom times the last index point."""
    ramp = pincap.ramp_ps(slew_ps, lower, upper, derate)
    target = headroom * last_ps
    if slew_ps >= target:
        raise UnseenError(f"source slew {slew_ps:.4g} ps leaves no room under "
                          f"{target:.4g} ps")

    def pin_slew(kohm):
        # kOhm times fF is ps
        return linear_edge(ramp, kohm * c_ff, lower, upper, 0.5, derate)[1]

    low, high = 0.0, step_kohm
    while pin_slew(high) <= target:
        low, high = high, 2 * high
    for _ in range(100):
        middle = (low + high) / 2
        if pin_slew(middle) <= target:
            low = middle
        else:
            high = middle
    limit = math.floor(low / step_kohm + 1e-9) * step_kohm
    if limit <= 0:
        raise UnseenError(f"no resistance of {step_kohm} kOhm or more keeps a "
                          f"{c_ff:.4g} fF pin under {target:.4g} ps")
    return round(limit, 6)


def driver_resistances(nominal, limit):
    """Each nominal resistance, or the limit where it lies above it."""
    used = {}
    for kohm in nominal:
        used.setdefault(min(float(kohm), limit), []).append(float(kohm))
    return [{"kohm": kohm, "nominal_kohm": names} for kohm, names in sorted(used.items())]


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def _time_at(time, volts, level, rising):
    if rising:
        return pincap._crossing(time, volts, level)
    return pincap._crossing(time, -volts, -level)


def edge_times(time, source, pin, vdd, lower, upper, middle, derate):
    """Delay of the pin's middle crossing after the source's, and the pin's slew."""
    arrays = [np.asarray(values, dtype=float) for values in (time, source, pin)]
    if any(values.size < 3 for values in arrays) or \
            len({values.size for values in arrays}) != 1:
        raise UnseenError("waveform is empty or its columns differ in length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise UnseenError("waveform holds a value that is not a number")
    time, source, pin = arrays
    rising = source[-1] > source[0]
    try:
        start = _time_at(time, source, middle * vdd, rising)
        reached = _time_at(time, pin, middle * vdd, rising)
        first = _time_at(time, pin, (lower if rising else upper) * vdd, rising)
        last = _time_at(time, pin, (upper if rising else lower) * vdd, rising)
    except pincap.PinCapError as error:
        raise UnseenError(str(error)) from None
    if last <= first:
        raise UnseenError("pin crosses its slew thresholds out of order")
    return (reached - start) * 1e12, (last - first) * 1e12 / derate


def _plot(folder, name, columns):
    path = Path(folder) / name
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    plot = read_raw(path)[0]
    missing = [column for column in columns if column not in plot]
    if missing or plot["time"].size == 0:
        raise UnseenError(f"{path}: empty measure, no {', '.join(missing) or 'time'}")
    return plot


# ------------------------------------------------------------------------------
# Decks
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

    def thresholds(self, edge):
        lower, upper, derate = pincap.thresholds(self.header, edge)
        middle = float(self.header[f"input_threshold_pct_{edge}"]) / 100
        return lower, upper, middle, derate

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
    """Threshold capacitance (fF) at each (port, slew), as stage 4 measures it."""
    plan = {}
    for port, slew in points:
        plan.setdefault(port, []).append(slew)
    pins = [{"port": port, "before": f"{level * bench.vdd:g}",
             "after": f"{(1 - level) * bench.vdd:g}"}
            for port, level in bench.levels.items()]
    deck_points = pincap._points(bench, bench.header, None, plan,
                                 cells.method()["pincap"], "ud")
    deck = cells.render("pincap.sp", pins=pins, points=deck_points, holds=[],
                        **bench.common())
    run(deck, bench.folder, "unseen_direct")

    found = {}
    for point in deck_points:
        port = point["port"].lower()
        _plot(bench.folder, point["raw"], [f"v({port})", f"i(v{port})"])
    for point, capacitance, values in pincap._measure(deck_points, bench.folder,
                                                      bench.header, bench.vdd,
                                                      bench.watch):
        bench.check(values)
        found[(point["port"], point["slew"])] = capacitance
    return [found[(port, slew)] for port, slew in points]


def _window(bench, edge, slew, kohm, c_ff):
    """Ramp, step and stop of a driver run sized by R times c_ff."""
    pc, own = cells.method()["pincap"], constants()
    lower, upper, _, derate = bench.thresholds(edge)
    ramp = pincap.ramp_ps(slew, lower, upper, derate)
    tau = kohm * c_ff
    step = min(max(ramp, tau) / pc["steps_per_ramp"], pc["max_step_ps"])
    stop = pc["lead_ps"] + ramp + max(pc["tail_ps"], own["settle_taus"] * tau)
    return {"start": f"{pc['lead_ps']:g}p", "ramp": f"{ramp:.6g}p",
            "step": f"{step:.4g}p", "stop": f"{stop:.6g}p"}


def run_driver(bench, points):
    """Delay and slew (ps) at the pin of the netlist behind each resistor.
    points holds (port, slew, kohm, c_ff), c_ff sizing the window."""
    hold = constants()["hold_ohm"]
    driven = sorted({port for port, _, _, _ in points})
    deck_points = []
    for number, (port, slew, kohm, c_ff) in enumerate(points):
        edge = _edge(bench.levels[port])
        deck_points.append(dict(_window(bench, edge, slew, kohm, c_ff), port=port,
                                edge=edge, ohms=f"{kohm * 1e3:.6g}",
                                raw=f"ur_{port}_{number}.raw"))
    deck = cells.render(
        "unseen_driver.sp", points=deck_points, hold=f"{hold:g}",
        driven=[{"port": port, "before": f"{bench.levels[port] * bench.vdd:g}",
                 "after": f"{(1 - bench.levels[port]) * bench.vdd:g}"}
                for port in driven],
        held=[{"port": port, "volts": f"{level * bench.vdd:g}"}
              for port, level in bench.levels.items() if port not in driven],
        **bench.common())
    run(deck, bench.folder, "unseen_driver")

    found = []
    for point in deck_points:
        port = point["port"].lower()
        source, pin = f"v(src_{port})", f"v({port})"
        plot = _plot(bench.folder, point["raw"], [source, pin])
        bench.check({node: float(plot[f"v({node})"][0]) for node in bench.watch})
        lower, upper, middle, derate = bench.thresholds(point["edge"])
        found.append(edge_times(plot["time"], plot[source], plot[pin], bench.vdd,
                                lower, upper, middle, derate))
    return found


def run_linear(bench, points, name):
    """Delay and slew (ps) of a grounded capacitor behind each resistor.
    points holds (edge, slew, kohm, c_ff, window_ff)."""
    deck_points = []
    for number, (edge, slew, kohm, c_ff, window_ff) in enumerate(points):
        rising = edge == "rise"
        deck_points.append(dict(_window(bench, edge, slew, kohm, window_ff),
                                before=f"{0 if rising else bench.vdd:g}",
                                after=f"{bench.vdd if rising else 0:g}",
                                ohms=f"{kohm * 1e3:.6g}", farads=f"{c_ff:.9g}f",
                                edge=edge, raw=f"ul_{name}_{number}.raw"))
    deck = cells.render("unseen_linear.sp", points=deck_points, **bench.common())
    run(deck, bench.folder, f"unseen_linear_{name}")

    found = []
    for point in deck_points:
        plot = _plot(bench.folder, point["raw"], ["v(src)", "v(pin)"])
        lower, upper, middle, derate = bench.thresholds(point["edge"])
        found.append(edge_times(plot["time"], plot["v(src)"], plot["v(pin)"],
                                bench.vdd, lower, upper, middle, derate))
    return found


def settle(bench, points, own=None):
    """Iterate C_model to C_free at the slew that the linear run gives the pin.
    points holds (edge, slew, kohm, slews, values, window_ff)."""
    own = own or constants()
    model = [interpolate(slews, values, slew) for _, slew, _, slews, values, _ in points]
    start = list(model)
    settled = [None] * len(points)
    pending = list(range(len(points)))
    count = 0
    for iteration in range(1, own["iterations"] + 1):
        count += len(pending)
        runs = run_linear(bench, [(points[k][0], points[k][1], points[k][2], model[k],
                                   points[k][5]) for k in pending], str(iteration))
        moving = []
        for k, (delay, pin_slew) in zip(pending, runs):
            edge, slew, kohm, slews, values, _ = points[k]
            try:
                seen = interpolate(slews, values, pin_slew)
            except UnseenError as error:
                raise UnseenError(f"{edge} at {slew:.4g} ps behind {kohm:g} kOhm: "
                                  f"{error}") from None
            if abs(seen - model[k]) <= own["settle_share"] * model[k]:
                settled[k] = {"c_model_ff": model[k], "c_at_pin_ff": seen,
                              "c_at_source_ff": start[k], "iterations": iteration,
                              "pin_slew_ps": pin_slew, "delay_ps": delay}
            else:
                model[k] = seen
                moving.append(k)
        pending = moving
        if not pending:
            break
    if pending:
        k = pending[0]
        raise UnseenError(f"{len(pending)} linear loads did not settle in "
                          f"{own['iterations']} iterations, first {points[k][0]} "
                          f"at {points[k][1]:.4g} ps behind {points[k][2]:g} kOhm")
    return settled, count


# ------------------------------------------------------------------------------
# One state
# ------------------------------------------------------------------------------
def read_result(path, cell, corner_name, state_name):
    path = Path(path)
    if not path.is_file():
        raise UnseenError(f"{path} missing; run the state first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise UnseenError(f"{path}: {error}") from None
    for key, want in (("cell", cell), ("corner", corner_name), ("state", state_name)):
        if data.get(key) != want:
            raise UnseenError(f"{path}: {key} is {data.get(key)}, {want} expected")
    if not isinstance(data.get("pincap"), list) or not data["pincap"]:
        raise UnseenError(f"{path}: no pin capacitance curves")
    index = _index(data.get("slews_ps"), f"{path} slews_ps")
    for curve in data["pincap"]:
        label = f"{path} {curve.get('pin')} {curve.get('edge')}"
        if list(_index(curve.get("slews_ps"), label)) != list(index):
            raise UnseenError(f"{label}: curve slews differ from the index")
        if len(curve.get("c_free_ff") or []) != index.size or not all(
                isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                for value in curve["c_free_ff"]):
            raise UnseenError(f"{label}: garbled c_free_ff")
    return data


def _curve(result, pin, edge):
    for curve in result["pincap"]:
        if curve["pin"] == pin and curve["edge"] == edge:
            return curve
    return None


def plan_drivers(cell, results, index, check, header, own=None):
    """Driver points of every pin and edge: (pin, edge, slew, extreme, state,
    kohm, nominal) with the resistances chosen per pin and edge."""
    own = own or constants()
    _, family = cells.family_of(cell)
    points, choices = [], []
    for pin in cells.input_pins(family):
        for edge in ("rise", "fall"):
            members = []
            for name, result in results.items():
                curve = _curve(result, pin, edge)
                if curve is not None:
                    members.append((name, curve["slews_ps"], curve["c_free_ff"]))
            if not members:
                raise UnseenError(f"{cell}: no state gives {pin} {edge}")
            greatest_ff = max(max(values) for _, _, values in members)
            lower, upper, derate = pincap.thresholds(header, edge)
            limit = resistance_limit(greatest_ff, max(check), index[-1], lower, upper,
                                     derate, own["slew_headroom"], own["step_kohm"])
            resistances = driver_resistances(own["driver_kohm"], limit)
            choices.append({"pin": pin, "edge": edge, "greatest_ff": greatest_ff,
                            "limit_kohm": limit, "resistances": resistances})
            # The least and the greatest state at each slew bound the loads that
            # the model must stand for; the direct runs cover the states between.
            for slew in check:
                least, greatest = extreme_states(members, slew)
                for extreme, name in (("least", least), ("greatest", greatest)):
                    if extreme == "greatest" and greatest == least:
                        continue
                    for resistance in resistances:
                        points.append({"pin": pin, "edge": edge, "slew_ps": slew,
                                       "extreme": "both" if least == greatest else extreme,
                                       "state": name, "kohm": resistance["kohm"],
                                       "nominal_kohm": resistance["nominal_kohm"],
                                       "window_ff": greatest_ff})
    return points, choices


def _record(kind, comparison, **where):
    return dict(where, kind=kind, **comparison)


def run_unseen(cell, corner_name, state_name, folder):
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_before = resource.getrusage(resource.RUSAGE_SELF)
    folder = Path(folder)
    limit = bounds()
    own = constants()

    # results of every state of the cell
    result = read_result(folder / "result.json", cell, corner_name, state_name)
    results = {}
    for state in cells.states(cell):
        path = folder.parent / state.name / "result.json"
        results[state.name] = result if state.name == state_name else \
            read_result(path, cell, corner_name, state.name)
    index = result["slews_ps"]
    check = check_slews(index)
    for other in results.values():
        for curve in other["pincap"]:
            require_unseen(check, curve["slews_ps"])

    # testbench of the state
    state = cells.find_state(cell, state_name)
    _, family = cells.family_of(cell)
    setting = corner(corner_name)
    vdd = setting["vdd"]
    if abs(result["vdd"] - vdd) > 1e-9:
        raise UnseenError(f"{cell} {state_name}: result at {result['vdd']} V, "
                          f"corner {corner_name} is {vdd} V")
    for name in ("cell.sp", "nodeset.inc", "ic.inc"):
        if not (folder / name).is_file():
            raise UnseenError(f"{folder / name} missing; run the state first")
    bench = Testbench(
        cell=cell, state=state_name, corner=corner_name, folder=folder,
        ports=extract(cell, path=folder / "cell.sp").ports,
        levels={pin: state.levels[pin] for pin in cells.input_pins(family)},
        outputs=list(state.outputs), load_ff=result["load_ff"], vdd=vdd,
        temp=setting["temp"], model=model_card(corner_name),
        header=shipped.header(cell, corner_name),
        watch=[node.lower() for node in cells.expected_levels(state, vdd)],
        checked=state)
    roles = family["pins"]
    records = []

    # direct runs at every check slew
    direct = []
    for pin, level in bench.levels.items():
        curve = _curve(result, pin, _edge(level))
        if curve is None:
            raise UnseenError(f"{folder / 'result.json'}: no curve of {pin} {_edge(level)}")
        direct += [(pin, slew, curve) for slew in check]
    measured = run_direct(bench, [(pin, slew) for pin, slew, _ in direct])
    for (pin, slew, curve), value in zip(direct, measured):
        model = interpolate(curve["slews_ps"], curve["c_free_ff"], slew)
        records.append(_record("capacitance", compare(model, value, limit["stage_pct"]),
                               pin=pin, edge=curve["edge"], role=roles[pin],
                               **{"class": CLASSES[roles[pin]]}, slew_ps=slew,
                               unit="fF"))

    # resistive driver where this state is the least or the greatest
    planned, choices = plan_drivers(cell, results, index, check, bench.header, own)
    mine = [point for point in planned if point["state"] == state_name]
    drivers = []
    if mine:
        transistor = run_driver(bench, [(p["pin"], p["slew_ps"], p["kohm"], p["window_ff"])
                                        for p in mine])
        linear_points = []
        for point in mine:
            curve = _curve(result, point["pin"], point["edge"])
            linear_points.append((point["edge"], point["slew_ps"], point["kohm"],
                                  curve["slews_ps"], curve["c_free_ff"],
                                  point["window_ff"]))
        settled, linear = settle(bench, linear_points, own)
        for point, (delay, slew), model in zip(mine, transistor, settled):
            where = {"pin": point["pin"], "edge": point["edge"],
                     "role": roles[point["pin"]], "class": CLASSES[roles[point["pin"]]],
                     "slew_ps": point["slew_ps"], "extreme": point["extreme"],
                     "kohm": point["kohm"], "nominal_kohm": point["nominal_kohm"],
                     "c_model_ff": model["c_model_ff"],
                     "c_at_pin_ff": model["c_at_pin_ff"],
                     "c_at_source_ff": model["c_at_source_ff"],
                     "iterations": model["iterations"], "unit": "ps"}
            records.append(_record("delay", compare(model["delay_ps"], delay,
                                                    limit["stage_pct"], limit["stage_ps"]),
                                   **where))
            records.append(_record("slew", compare(model["pin_slew_ps"], slew,
                                                   limit["stage_pct"], limit["stage_ps"]),
                                   **where))
        drivers = [choice for choice in choices
                   if any(p["pin"] == choice["pin"] and p["edge"] == choice["edge"]
                          for p in mine)]
    else:
        linear = 0

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    own_after = resource.getrusage(resource.RUSAGE_SELF)
    missed = [record for record in records if not record["pass"]]
    data = {
        "cell": cell, "corner": corner_name, "state": state_name,
        "index_ps": index, "check_slews_ps": check, "bounds": limit,
        "drivers": drivers, "comparisons": records, "misses": len(missed),
        "run": {"wall_s": round(time.time() - started, 2),
                "child_cpu_s": round(after.ru_utime + after.ru_stime
                                     - before.ru_utime - before.ru_stime, 2),
                "own_cpu_s": round(own_after.ru_utime + own_after.ru_stime
                                   - own_before.ru_utime - own_before.ru_stime, 2),
                "direct_transients": len(direct), "driver_transients": len(mine),
                "linear_transients": linear},
    }
    write_json(folder / "unseen.json", data)
    return data
