# ------------------------------------------------------------------------------
# receiver.py         Receiver tables played back behind real drivers
# ------------------------------------------------------------------------------
import math
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells, liberty, pincap, shipped, spec
from .corners import corner, model_card
from .netlist import extract
from .spice import SpiceError, discard, read_raw, run
from .state import write_json
from . import unseen
from .unseen import UnseenError, check_slews, interpolate

LIMITS = spec.LIMITS
EDGES = ("rise", "fall")
KINDS = ("delay", "slew")
CONSTANT_KEYS = ("inverters", "driver_kohm", "lead_ps", "slew_headroom", "step_kohm",
                 "iterations", "settle_share", "settle_taus", "hold_ohm", "inverter_kohm",
                 "max_step_ps", "step_width_share")
DRIVERS = "receiver_drivers.sp"
# Loads of the model deck and the tables each reads: the two-piece model of
# the ideal-ramp tables, that of the driven tables, and one capacitor of C_free.
LOADS = {"two": ("c1", "c2"), "drv": ("d1", "d2"), "one": ("cf",)}
TABLE_KEYS = ("c1", "c2", "d1", "d2", "cf")
PIECE_NAMES = {"two": ("c1", "c2"), "drv": ("c1", "c2"), "one": ("c",)}
# Models of a comparison record: the load that plays it and the key of its
# figures, the ideal ramp's at the top of the record. The one capacitor is
# played for reference and passes no pin.
MODELS = {"ideal": ("two", None), "driven": ("drv", "driven"),
          "one capacitor": ("one", "one_capacitor")}
WRITTEN_MODELS = ("ideal", "driven")


class ReceiverError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bounds and constants
# ------------------------------------------------------------------------------
def bounds(path=LIMITS):
    return spec.read("playback", ("stage_pct", "stage_ps"), ReceiverError, path,
                     positive=True)


def constants():
    table = cells.method().get("receiver")
    if table is None:
        raise ReceiverError("method.toml has no [receiver] table")
    missing = [key for key in CONSTANT_KEYS if key not in table]
    if missing:
        raise ReceiverError(f"method.toml [receiver] has no {', '.join(missing)}")
    return table


def other(edge):
    return "fall" if edge == "rise" else "rise"


