# ------------------------------------------------------------------------------
# playback.py         Linear playback of the terminal matrix
# ------------------------------------------------------------------------------
import json
import math
import resource
import time as clock
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import checks
from .cells import (StateError, check_levels, expected_levels, family_of,
                    find_state, input_pins, method, output_pins, rails, render)
from .corners import corner, model_card
from .pincap import PinCapError, _crossing
from .spice import SpiceError, read_raw, run
from .state import write_json

KEYS = ("stage_pct", "stage_ps", "neighbour_peak_pct", "neighbour_peak_share")
PICO = 1e-12
LINEAR = "matrix_linear.sp"


class PlaybackError(RuntimeError):
    pass


@dataclass
class Drive:
    title: str
    subckt: str
    device: Path                # file that holds the subcircuit
    ports: list                 # instance port order
    levels: dict                # port -> DC volts
    inputs: list                # ports driven and held through R_d
    model: str | None = None
    nodeset: str | None = None
    temp: float | None = None
    watch: list = field(default_factory=list)   # further nodes written


def constants():
    table = method()
    return dict(table["playback"], delta_v=table["matrix"]["delta_v"],
                options=table["spice"]["options"])


def limits(path=checks.LIMITS):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"limits file missing: {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlaybackError(f"{path}: {error}") from None
    section = table.get("playback")
    if section is None:
        raise PlaybackError(f"{path}: no [playback] section")
    values = {}
    for key in KEYS:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise PlaybackError(f"{path}: [playback] {key} missing or not a "
                                f"positive number")
        values[key] = float(value)
    return values


# ------------------------------------------------------------------------------
# Matrix of a state
# ------------------------------------------------------------------------------
def read_matrix(path):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path} missing, run make matrix-sample")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    matrix = record.get("matrix") if isinstance(record, dict) else None
    if not isinstance(matrix, dict):
        raise PlaybackError(f"{path}: no matrix record")

    ports = matrix.get("ports")
    if not isinstance(ports, list) or not ports \
            or not all(isinstance(port, str) and port for port in ports) \
            or len(set(ports)) != len(ports):
        raise PlaybackError(f"{path}: ports {ports!r} are not a list of names")
    levels = matrix.get("levels_v")
    if not isinstance(levels, dict):
        raise PlaybackError(f"{path}: no levels_v")
    for port in ports:
        value = levels.get(port)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise PlaybackError(f"{path}: level of {port} is {value!r}")
    try:
        charge = checks.square(matrix.get("charge_ff"), f"{path} charge_ff",
                               len(ports))
    except checks.CheckError as error:
        raise PlaybackError(str(error)) from None
    return record, ports, {port: float(levels[port]) for port in ports}, charge


# ------------------------------------------------------------------------------
# Linear netlist
# ------------------------------------------------------------------------------
def linear_elements(ports, charge_ff):
    """Capacitors of the linear netlist as (name, node, node, fF)."""
    matrix = np.asarray(charge_ff, dtype=float)
    count = len(ports)
    if matrix.shape != (count, count):
        raise PlaybackError(f"matrix of shape {matrix.shape} for {count} ports")

    # The matrix holds positive off-diagonal terms where an on output
    # transistor at Vds = 0 couples an output to its rail, so some of these
    # capacitors are negative. Both of their ports are held by ideal sources,
    # so they change only the current of those sources and no input waveform.
    # A negative capacitor that reaches an input lowers that input's load by
    # its value and shows in the comparisons.
    elements = []
    for i in range(count):
        for j in range(i + 1, count):
            value = -(matrix[i, j] + matrix[j, i]) / 2
            elements.append((f"C_{ports[i]}_{ports[j]}", ports[i], ports[j], value))
    for i in range(count):
        elements.append((f"C_{ports[i]}_0", ports[i], "0", float(matrix[i].sum())))
    return elements


