# ------------------------------------------------------------------------------
# pincap.py           Liberty pin capacitance by threshold charge
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import shipped
from .cells import family_of, input_pins, method, output_switches, rails, render
from .spice import SpiceError, read_raw, run


# raw file prefixes of the free and the held runs
FREE = "pc"
HELD = "ph"


class PinCapError(RuntimeError):
    pass


def thresholds(header, edge):
    lower = float(header[f"slew_lower_threshold_pct_{edge}"]) / 100
    upper = float(header[f"slew_upper_threshold_pct_{edge}"]) / 100
    derate = float(header["slew_derate_from_library"])
    return lower, upper, derate


def ramp_ps(slew_ps, lower, upper, derate):
    """Full rail-to-rail time of a straight ramp with the given library slew."""
    return slew_ps * derate / (upper - lower)


def threshold_charge(time, volts, current_in, vdd, lower, upper):
    """Charge into the pin while it moves between the two thresholds, over swing."""
    return split_charge(time, volts, current_in, vdd, lower, upper, None)[0]


def split_charge(time, volts, current_in, vdd, lower, upper, middle):
    """Threshold charge over swing, and its two pieces split at the input
    threshold middle (C1 before it, C2 after it); without middle the pieces
    are None."""
    if len(time) < 3:
        raise PinCapError("waveform has fewer than three points")
    if not (len(volts) == len(time) == len(current_in)):
        raise PinCapError("waveform columns differ in length")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current_in))):
        raise PinCapError("waveform holds a value that is not a number")
    rising = volts[-1] > volts[0]
    levels = [lower, upper] if middle is None else [lower, middle, upper]
    if middle is not None and not lower < middle < upper:
        raise PinCapError(f"input threshold {middle:g} lies outside the slew "
                          f"thresholds {lower:g} to {upper:g}")
    if not rising:
        levels.reverse()
    sense = volts if rising else -volts
    times = [_crossing(time, sense, share * vdd if rising else -share * vdd)
             for share in levels]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PinCapError("thresholds crossed out of order")

    def piece(start, stop, first, last):
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charge = np.trapezoid(np.interp(grid, time, current_in), grid)
        return charge / ((last - first) * vdd)

    whole = piece(times[0], times[-1], levels[0], levels[-1])
    if middle is None:
        return whole, None, None
    return (whole, piece(times[0], times[1], levels[0], levels[1]),
            piece(times[1], times[2], levels[1], levels[2]))


def index_slews(cell, corner_name, added=None):
    """The shipped input index of the cell with the method's added points."""
    shipped_index = shipped.input_slews(cell, corner_name)
    added = method()["pincap"]["added_slews_ps"] if added is None else added
    for slew in added:
        if any(abs(slew - point) < 1e-9 for point in shipped_index):
            raise PinCapError(f"added slew {slew:g} ps is already in the index")
        if not shipped_index[0] < slew < shipped_index[-1]:
            raise PinCapError(f"added slew {slew:g} ps lies outside the index "
                              f"{shipped_index[0]:g} to {shipped_index[-1]:g} ps")
    if len(set(added)) != len(added):
        raise PinCapError(f"added slews {added} hold a point twice")
    return sorted(list(shipped_index) + list(added))


