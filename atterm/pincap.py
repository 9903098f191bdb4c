# ------------------------------------------------------------------------------
# pincap.py           Liberty pin capacitance by threshold charge
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from .cells import family_of, input_pins, rails, render, method
from .spice import SpiceError, read_raw, run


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
    if len(time) < 3:
        raise PinCapError("waveform has fewer than three points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current_in))):
        raise PinCapError("waveform holds a value that is not a number")
    rising = volts[-1] > volts[0]
    low, high = lower * vdd, upper * vdd
    first, last = (low, high) if rising else (high, low)
    sense = volts if rising else -volts
    start = _crossing(time, sense, first if rising else -first)
    stop = _crossing(time, sense, last if rising else -last)
    if stop <= start:
        raise PinCapError("thresholds crossed out of order")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    current = np.interp(grid, time, current_in)
    charge = np.trapezoid(current, grid)
    return charge / (last - first)


def _crossing(time, sense, level):
    above = np.nonzero(sense >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise PinCapError(f"pin never crosses {level:.4g} V")
    k = above[0]
    fraction = (level - sense[k - 1]) / (sense[k] - sense[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def measure_state(netlist, state, corner_name, folder, header, slews, load_ff,
                  vdd, temp, model, watch):
    """Threshold capacitance of every input from one state at every slew."""
    constants = method()["pincap"]
    _, family = family_of(state.cell)
    supply, ground = rails(netlist.ports)
    pins = []
    points = []
    for port in input_pins(family):
        level = state.levels[port]
        edge = "rise" if level == 0 else "fall"
        pins.append({"port": port, "before": f"{level * vdd:g}",
                     "after": f"{(1 - level) * vdd:g}", "edge": edge})
        lower, upper, derate = thresholds(header, edge)
        for slew in slews:
            ramp = ramp_ps(slew, lower, upper, derate)
            step = min(ramp / constants["steps_per_ramp"], constants["max_step_ps"])
            stop = constants["lead_ps"] + ramp + constants["tail_ps"]
            points.append({"port": port, "edge": edge, "slew": slew,
                           "start": f"{constants['lead_ps']:g}p",
                           "ramp": f"{ramp:.6g}p", "step": f"{step:.4g}p",
                           "stop": f"{stop:.6g}p",
                           "raw": f"pc_{port}_{edge}_{slew:g}.raw"})
    loads = [{"port": pin, "farads": f"{load_ff:g}f"} for pin in state.outputs]
    deck = render("pincap.sp", cell=state.cell, state=state.name,
                  corner=corner_name, model=model, temp=temp, pins=pins,
                  ground=ground, supply=supply, vdd=f"{vdd:g}", loads=loads,
                  ports=netlist.ports, points=points, watch=watch,
                  options=method()["spice"]["options"])
    run(deck, folder, "pincap")

    curves = {}
    initial = []
    for point in points:
        path = Path(folder) / point["raw"]
        if not path.is_file():
            raise SpiceError(f"{path} was not written")
        plot = read_raw(path)[0]
        port = point["port"].lower()
        lower, upper, _ = thresholds(header, point["edge"])
        # the source's branch current flows into its positive node from
        # outside, so the current into the pin is its negative
        capacitance = threshold_charge(plot["time"], plot[f"v({port})"],
                                       -plot[f"i(v{port})"], vdd, lower, upper)
        key = (point["port"], point["edge"])
        curves.setdefault(key, {"pin": point["port"], "edge": point["edge"],
                                "slews_ps": [], "c_free_ff": []})
        curves[key]["slews_ps"].append(point["slew"])
        curves[key]["c_free_ff"].append(capacitance * 1e15)
        initial.append({node: float(plot[f"v({node})"][0]) for node in watch})
    return list(curves.values()), initial