def write_linear(path, name, ports, elements, source):
    lines = [f"* generated by atterm.playback from {source}, do not edit",
             f".subckt {name} {' '.join(ports)}"]
    lines += [f"{element} {first} {second} {value:.9g}f"
              for element, first, second, value in elements]
    lines.append(f".ends {name}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Drive and waveforms
# ------------------------------------------------------------------------------
def timing(capacitance_f, resistance, settings):
    """Largest step and stop time in seconds at one R_d."""
    if not capacitance_f or min(capacitance_f) <= 0 \
            or not all(math.isfinite(value) for value in capacitance_f):
        raise PlaybackError(f"input capacitances {capacitance_f} are not all positive")
    step = resistance * min(capacitance_f) / settings["steps_per_tau"]
    stop = settings["lead_ps"] * PICO + settings["window_tau"] * resistance * max(capacitance_f)
    return step, stop


def play(drive, folder, name, capacitance_f, settings=None):
    """One deck: every input stepped in turn at every R_d. Returns the
    waveforms by (R_d in kOhm, driven port)."""
    settings = settings or constants()
    folder = Path(folder)
    delta = settings["delta_v"]
    missing = [port for port in drive.inputs if port not in drive.ports]
    if missing or not drive.inputs:
        raise PlaybackError(f"{drive.title}: inputs {drive.inputs} against ports {drive.ports}")
    if Path(drive.device).resolve() == (folder / f"{name}.sp").resolve():
        raise PlaybackError(f"deck {name}.sp would overwrite the device it includes")

    inputs = []
    for k, port in enumerate(drive.inputs):
        level = f"{float(drive.levels[port]):.9g}"
        inputs.append({"port": port, "on": f"on_{k}", "level": level,
                       "raised": f"{{{level}+{delta:.9g}*on_{k}}}"})
    held = [{"port": port, "level": f"{float(drive.levels[port]):.9g}"}
            for port in drive.ports if port not in drive.inputs]

    steps = []
    for kohm in settings["resistances_kohm"]:
        step, stop = timing(capacitance_f, kohm * 1e3, settings)
        for j, port in enumerate(drive.inputs):
            steps.append({"rd": f"{kohm:g}k", "kohm": kohm, "port": port,
                          "params": [f"on_{k}={1 if k == j else 0}"
                                     for k in range(len(inputs))],
                          "step": f"{step / PICO:.6g}p", "stop": f"{stop / PICO:.6g}p",
                          "raw": f"{name}_{kohm:g}k_{port}.raw"})
    nodes = [port.lower() for port in drive.ports] + [node.lower() for node in drive.watch]
    deck = render("playback.sp", title=drive.title, model=drive.model,
                  device=str(Path(drive.device).resolve()), nodeset=drive.nodeset,
                  temp=drive.temp, options=settings["options"],
                  lead=f"{settings['lead_ps']:g}p", edge=f"{settings['edge_ps']:g}p",
                  resistances=[step["rd"] for step in steps], inputs=inputs,
                  held=held, ports=drive.ports, subckt=drive.subckt, steps=steps,
                  vectors=[f"v({node})" for node in nodes])
    run(deck, folder, name)

    return {(step["kohm"], step["port"]): waveforms(folder / step["raw"], nodes)
            for step in steps}


def waveforms(path, nodes):
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path} was not written")
    try:
        plot = read_raw(path)[0]
    except (SpiceError, ValueError, KeyError) as error:
        raise PlaybackError(f"{path}: {error}") from None
    names = ["time"] + [f"v({node})" for node in nodes]
    for name in names:
        if name not in plot:
            raise PlaybackError(f"{path}: no vector {name}")
        if not np.all(np.isfinite(plot[name])):
            raise PlaybackError(f"{path}: {name} is not finite")
    time = np.real(plot["time"])
    if len(time) < 3:
        raise PlaybackError(f"{path}: fewer than three time points")
    return {"time": time,
            "volts": {node: np.real(plot[f"v({node})"]) for node in nodes}}


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def crossing(time, sense, level):
    try:
        return _crossing(time, sense, level)
    except PinCapError as error:
        raise PlaybackError(str(error)) from None