def _crossing(time, sense, level):
    # a falling edge is searched on the negated waveform
    above = np.nonzero(sense >= level)[0]
    if above.size == 0:
        raise PinCapError(f"pin never crosses {abs(level):.4g} V")
    if above[0] == 0:
        raise PinCapError(f"pin starts past the level {abs(level):.4g} V")
    k = above[0]
    fraction = (level - sense[k - 1]) / (sense[k] - sense[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def _points(state, header, slews, pins_slews, constants, prefix):
    points = []
    for port, slew_list in pins_slews.items():
        edge = "rise" if state.levels[port] == 0 else "fall"
        lower, upper, derate = thresholds(header, edge)
        for slew in slew_list:
            ramp = ramp_ps(slew, lower, upper, derate)
            step = min(ramp / constants["steps_per_ramp"], constants["max_step_ps"])
            stop = constants["lead_ps"] + ramp + constants["tail_ps"]
            points.append({"port": port, "edge": edge, "slew": slew,
                           "start": f"{constants['lead_ps']:g}p",
                           "ramp": f"{ramp:.6g}p", "step": f"{step:.4g}p",
                           "stop": f"{stop:.6g}p",
                           "raw": raw_name(prefix, port, edge, slew)})
    return points


def raw_name(prefix, port, edge, slew):
    return f"{prefix}_{port}_{edge}_{slew:g}.raw"


def raw_files(curves):
    """Raw files that measure_state wrote for its curves."""
    names = []
    for curve in curves:
        for prefix, key in ((FREE, "slews_ps"), (HELD, "held_slews_ps")):
            names += [raw_name(prefix, curve["pin"], curve["edge"], slew)
                      for slew in curve.get(key, [])]
    return names


def _measure(points, folder, header, vdd, watch):
    found = []
    for point in points:
        path = Path(folder) / point["raw"]
        if not path.is_file():
            raise SpiceError(f"{path} was not written")
        try:
            plot = read_raw(path)[0]
        except (ValueError, KeyError, IndexError) as error:
            raise PinCapError(f"{path}: garbled raw file: {type(error).__name__}: "
                              f"{error}") from None
        port = point["port"].lower()
        lower, upper, _ = thresholds(header, point["edge"])
        middle = float(header[f"input_threshold_pct_{point['edge']}"]) / 100
        columns = ("time", f"v({port})", f"i(v{port})") + tuple(f"v({node})" for node in watch)
        missing = [name for name in columns if name not in plot]
        if missing:
            raise PinCapError(f"{path}: no {', '.join(missing)}")
        # the source's branch current flows into its positive node from
        # outside, so the current into the pin is its negative
        try:
            charges = split_charge(plot["time"], plot[f"v({port})"],
                                   -plot[f"i(v{port})"], vdd, lower, upper, middle)
        except PinCapError as error:
            raise PinCapError(f"{path}: {error}") from None
        initial = {node: float(plot[f"v({node})"][0]) for node in watch}
        found.append((point, tuple(value * 1e15 for value in charges), initial))
    return found


def measure_state(netlist, state, corner_name, folder, header, slews, load_ff,
                  vdd, temp, model, watch, output_levels=None):
    """Threshold capacitance of every input from one state at every slew, with
    the outputs free and, where output_levels are given, held."""
    constants = method()["pincap"]
    _, family = family_of(state.cell)
    supply, ground = rails(netlist.ports)
    inputs = input_pins(family)
    pins = []
    for port in inputs:
        level = state.levels[port]
        pins.append({"port": port, "before": f"{level * vdd:g}",
                     "after": f"{(1 - level) * vdd:g}"})
    common = dict(cell=state.cell, state=state.name, corner=corner_name,
                  model=model, temp=temp, pins=pins, ground=ground,
                  supply=supply, vdd=f"{vdd:g}", ports=netlist.ports,
                  watch=watch, options=method()["spice"]["options"])

    # output free, loaded by the cell's least table load
    points = _points(state, header, slews, {port: slews for port in inputs},
                     constants, FREE)
    loads = [{"port": pin, "farads": f"{load_ff:g}f"} for pin in state.outputs]
    run(render("pincap.sp", loads=loads, holds=[], points=points, **common),
        folder, "pincap")
    curves = {}
    initial = []
    for point, (whole, first, second), values in _measure(points, folder, header,
                                                          vdd, watch):
        key = point["port"]
        curves.setdefault(key, {"pin": key, "edge": point["edge"], "slews_ps": [],
                                "c_free_ff": [], "c1_ff": [], "c2_ff": []})
        curves[key]["slews_ps"].append(point["slew"])
        curves[key]["c_free_ff"].append(whole)
        curves[key]["c1_ff"].append(first)
        curves[key]["c2_ff"].append(second)
        initial.append(values)

    # output held at its level before the edge: every slew where the free
    # edge switches an output, else the middle slew alone
    if output_levels is not None:
        middle = constants["middle_slew_ps"]
        if middle not in slews:
            raise PinCapError(f"middle slew {middle} ps is not in the index {slews}")
        plan = {}
        for port in inputs:
            switches = output_switches(state, port)
            curves[port]["output_switches"] = switches
            plan[port] = slews if switches else [middle]
        points = _points(state, header, slews, plan, constants, HELD)
        holds = [{"port": pin, "volts": f"{output_levels[pin]:.6g}"}
                 for pin in state.outputs]
        run(render("pincap.sp", loads=[], holds=holds, points=points, **common),
            folder, "pincap_held")
        for point, (whole, _, _), values in _measure(points, folder, header, vdd, watch):
            curve = curves[point["port"]]
            curve.setdefault("held_slews_ps", []).append(point["slew"])
            curve.setdefault("c_held_ff", []).append(whole)
            initial.append(values)
    return list(curves.values()), initial