def own_edge(level):
    return "rise" if level == 0 else "fall"


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def compare(model, measured, pct, floor):
    """Model against the transistor netlist, bounded by pct of the latter or floor."""
    for name, value in (("model", model), ("transistor", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ReceiverError(f"{name} value {value!r} is not a positive number")
    model, measured = float(model), float(measured)
    error = model - measured
    bound = max(pct / 100 * measured, floor)
    return {"model_ps": model, "transistor_ps": measured, "error_ps": error,
            "error_pct": 100 * error / measured, "bound_ps": bound,
            "used": abs(error) / bound, "pass": abs(error) <= bound}


def worst(records, kind):
    """The record whose delay or slew uses the largest share of its bound,
    the first of equals."""
    if not records:
        raise ReceiverError(f"no comparison to pick the worst {kind} from")
    return max(records, key=lambda record: record[kind]["used"])


# ------------------------------------------------------------------------------
# Written tables
# ------------------------------------------------------------------------------
def free_table(results, pin, edge):
    """Greatest C_free over the states of a pin and edge at every index slew."""
    table = None
    for result in results:
        for curve in result["pincap"]:
            if curve["pin"] != pin or curve["edge"] != edge:
                continue
            if table is None:
                table = {"slews_ps": list(curve["slews_ps"]),
                         "c_free_ff": list(curve["c_free_ff"]),
                         "c_free_states": [result["state"]] * len(curve["slews_ps"])}
                continue
            if list(curve["slews_ps"]) != table["slews_ps"]:
                raise ReceiverError(f"{pin} {edge}: state {result['state']} has slews "
                                    f"{curve['slews_ps']}, others {table['slews_ps']}")
            for k, value in enumerate(curve["c_free_ff"]):
                if value > table["c_free_ff"][k]:
                    table["c_free_ff"][k] = value
                    table["c_free_states"][k] = result["state"]
    if table is None:
        raise ReceiverError(f"no state gives {pin} {edge}")
    return table


def read_slew(slews, slew):
    """Slew at which a table is read: the pin's slew, held at the ends of the index."""
    if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not math.isfinite(slew):
        raise ReceiverError(f"slew {slew!r} is not a number")
    return min(max(float(slew), float(slews[0])), float(slews[-1]))


def table_value(slews, values, slew, where):
    # A strong inverter behind the fastest check slew gives the pin less than
    # the first index slew (3.8 ps behind INVx2_ASAP7_75t_R at 7.07 ps on the
    # rising CLK of DFFHQNx2_ASAP7_75t_R at tt). The table is then read at its
    # end point, and the record keeps the pin's slew beside it.
    try:
        return interpolate(slews, values, read_slew(slews, slew))
    except (UnseenError, ReceiverError) as error:
        raise ReceiverError(f"{where}: {error}") from None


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
        raise ReceiverError(f"source slew {slew_ps:.4g} ps leaves no room under "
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
        raise ReceiverError(f"no resistance of {step_kohm} kOhm or more keeps a "
                            f"{c_ff:.4g} fF pin under {target:.4g} ps")
    return round(limit, 6)


def driver_resistances(nominal, limit):
    """Each nominal resistance, or the limit where it lies above it."""
    used = {}
    for kohm in nominal:
        used.setdefault(min(float(kohm), limit), []).append(float(kohm))
    return [{"kohm": kohm, "nominal_kohm": names} for kohm, names in sorted(used.items())]


def plan_drivers(greatest_ff, check, index, header, edge, own):
    """Kit inverters and capped resistors of one pin and edge."""
    lower, upper, derate = pincap.thresholds(header, edge)
    limit = resistance_limit(greatest_ff, max(check), index[-1], lower, upper, derate,
                             own["slew_headroom"], own["step_kohm"])
    drivers = [{"driver": name, "kind": "inverter"} for name in own["inverters"]]
    drivers += [{"driver": f"{item['kohm']:g} kOhm", "kind": "resistor",
                 "kohm": item["kohm"], "nominal_kohm": item["nominal_kohm"]}
                for item in driver_resistances(own["driver_kohm"], limit)]
    return limit, drivers


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def _time_at(time, volts, level, rising):
    if rising:
        return pincap._crossing(time, volts, level)
    return pincap._crossing(time, -volts, -level)


def edge_times(time, source, pin, vdd, lower, upper, middle, derate, source_middle=None):
    """Delay of the pin's middle crossing after the source's, and the pin's
    slew. Each waveform moves in its own direction, so an inverter's input
    can serve as the source."""
    arrays = [np.asarray(values, dtype=float) for values in (time, source, pin)]
    if any(values.size < 3 for values in arrays) or \
            len({values.size for values in arrays}) != 1:
        raise ReceiverError("waveform is empty or its columns differ in length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ReceiverError("waveform holds a value that is not a number")
    time, source, pin = arrays
    source_middle = middle if source_middle is None else source_middle
    rising = pin[-1] > pin[0]
    try:
        start = _time_at(time, source, source_middle * vdd, source[-1] > source[0])
        reached = _time_at(time, pin, middle * vdd, rising)
        first = _time_at(time, pin, (lower if rising else upper) * vdd, rising)
        last = _time_at(time, pin, (upper if rising else lower) * vdd, rising)
    except pincap.PinCapError as error:
        raise ReceiverError(str(error)) from None
    if last <= first:
        raise ReceiverError("pin crosses its slew thresholds out of order")
    return (reached - start) * 1e12, (last - first) * 1e12 / derate


def _plot(folder, name, columns):
    path = Path(folder) / name
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    try:
        plot = read_raw(path)[0]
    except (SpiceError, ValueError, KeyError, IndexError) as error:
        raise ReceiverError(f"{path}: garbled raw file: {error}") from None
    missing = [column for column in ["time"] + columns if column not in plot]
    if missing or plot["time"].size == 0:
        raise ReceiverError(f"{path}: empty measure, no {', '.join(missing) or 'time'}")
    return plot


# ------------------------------------------------------------------------------
# Two-piece load in numpy
# ------------------------------------------------------------------------------
def smooth_step(volts, vdd, middle, width_share, rising):
    """0 before the pin crosses the input threshold, 1 after it."""
    sense = 1.0 if rising else -1.0
    return 0.5 * (1 + np.tanh(sense * (volts - middle * vdd) / (width_share * vdd)))


def two_piece_response(time_ps, source, kohm, c1_ff, c2_ff, vdd, middle, width_share,
                       rising):
    """Pin of the two-piece load behind a resistor, by fourth-order Runge-Kutta
    on the time grid given (ps), with the source interpolated linearly."""
    time_ps = np.asarray(time_ps, dtype=float)
    source = np.asarray(source, dtype=float)

    def slope(t, v):
        drive = np.interp(t, time_ps, source)
        load = c1_ff + (c2_ff - c1_ff) * smooth_step(v, vdd, middle, width_share, rising)
        return (drive - v) / (kohm * load)

    pin = np.empty_like(time_ps)
    pin[0] = source[0]
    for k in range(time_ps.size - 1):
        t, v, h = time_ps[k], pin[k], time_ps[k + 1] - time_ps[k]
        one = slope(t, v)
        two = slope(t + h / 2, v + h / 2 * one)
        three = slope(t + h / 2, v + h / 2 * two)
        four = slope(t + h, v + h * three)
        pin[k + 1] = v + h / 6 * (one + 2 * two + 2 * three + four)
    return pin


# ------------------------------------------------------------------------------
# Testbench
# ------------------------------------------------------------------------------
@dataclass
class Testbench(unseen.Testbench):
    inverters: list = field(default_factory=list)   # netlist.Cell of every kit inverter
    own: dict = field(default_factory=dict)

    def thresholds(self, edge):
        lower, upper, derate = pincap.thresholds(self.header, edge)
        middle = float(self.header[f"input_threshold_pct_{edge}"]) / 100
        return lower, upper, middle, derate

    def rails(self):
        return cells.rails(self.ports)

    def common(self):
        supply, ground = self.rails()
        return {"cell": self.cell, "state": self.state, "corner": self.corner,
                "model": self.model, "temp": self.temp, "vdd": f"{self.vdd:g}",
                "supply": supply, "ground": ground, "drivers": DRIVERS,
                "hold": f"{self.own['hold_ohm']:g}",
                "options": cells.method()["spice"]["options"]}

    def write_drivers(self):
        (Path(self.folder) / DRIVERS).write_text(
            "".join(inverter.text for inverter in self.inverters))

    def inverter_ports(self, inverter, node_in, node_out):
        supply, ground = self.rails()
        wiring = {"VSS": ground, "VDD": supply, "A": node_in, "Y": node_out}
        unknown = [port for port in inverter.ports if port.upper() not in wiring]
        if unknown or len(inverter.ports) != len(wiring):
            raise ReceiverError(f"{inverter.name}: ports {inverter.ports} are not "
                                f"VSS VDD A Y")
        return [wiring[port.upper()] for port in inverter.ports]

    def window(self, point):
        """Source ramp, largest step and stop time of one run."""
        pc = cells.method()["pincap"]
        driver = point["driver"]
        source_edge = point["edge"] if driver["kind"] == "resistor" else other(point["edge"])
        lower, upper, _, derate = self.thresholds(source_edge)
        ramp = pincap.ramp_ps(point["slew_ps"], lower, upper, derate)
        if driver["kind"] == "resistor":
            tau = driver["kohm"] * point["window_ff"]
            step = max(ramp, tau) / pc["steps_per_ramp"]
        else:
            tau = self.own["inverter_kohm"] * point["window_ff"]
            step = ramp / pc["steps_per_ramp"]
        step = min(step, self.own["max_step_ps"])
        lead = self.own["lead_ps"]
        stop = lead + ramp + max(pc["tail_ps"], self.own["settle_taus"] * tau)
        return {"lead": f"{lead:g}p", "ramp": f"{ramp:.6g}p",
                "step": f"{step:.4g}p", "stop": f"{stop:.6g}p"}

def _inverter_index(bench, name):
    for number, inverter in enumerate(bench.inverters, start=1):
        if inverter.name == name:
            return number
    raise ReceiverError(f"driver {name} is not among the inverters "
                        f"{[inverter.name for inverter in bench.inverters]}")


def _describe(point):
    return (f"{point['pin']} {point['edge']} behind {point['driver']['driver']} "
            f"at {point['slew_ps']:.4g} ps")


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
def driver_groups(points):
    """Indices of the points of each pin and driver, in the order first seen.
    Each group runs in a deck of its own that holds only its driver, because an
    idle kit inverter costs as much per time step as an active one."""
    groups = {}
    for number, point in enumerate(points):
        groups.setdefault((point.get("pin"), point["driver"]["driver"]), []).append(number)
    return list(groups.items())


def transient(bench, point, raw, settings=()):
    """Parameters of one transient of a deck that holds the point's driver."""
    window = bench.window(point)
    settings = list(settings) + [f"start={window['lead']}", f"ramp={window['ramp']}"]
    if point["driver"]["kind"] == "resistor":
        settings.append(f"r={point['driver']['kohm'] * 1e3:.6g}")
    return {"set": settings, "step": window["step"], "stop": window["stop"], "raw": raw}


def _deck_name(text):
    return "".join(c if c.isalnum() else "_" for c in text)


def run_transistor(bench, points):
    """Delay and slew (ps) of the cell's pin behind each driver; points hold
    pin, edge, driver, slew_ps and window_ff."""
    found = [None] * len(points)
    for (pin, name), members in driver_groups(points):
        kind = points[members[0]]["driver"]["kind"]
        level = bench.levels[pin]
        before, after = f"{level * bench.vdd:g}", f"{(1 - level) * bench.vdd:g}"
        inverter = None
        if kind == "inverter":
            cell = bench.inverters[_inverter_index(bench, name) - 1]
            inverter = {"cell": cell.name,
                        "ports": bench.inverter_ports(cell, "in_drive", "out_drive")}
        deck_points = [transient(bench, points[number], f"rt_{pin}_{number}.raw")
                       for number in members]
        bench.written += [point["raw"] for point in deck_points]
        source = "in_drive" if inverter else "src_drive"
        deck = cells.render(
            "receiver_transistor.sp", points=deck_points, pin=pin, source=source,
            inverter=inverter, before=before, after=after, ports=bench.ports,
            held=[{"port": other_pin, "volts": f"{other_level * bench.vdd:g}"}
                  for other_pin, other_level in bench.levels.items() if other_pin != pin],
            loads=[{"port": port, "farads": f"{bench.load_ff:g}f"} for port in bench.outputs],
            watch=bench.watch, **bench.common())
        run(deck, bench.folder, f"receiver_transistor_{pin}_{_deck_name(name)}")

        for number, deck_point in zip(members, deck_points):
            point = points[number]
            columns = [f"v({source})", f"v({pin.lower()})"]
            plot = _plot(bench.folder, deck_point["raw"],
                         columns + [f"v({node})" for node in bench.watch])
            bench.check({node: float(plot[f"v({node})"][0]) for node in bench.watch})
            lower, upper, middle, derate = bench.thresholds(point["edge"])
            source_middle = bench.thresholds(other(point["edge"]))[2] \
                if kind == "inverter" else middle
            try:
                found[number] = edge_times(plot["time"], plot[columns[0]], plot[columns[1]],
                                           bench.vdd, lower, upper, middle, derate,
                                           source_middle)
            except ReceiverError as error:
                raise ReceiverError(f"{Path(bench.folder) / deck_point['raw']} "
                                    f"({_describe(point)}): {error}") from None
    return found


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def run_models(bench, points, name):
    """Delay and slew (ps) of each load of LOADS behind each driver, one deck
    per driver; points hold edge, driver, slew_ps, window_ff and the c1_ff,
    c2_ff, d1_ff, d2_ff and cf_ff to use. Each point gives {load: (delay, slew)}."""
    found = [None] * len(points)
    drivers = {}
    for number, point in enumerate(points):
        drivers.setdefault(point["driver"]["driver"], []).append(number)
    for driver, members in drivers.items():
        kind = points[members[0]]["driver"]["kind"]
        inverter = None
        if kind == "inverter":
            cell = bench.inverters[_inverter_index(bench, driver) - 1]
            inverter = {"cell": cell.name,
                        "two": bench.inverter_ports(cell, "in_drive", "out2"),
                        "drv": bench.inverter_ports(cell, "in_drive", "outd"),
                        "one": bench.inverter_ports(cell, "in_drive", "out1")}
        deck_points = []
        for number in members:
            point = points[number]
            rising = point["edge"] == "rise"
            middle = bench.thresholds(point["edge"])[2]
            loads = [f"before={0 if rising else bench.vdd:g}",
                     f"after={bench.vdd if rising else 0:g}",
                     f"sense={1 if rising else -1}", f"vth={middle * bench.vdd:.6g}"]
            loads += [f"{key}={point[key + '_ff']:.9g}f" for key in TABLE_KEYS]
            deck_points.append(transient(bench, point, f"rm_{name}_{number}.raw", loads))
        bench.written += [point["raw"] for point in deck_points]
        source = "in_drive" if inverter else "src_drive"
        deck = cells.render(
            "receiver_model.sp", points=deck_points, inverter=inverter, source=source,
            vth=f"{0.5 * bench.vdd:g}", width=f"{bench.own['step_width_share'] * bench.vdd:.6g}",
            **bench.common())
        run(deck, bench.folder, f"receiver_model_{name}_{_deck_name(driver)}")

        for number, deck_point in zip(members, deck_points):
            point = points[number]
            plot = _plot(bench.folder, deck_point["raw"],
                         [f"v({source})"] + [f"v({load})" for load in LOADS])
            lower, upper, middle, derate = bench.thresholds(point["edge"])
            source_middle = bench.thresholds(other(point["edge"]))[2] \
                if kind == "inverter" else middle
            figures = {}
            for load in LOADS:
                try:
                    figures[load] = edge_times(plot["time"], plot[f"v({source})"],
                                               plot[f"v({load})"], bench.vdd, lower, upper,
                                               middle, derate, source_middle)
                except ReceiverError as error:
                    raise ReceiverError(f"{Path(bench.folder) / deck_point['raw']} "
                                        f"({_describe(point)}, {load}): {error}") from None
            found[number] = figures
    return found


def settle(bench, points, own=None):
    """Iterate each load of LOADS to its tables at the pin's slew of its
    previous run. points hold pin, edge, driver, slew_ps, window_ff and the
    tables c1, c2, d1, d2 and cf as (slews, values). Returns {load: [figures
    of each point]}, the model transients and the model decks."""
    own = own or bench.own
    share = own["settle_share"]
    start, used = [], []
    for point in points:
        where = f"{_describe(point)}, source slew"
        start.append({key: table_value(*point[key], point["slew_ps"], where)
                      for key in TABLE_KEYS})
        # the pin's slew on the transistors, where known, is nearer the
        # fixed point than the source's and saves about one model run
        first = point.get("first_slew_ps", point["slew_ps"])
        where = f"{_describe(point)}, first read at {first:.4g} ps"
        used.append({load: {key: table_value(*point[key], first, where)
                            for key in LOADS[load]} for load in LOADS})
    settled = {load: [None] * len(points) for load in LOADS}
    count = decks = 0
    for iteration in range(1, own["iterations"] + 1):
        pending = [k for k in range(len(points))
                   if any(settled[load][k] is None for load in LOADS)]
        if not pending:
            break
        count += len(pending)
        decks += 1
        values = [{f"{key}_ff": used[k][load][key] for load in LOADS for key in LOADS[load]}
                  for k in pending]
        runs = run_models(bench, [dict(points[k], **value) for k, value in zip(pending, values)],
                          str(iteration))
        for k, figures in zip(pending, runs):
            point = points[k]
            for load, keys in LOADS.items():
                if settled[load][k] is not None:
                    continue
                delay, slew = figures[load]
                where = f"{_describe(point)}, {load} pin slew"
                seen = {key: table_value(*point[key], slew, where) for key in keys}
                if all(abs(seen[key] - used[k][load][key]) <= share * used[k][load][key]
                       for key in keys):
                    names = PIECE_NAMES[load]
                    settled[load][k] = dict(
                        {"delay_ps": delay, "slew_ps": slew,
                         "read_at_ps": read_slew(point[keys[0]][0], slew),
                         "iterations": iteration},
                        **{f"{names[n]}_ff": used[k][load][key] for n, key in enumerate(keys)},
                        **{f"{names[n]}_at_source_ff": start[k][key]
                           for n, key in enumerate(keys)})
                else:
                    used[k][load].update(seen)
    pending = [k for k in range(len(points))
               if any(settled[load][k] is None for load in LOADS)]
    if pending:
        raise ReceiverError(f"{len(pending)} model runs did not settle in "
                            f"{own['iterations']} iterations, first "
                            f"{_describe(points[pending[0]])}")
    return settled, count, decks


# ------------------------------------------------------------------------------
# One state
# ------------------------------------------------------------------------------
def _read_results(cell, corner_name, runs):
    try:
        return liberty.read_results(cell, corner_name, runs)
    except liberty.LibertyError as error:
        raise ReceiverError(str(error)) from None


def played_pins(results, cell, order):
    """The written tables, and {(pin, edge): every state that measures the
    pin's edge, in the cell's state order} of every input. Each such state
    plays the pin, because the slowest state behind a driver need not be one
    that sets a table value."""
    _, family = cells.family_of(cell)
    pins = cells.input_pins(family)
    try:
        tables = liberty.receiver_tables(results, pins)
    except liberty.LibertyError as error:
        raise ReceiverError(f"{cell}: {error}") from None
    unknown = sorted(result["state"] for result in results if result["state"] not in order)
    if unknown:
        raise ReceiverError(f"{cell}: results name states {', '.join(unknown)}, which the "
                            f"cell does not have")
    measured = {}
    for result in results:
        for curve in result["pincap"]:
            measured.setdefault((curve["pin"], curve["edge"]), set()).add(result["state"])
    return tables, {(pin, edge): [name for name in order if name in measured.get((pin, edge), ())]
                    for pin in pins for edge in EDGES}


def _usage():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (children.ru_utime + children.ru_stime, own.ru_utime + own.ru_stime)


def _driven_tables(cell, corner_name, runs, pins):
    from . import driven
    try:
        return driven.tables(cell, corner_name, runs, pins)
    except driven.DrivenError as error:
        raise ReceiverError(str(error)) from None


def judged(model, delay, slew, limit):
    """One model's figures at a point, each against the transistor run."""
    records = {kind: compare(model[f"{kind}_ps"], measured, limit["stage_pct"],
                             limit["stage_ps"])
               for kind, measured in (("delay", delay), ("slew", slew))}
    return dict(model=model, **records, **{"pass": all(r["pass"] for r in records.values())})


def run_receiver(cell, corner_name, state_name, folder):
    started = time.time()
    child_before, own_before = _usage()
    folder = Path(folder)
    runs = folder.parent.parent.parent
    limit = bounds()
    own = constants()

    # written tables over every state of the cell
    results = _read_results(cell, corner_name, runs)
    order = [state.name for state in cells.states(cell)]
    result = results[order.index(state_name)] if state_name in order else None
    if result is None:
        raise ReceiverError(f"{cell} has no static state {state_name}")
    index = result["slews_ps"]
    check = check_slews(index)
    tables, played = played_pins(results, cell, order)
    state = cells.find_state(cell, state_name)
    mine = [(pin, own_edge(level)) for pin, level in state.levels.items()
            if state_name in played[(pin, own_edge(level))]]

    records, choices, transistor_count, model_count, model_decks = [], [], 0, 0, 0
    if mine:
        for name in ("cell.sp", "nodeset.inc", "ic.inc"):
            if not (folder / name).is_file():
                raise ReceiverError(f"{folder / name} missing; run the state first")
        driven_tables = _driven_tables(cell, corner_name, runs, list(tables))
        setting = corner(corner_name)
        bench = Testbench(
            cell=cell, state=state_name, corner=corner_name, folder=folder,
            ports=extract(cell, path=folder / "cell.sp").ports,
            levels=dict(state.levels), outputs=list(state.outputs),
            load_ff=result["load_ff"], vdd=setting["vdd"], temp=setting["temp"],
            model=model_card(corner_name), header=shipped.header(cell, corner_name),
            inverters=[extract(name) for name in own["inverters"]], own=own,
            watch=[node.lower() for node in cells.expected_levels(state, setting["vdd"])],
            checked=state)
        bench.write_drivers()

        # drivers and points of every pin and edge this state sets
        points = []
        for pin, edge in mine:
            free = free_table(results, pin, edge)
            table, second = tables[pin][edge], driven_tables[pin][edge]
            unmeasured = second.get("error")
            if unmeasured:
                # the deck keeps its three loads; the driven one reads the
                # ideal tables here and its figures are not kept
                second = table
            if second["slews_ps"] != table["slews_ps"]:
                raise ReceiverError(f"{cell} {pin} {edge}: driven tables at "
                                    f"{second['slews_ps']} ps, ideal-ramp ones at "
                                    f"{table['slews_ps']} ps")
            greatest_ff = max(free["c_free_ff"])
            window_ff = max(greatest_ff, *(max(values[key]) for values in (table, second)
                                           for key in ("c1_ff", "c2_ff")))
            limit_kohm, drivers = plan_drivers(greatest_ff, check, index, bench.header,
                                               edge, own)
            choices.append({"pin": pin, "edge": edge, "states": played[(pin, edge)],
                            "greatest_ff": greatest_ff, "limit_kohm": limit_kohm,
                            "drivers": drivers})
            for driver in drivers:
                for slew in check:
                    points.append({
                        "pin": pin, "edge": edge, "driver": driver, "slew_ps": slew,
                        "window_ff": window_ff,
                        "c1": (table["slews_ps"], table["c1_ff"]),
                        "c2": (table["slews_ps"], table["c2_ff"]),
                        "d1": (second["slews_ps"], second["c1_ff"]),
                        "d2": (second["slews_ps"], second["c2_ff"]),
                        "cf": (free["slews_ps"], free["c_free_ff"]),
                        "unmeasured": unmeasured})

        transistor = run_transistor(bench, points)
        transistor_count = len(points)
        for point, (_, slew) in zip(points, transistor):
            point["first_slew_ps"] = slew
        settled, model_count, model_decks = settle(bench, points, own)
        for number, (point, (delay, slew)) in enumerate(zip(points, transistor)):
            record = {
                "pin": point["pin"], "edge": point["edge"], "state": state_name,
                "driver": point["driver"]["driver"], "kind": point["driver"]["kind"],
                "kohm": point["driver"].get("kohm"),
                "nominal_kohm": point["driver"].get("nominal_kohm"),
                "source_slew_ps": point["slew_ps"],
                "transistor": {"delay_ps": delay, "slew_ps": slew}}
            for model, (load, key) in MODELS.items():
                found = judged(settled[load][number], delay, slew, limit)
                if model == "driven" and point["unmeasured"]:
                    found = {"unmeasured": point["unmeasured"]}
                if key is None:
                    record.update(found)
                else:
                    record[key] = found
            records.append(record)

    child_after, own_after = _usage()
    data = {
        "cell": cell, "corner": corner_name, "state": state_name,
        "index_ps": index, "check_slews_ps": check, "bounds": limit,
        "played": choices, "comparisons": records,
        "misses": {model: sum(not figures(record, model).get("pass", False)
                              for record in records) for model in MODELS},
        "run": {"wall_s": round(time.time() - started, 2),
                "child_cpu_s": round(child_after - child_before, 2),
                "own_cpu_s": round(own_after - own_before, 2),
                "transistor_transients": transistor_count,
                "model_transients": model_count, "model_decks": model_decks}}
    write_json(folder / "receiver.json", data)
    if mine:
        discard(folder, bench.written)
    return data


# ------------------------------------------------------------------------------
# Gate over the states of a cell
# ------------------------------------------------------------------------------
def read_receiver(path, cell, corner_name, state_name):
    path = Path(path)
    try:
        data = unseen._load(path, "receiver comparisons")
    except UnseenError as error:
        raise ReceiverError(str(error)) from None
    for key, want in (("cell", cell), ("corner", corner_name), ("state", state_name)):
        if data.get(key) != want:
            raise ReceiverError(f"{path}: {key} is {data.get(key)!r}, {want!r} expected")
    if not isinstance(data.get("comparisons"), list):
        raise ReceiverError(f"{path}: garbled: no comparisons list")
    return data


def figures(record, model):
    """A comparison record's figures of one model of MODELS."""
    if model not in MODELS:
        raise ReceiverError(f"no model {model!r}; the models are {', '.join(MODELS)}")
    key = MODELS[model][1]
    found = record if key is None else record.get(key)
    if not isinstance(found, dict):
        raise ReceiverError(f"record holds no {model} figures")
    return found


def slowest(entries, limit, model="ideal"):
    """The model of one pin, edge, driver and source slew against the
    greatest transistor figure over the states, the delay and the slew each
    on its own. entries are (state, record) in the cell's state order, and the
    first state wins a tie."""
    if not entries:
        raise ReceiverError("no state to compare the model with")
    merged = {}
    for kind in KINDS:
        try:
            state, record = max(entries, key=lambda entry: entry[1][kind]["transistor_ps"])
            own = figures(record, model)[kind]
            if own["transistor_ps"] != record[kind]["transistor_ps"]:
                raise ReceiverError(f"{model} {kind} was compared with "
                                    f"{own['transistor_ps']} ps, the transistors gave "
                                    f"{record[kind]['transistor_ps']} ps")
            merged[kind] = compare(own["model_ps"], own["transistor_ps"],
                                   limit["stage_pct"], limit["stage_ps"])
        except (KeyError, TypeError) as error:
            raise ReceiverError(f"garbled {kind} figure: {error}") from None
        merged[f"{kind}_state"] = state
    first = entries[0][1]
    where = {key: first.get(key) for key in ("pin", "edge", "driver", "kind", "kohm",
                                             "nominal_kohm", "source_slew_ps")}
    return dict(where, model=model, states=[state for state, _ in entries], **merged,
                **{"pass": all(merged[kind]["pass"] for kind in KINDS)})


class Unmeasured(list):
    """No comparison of a model for a pin and edge, with the reason: the
    driven tables that some state could not measure."""

    def __init__(self, reason):
        super().__init__()
        self.reason = reason


def collect(cell, corner_name, runs, limit=None, own=None, model="ideal"):
    """Comparisons of every pin and edge of a cell, each the model against the
    slowest of every state that measures the edge, and what is missing there.
    Every figure is taken again from the locked bounds."""
    limit = limit or bounds()
    own = own or constants()
    runs = Path(runs)
    results = _read_results(cell, corner_name, runs)
    order = [state.name for state in cells.states(cell)]
    index = results[0]["slews_ps"]
    check = check_slews(index)
    header = shipped.header(cell, corner_name)
    _, played = played_pins(results, cell, order)

    found, missing = {}, {}
    for (pin, edge), states in played.items():
        free = free_table(results, pin, edge)
        _, drivers = plan_drivers(max(free["c_free_ff"]), check, index, header, edge, own)
        wanted = [(driver["driver"], round(slew, 6)) for driver in drivers for slew in check]
        entries, gaps, unmeasured = {key: [] for key in wanted}, [], None
        for name in states:
            path = runs / corner_name / cell / name / "receiver.json"
            try:
                data = read_receiver(path, cell, corner_name, name)
            except ReceiverError as error:
                gaps.append(str(error))
                continue
            seen = set()
            for record in data["comparisons"]:
                if record.get("pin") != pin or record.get("edge") != edge:
                    continue
                key = MODELS.get(model, (None, None))[1]
                reason = record.get(key, {}).get("unmeasured") if key else None
                if reason:
                    unmeasured = unmeasured or reason
                    seen.add((record.get("driver"), round(record.get("source_slew_ps", 0), 6)))
                    continue
                try:
                    for kind in KINDS:
                        compare(record[kind]["model_ps"], record[kind]["transistor_ps"],
                                limit["stage_pct"], limit["stage_ps"])
                        own_figure = figures(record, model)[kind]
                        compare(own_figure["model_ps"], own_figure["transistor_ps"],
                                limit["stage_pct"], limit["stage_ps"])
                    key = (record["driver"], round(record["source_slew_ps"], 6))
                except (KeyError, TypeError, ReceiverError) as error:
                    gaps.append(f"{path}: garbled {model} comparison of {pin} {edge}: "
                                f"{error}")
                    continue
                if key in entries:
                    seen.add(key)
                    entries[key].append((name, record))
            gaps += [f"{path}: no {pin} {edge} behind {driver} at {slew:.4g} ps"
                     for driver, slew in wanted if (driver, slew) not in seen]
        if unmeasured:
            found[(pin, edge)] = Unmeasured(unmeasured)
            missing[(pin, edge)] = gaps
            continue
        records = [dict(slowest(entries[key], limit, model), cell=cell, corner=corner_name)
                   for key in wanted if len(entries[key]) == len(states) and states]
        found[(pin, edge)] = records
        missing[(pin, edge)] = gaps
    return found, missing


def describe(record, kind):
    figure = record[kind]
    state = record.get(f"{kind}_state", record.get("state"))
    return (f"behind {record['driver']} at {record['source_slew_ps']:.3g} ps in "
            f"{state}: {figure['model_ps']:.2f} ps against "
            f"{figure['transistor_ps']:.2f} ps ({figure['error_pct']:+.1f}%, "
            f"bound {figure['bound_ps']:.2f} ps)")


def pending_row(cell, pin, edge, corner_name, by_model, tag):
    """The row of a pin and edge that no model holds, with each model's worst
    figures and the run."""
    parts = []
    for model in WRITTEN_MODELS:
        records = by_model[model]
        if isinstance(records, Unmeasured):
            parts.append(f"{model}: not measured, {records.reason}")
            continue
        missed = sum(not record["pass"] for record in records)
        parts.append(f"{model}: {missed} of {len(records)} miss, worst delay "
                     f"{describe(worst(records, 'delay'), 'delay')}, worst slew "
                     f"{describe(worst(records, 'slew'), 'slew')}")
    return (f"left_out:receiver:{cell}:{pin}:{edge}:{corner_name}  receiver study "
            f"({tag}): no model holds; " + "; ".join(parts))


def whole(cell, corner_name, runs, model="ideal"):
    """The comparisons of every pin and edge of a cell; any that cannot be
    read, and a pin and edge without one, fail."""
    found, missing = collect(cell, corner_name, runs, model=model)
    gaps = [gap for key in missing for gap in missing[key]]
    if gaps:
        raise ReceiverError(f"{cell} at {corner_name}: {len(gaps)} {model} comparisons "
                            f"cannot be read, first {gaps[0]}")
    for (pin, edge), records in found.items():
        if not records and not isinstance(records, Unmeasured):
            raise ReceiverError(f"{cell} {pin} {edge} at {corner_name}: no comparison")
    return found


def every_model(cell, corner_name, runs):
    """{(pin, edge): {model: records}} of every model of MODELS."""
    found = {}
    for model in MODELS:
        for key, records in whole(cell, corner_name, runs, model).items():
            found.setdefault(key, {})[model] = records
    return found


def choose(by_model):
    """The written model that holds at every comparison, the one with the
    lesser worst share of its bound where both hold, the ideal ramp on a tie;
    None where neither holds."""
    held = []
    for model in WRITTEN_MODELS:
        records = by_model[model]
        if records and all(record["pass"] for record in records):
            share = max(record[kind]["used"] for record in records for kind in KINDS)
            held.append((share, WRITTEN_MODELS.index(model), model))
    return min(held)[2] if held else None


def pending_rows(cell_names, corner_name, runs, tag):
    """One pending row per pin and edge that no model holds."""
    rows = []
    for cell in cell_names:
        for (pin, edge), by_model in every_model(cell, corner_name, runs).items():
            if choose(by_model) is None:
                rows.append(pending_row(cell, pin, edge, corner_name, by_model, tag))
    return rows


# ------------------------------------------------------------------------------
# Outcome file
# ------------------------------------------------------------------------------
def outcome(cell_names, corner_name, runs, set_name, commit, date):
    """Every pin and edge of the cells with its verdict; a pin and edge
    passes where one written model holds at every comparison, and the entry
    names that model and, for the driven one, carries its tables."""
    pins = []
    for cell in cell_names:
        found = every_model(cell, corner_name, runs)
        second = None
        for (pin, edge), by_model in sorted(found.items()):
            model = choose(by_model)
            entry = {"cell": cell, "pin": pin, "edge": edge, "model": model,
                     "pass": model is not None,
                     "misses": {name: sum(not record["pass"] for record in by_model[name])
                                for name in MODELS
                                if not isinstance(by_model[name], Unmeasured)},
                     "unmeasured": {name: by_model[name].reason for name in MODELS
                                    if isinstance(by_model[name], Unmeasured)},
                     "comparisons": len(by_model["ideal"])}
            if model == "driven":
                if second is None:
                    second = _driven_tables(cell, corner_name, Path(runs), 
                                            sorted({key[0] for key in found}))
                table = second[pin][edge]
                entry["tables"] = {key: table[key] for key in ("slews_ps", "c1_ff", "c2_ff")}
            pins.append(entry)
    return {"set": set_name, "corner": corner_name, "commit": commit, "date": date,
            "pins": pins}


def run_tag(path):
    """The run that wrote an outcome file, as pending rows name it."""
    try:
        data = unseen._load(path, "receiver outcome")
        return f"set {data['set']}, commit {data['commit']}, {data['date']}"
    except UnseenError as error:
        raise ReceiverError(str(error)) from None
    except (KeyError, TypeError) as error:
        raise ReceiverError(f"{path}: garbled receiver outcome: {error}") from None


def passed_pins(path, corner_name):
    """{cell: {(pin, edge): model}} that an outcome file passes at the
    corner, the model "ideal" or the driven tables {"slews_ps", "c1_ff",
    "c2_ff"}."""
    try:
        data = unseen._load(path, "receiver outcome")
    except UnseenError as error:
        raise ReceiverError(str(error)) from None
    try:
        if data["corner"] != corner_name:
            raise ReceiverError(f"{path}: outcome of {data['corner']}, not {corner_name}")
        passed = {}
        for entry in data["pins"]:
            if entry["edge"] not in EDGES or not isinstance(entry["pass"], bool) or \
                    entry["pass"] != (entry["model"] is not None):
                raise ReceiverError(f"{path}: garbled entry {entry}")
            if not entry["pass"]:
                continue
            if entry["model"] == "ideal":
                chosen = "ideal"
            elif entry["model"] == "driven":
                chosen = {key: list(entry["tables"][key])
                          for key in ("slews_ps", "c1_ff", "c2_ff")}
                if not all(len(chosen[key]) == len(chosen["slews_ps"]) and all(
                        isinstance(value, (int, float)) and not isinstance(value, bool)
                        and math.isfinite(value) and value > 0 for value in chosen[key])
                           for key in chosen):
                    raise ReceiverError(f"{path}: garbled driven tables of {entry['cell']} "
                                        f"{entry['pin']} {entry['edge']}")
            else:
                raise ReceiverError(f"{path}: {entry['cell']} {entry['pin']} "
                                    f"{entry['edge']} names no written model: "
                                    f"{entry['model']!r}")
            passed.setdefault(entry["cell"], {})[(entry["pin"], entry["edge"])] = chosen
    except (KeyError, TypeError) as error:
        raise ReceiverError(f"{path}: garbled receiver outcome: {error}") from None
    return passed


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def cost(cell_names, corner_name, runs):
    """ngspice and Python core-seconds, summed wall time and transients of
    the receiver and driven targets."""
    from . import driven
    total = {"child_cpu_s": 0.0, "own_cpu_s": 0.0, "wall_s": 0.0,
             "transistor_transients": 0, "model_transients": 0,
             "driven_cpu_s": 0.0, "driven_wall_s": 0.0, "driven_transients": 0}
    for cell in cell_names:
        for state in cells.states(cell):
            folder = Path(runs) / corner_name / cell / state.name
            data = read_receiver(folder / "receiver.json", cell, corner_name, state.name)
            try:
                second = driven.read_state(folder / "driven.json", cell, corner_name,
                                           state.name)
            except driven.DrivenError as error:
                raise ReceiverError(str(error)) from None
            try:
                for key in ("child_cpu_s", "own_cpu_s", "wall_s", "transistor_transients",
                            "model_transients"):
                    total[key] += data["run"][key]
                total["driven_cpu_s"] += second["run"]["child_cpu_s"]
                total["driven_wall_s"] += second["run"]["wall_s"]
                total["driven_transients"] += second["run"]["transients"]
            except (KeyError, TypeError) as error:
                raise ReceiverError(f"{folder}: garbled run entry: {error}") from None
    return total


def brief(record, kind):
    """A worst figure in a table cell: error, model against transistors,
    driver, source slew and the state of the transistor figure."""
    figure = record[kind]
    return (f"{figure['error_pct']:+.1f}% ({figure['model_ps']:.1f} / "
            f"{figure['transistor_ps']:.1f} ps) {record['driver']}, "
            f"{record['source_slew_ps']:.3g} ps, {record[f'{kind}_state']}")


def report(cell_names, corner_name, runs, set_name, commit, date):
    """The lines of the report Receiver study at CORNER."""
    classes, found = {}, {}
    for cell in cell_names:
        _, family = cells.family_of(cell)
        for (pin, edge), by_model in every_model(cell, corner_name, runs).items():
            found[(cell, pin, edge)] = by_model
            role = cells.PIN_CLASSES[family["pins"][pin]]
            for model, records in by_model.items():
                for record in records:
                    row = classes.setdefault((role, record["driver"]),
                                             {name: [0, 0] for name in MODELS})
                    row[model][0] += 1
                    row[model][1] += not record["pass"]
    spent = cost(cell_names, corner_name, runs)
    held = {model: sum(bool(by_model[model]) and all(record["pass"]
                                                     for record in by_model[model])
                       for by_model in found.values()) for model in MODELS}
    unmeasured = {(cell, pin, edge, model): by_model[model].reason
                  for (cell, pin, edge), by_model in found.items() for model in MODELS
                  if isinstance(by_model[model], Unmeasured)}
    written = sum(choose(by_model) is not None for by_model in found.values())
    names = " | ".join(f"{model} misses" for model in MODELS)
    lines = [f"# Receiver study at {corner_name}", "",
             f"Generated by `atterm receiver report` from the receiver and driven targets "
             f"of set {set_name} under `{runs}` (set {set_name}, commit {commit}, {date}); "
             f"do not edit.", "",
             f"Three loads are played behind each driver at every check slew: the "
             f"two-piece model of the ideal-ramp tables (ideal), the two-piece model of "
             f"the driven tables (driven) and one capacitor of C_free. Each is compared "
             f"with the slowest of every state that measures the pin's edge, the delay "
             f"and the slew each on its own, within 5% or 2 ps. Of {len(found)} pins and "
             f"edges, {held['ideal']} hold with the ideal model, {held['driven']} with the "
             f"driven model and {held['one capacitor']} with one capacitor; {written} are "
             f"written.", ""]
    if unmeasured:
        lines += [f"{len(unmeasured)} pins and edges have no tables of a model, because a "
                  f"state could not be measured, as given in the following table.", "",
                  "| cell | pin | edge | model | reason |", "|---|---|---|---|---|"]
        lines += [f"| {cell} | {pin} | {edge} | {model} | {reason} |"
                  for (cell, pin, edge, model), reason in sorted(unmeasured.items())]
        lines.append("")
    lines += ["Misses per pin class and driver are given in the following table.", "",
             f"| pin class | driver | comparisons | {names} |",
             "|---|---|---|" + "---|" * len(MODELS)]
    for (role, driver), row in sorted(classes.items()):
        counts = " | ".join(str(row[model][1]) for model in MODELS)
        lines.append(f"| {role} | {driver} | {row['ideal'][0]} | {counts} |")
    lines += ["", "The worst delay and slew of each written model for each pin and edge are "
              "given in the following table: error, model against transistors, driver, "
              "source slew and the state of the transistor figure.", "",
              "| cell | pin | edge | written | misses ideal / driven | worst delay ideal | "
              "worst delay driven | worst slew ideal | worst slew driven |",
              "|---|---|---|---|---|---|---|---|---|"]
    for (cell, pin, edge), by_model in sorted(found.items()):
        misses = " / ".join("not measured" if isinstance(by_model[model], Unmeasured)
                            else f"{sum(not r['pass'] for r in by_model[model])}"
                            for model in WRITTEN_MODELS)
        cells_of = ["not measured" if isinstance(by_model[model], Unmeasured)
                    else brief(worst(by_model[model], kind), kind)
                    for kind in KINDS for model in WRITTEN_MODELS]
        lines.append(f"| {cell} | {pin} | {edge} | {choose(by_model) or 'none'} | "
                     f"{misses} of {len(by_model['ideal'])} | " + " | ".join(cells_of) + " |")
    lines += ["", f"The receiver targets took {spent['child_cpu_s'] / 60:.1f} core-minutes "
              f"of ngspice and {spent['own_cpu_s'] / 60:.1f} of Python for "
              f"{spent['transistor_transients']} transistor and "
              f"{spent['model_transients']} model transients, in "
              f"{spent['wall_s'] / 60:.1f} minutes of summed wall time. The driven targets "
              f"took {spent['driven_cpu_s'] / 60:.1f} core-minutes of ngspice for "
              f"{spent['driven_transients']} transients, in "
              f"{spent['driven_wall_s'] / 60:.1f} minutes of summed wall time."]
    return lines