def stage(time, volts, start, delta):
    """50% time after the step and 10 to 90% time of the driven port, in s."""
    if len(time) < 3 or len(time) != len(volts) or not np.all(np.isfinite(volts)):
        raise PlaybackError("driven port waveform is empty or not finite")
    rise = np.asarray(volts) - volts[0]
    low, middle, high = (crossing(time, rise, share * delta) for share in (0.1, 0.5, 0.9))
    return middle - start, high - low


def peak(volts):
    """Signed largest move of a held port away from its start, in V."""
    if len(volts) < 3 or not np.all(np.isfinite(volts)):
        raise PlaybackError("held port waveform is empty or not finite")
    move = np.asarray(volts) - volts[0]
    return float(move[np.argmax(np.abs(move))])


def measures(waves, inputs, settings=None):
    settings = settings or constants()
    start = (settings["lead_ps"] + settings["edge_ps"] / 2) * PICO
    results = {}
    for (kohm, port), wave in waves.items():
        volts = wave["volts"]
        middle, slew = stage(wave["time"], volts[port.lower()], start,
                             settings["delta_v"])
        peaks = {other: peak(volts[other.lower()]) for other in inputs if other != port}
        results[kohm, port] = {"t50_s": middle, "slew_s": slew, "peaks_v": peaks}
    return results


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def _finite(*values):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlaybackError(f"measure {value!r} is not a number")


def stage_comparison(kind, linear_s, transistor_s, bounds, **where):
    _finite(linear_s, transistor_s)
    bound = max(bounds["stage_pct"] / 100 * abs(transistor_s), bounds["stage_ps"] * PICO)
    error = linear_s - transistor_s
    return dict(where, kind=kind, unit="ps", linear=float(linear_s) / PICO,
                transistor=float(transistor_s) / PICO, error=float(error) / PICO,
                bound=float(bound) / PICO, passed=bool(abs(error) <= bound))


def peak_comparison(linear_v, transistor_v, delta, bounds, **where):
    _finite(linear_v, transistor_v, delta)
    bound = max(bounds["neighbour_peak_pct"] / 100 * abs(transistor_v),
                bounds["neighbour_peak_share"] * abs(delta))
    error = linear_v - transistor_v
    return dict(where, kind="peak", unit="mV", linear=linear_v * 1e3,
                transistor=transistor_v * 1e3, error=error * 1e3,
                bound=bound * 1e3, passed=bool(abs(error) <= bound))


def compare(linear, transistor, delta, bounds):
    if set(linear) != set(transistor):
        raise PlaybackError("linear and transistor runs differ in their steps")
    records = []
    for (kohm, port), found in linear.items():
        reference = transistor[kohm, port]
        where = {"rd_kohm": kohm, "driven": port}
        records.append(stage_comparison("t50", found["t50_s"], reference["t50_s"],
                                        bounds, port=port, **where))
        records.append(stage_comparison("slew", found["slew_s"], reference["slew_s"],
                                        bounds, port=port, **where))
        for other, value in found["peaks_v"].items():
            records.append(peak_comparison(value, reference["peaks_v"][other], delta,
                                           bounds, port=other, **where))
    return records


def worst(records):
    """The record of each kind with the largest error over its bound."""
    found = {}
    for record in records:
        ratio = abs(record["error"]) / record["bound"]
        current = found.get(record["kind"])
        if current is None or ratio > abs(current["error"]) / current["bound"]:
            found[record["kind"]] = record
    return found


def label(record):
    return f"{record['kind']}:{record['driven']}:{record['port']}:{record['rd_kohm']:g}k"


# ------------------------------------------------------------------------------
# Kit cell state
# ------------------------------------------------------------------------------
def _subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise PlaybackError(f"{path}: no subcircuit {name}")


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _state_levels(state, waves, vdd, share, title):
    for (kohm, port), wave in waves.items():
        for index in (0, -1):
            values = {node: float(volts[index]) for node, volts in wave["volts"].items()}
            try:
                check_levels(state, values, vdd, share)
            except StateError as error:
                raise PlaybackError(f"{title}, {port} stepped at {kohm:g} kOhm: "
                                    f"{error}") from None


def run_state(cell, corner_name, state_name, folder, settings=None, bounds=None):
    started = clock.time()
    settings = settings or constants()
    bounds = bounds or limits()
    folder = Path(folder)
    path = folder / "matrix.json"
    record, ports, levels, charge = read_matrix(path)
    for key, want in (("cell", cell), ("corner", corner_name), ("state", state_name)):
        if record.get(key) != want:
            raise PlaybackError(f"{path}: {key} {record.get(key)!r}, not {want}")

    # port roles
    state = find_state(cell, state_name)
    _, family = family_of(cell)
    supply, ground = rails(ports)
    inputs = [port for port in ports if port in input_pins(family)]
    others = [port for port in ports
              if port not in inputs and port not in (supply, ground)
              and port not in output_pins(family)]
    if others:
        raise PlaybackError(f"{cell}: ports {others} are neither rail, input nor output")
    if not inputs:
        raise PlaybackError(f"{cell}: no input among {ports}")

    # transistor netlist of the state
    netlist = folder / "cell.sp"
    nodeset = folder / "nodeset.inc"
    for needed in (netlist, nodeset):
        if not needed.is_file():
            raise PlaybackError(f"{needed} missing, the state must run first")
    if _subckt_ports(netlist, cell) != ports:
        raise PlaybackError(f"{netlist}: ports of {cell} differ from {path}")
    setting = corner(corner_name)
    vdd = setting["vdd"]
    watch = [node.lower() for node in expected_levels(state, vdd)
             if node.lower().startswith("x1.")]

    # linear netlist beside the matrix
    name = f"{cell}_{state_name}_linear"
    elements = linear_elements(ports, charge)
    write_linear(folder / LINEAR, name, ports, elements,
                 f"{path.name} ({cell} {state_name} {corner_name}, charge form)")
    capacitance_f = [float(charge[ports.index(port), ports.index(port)]) * 1e-15
                     for port in inputs]

    linear = Drive(title=f"linear {cell} {state_name} {corner_name}", subckt=name,
                   device=folder / LINEAR, ports=ports, levels=levels, inputs=inputs,
                   temp=setting["temp"])
    transistor = Drive(title=f"transistors {cell} {state_name} {corner_name}",
                       subckt=cell, device=netlist, ports=ports, levels=levels,
                       inputs=inputs, model=str(model_card(corner_name)),
                       nodeset=str(nodeset.resolve()), temp=setting["temp"],
                       watch=watch)

    # both runs
    runs = folder / "playback"
    before = _cpu()
    linear_waves = play(linear, runs, "linear", capacitance_f, settings)
    middle = _cpu()
    transistor_waves = play(transistor, runs, "transistor", capacitance_f, settings)
    after = _cpu()
    _state_levels(state, transistor_waves, vdd, method()["states"]["rail_share"],
                  transistor.title)

    records = compare(measures(linear_waves, inputs, settings),
                      measures(transistor_waves, inputs, settings),
                      settings["delta_v"], bounds)
    result = {
        "cell": cell, "corner": corner_name, "state": state_name,
        "delta_v": settings["delta_v"],
        "resistances_kohm": list(settings["resistances_kohm"]),
        "inputs": inputs, "linear_netlist": LINEAR,
        "negative_ff": [{"element": element, "ports": [first, second], "value_ff": value}
                        for element, first, second, value in elements if value < 0],
        "matrix_missed": record["matrix"].get("missed", []),
        "bounds": bounds,
        "comparisons": records,
        "worst": worst(records),
        "missed": [label(item) for item in records if not item["passed"]],
        "runs": {"linear": len(linear_waves), "transistor": len(transistor_waves)},
        "cpu_s": {"linear": round(middle - before, 2),
                  "transistor": round(after - middle, 2)},
        "run": {"wall_s": round(clock.time() - started, 2)},
    }
    write_json(folder / "playback.json", result)
    return result
