# ------------------------------------------------------------------------------
# sweep.py            Terminal matrix across frequency, and its poles
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np

from . import cells, matrix, spice, unseen
from .netlist import extract
from .state import write_json

FEMTO = 1e15


class SweepError(RuntimeError):
    pass


def constants():
    table = cells.method().get("sweep")
    if table is None:
        raise SweepError("method.toml has no [sweep] table")
    missing = [key for key in ("start_hz", "stop_hz", "points_per_decade") if key not in table]
    if missing:
        raise SweepError(f"method.toml [sweep] has no {', '.join(missing)}")
    return table


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _steps(device, own):
    command = (f"ac dec {int(own['points_per_decade'])} {float(own['start_hz']):.9g} "
               f"{float(own['stop_hz']):.9g}")
    steps = [{"params": [], "analyses": [matrix._op("s_base.raw", device)]}]
    for j in range(len(device.ports)):
        steps.append({"params": matrix._settings(device, ac=j),
                      "analyses": [{"command": command, "raw": f"s_{j}.raw",
                                    "vectors": ["all"]}]})
    return steps


def raw_files(device, own=None):
    """Raw files that run_sweep writes."""
    return matrix.deck_raw_files(_steps(device, own or constants()))


def run_sweep(device, folder, own=None, settings=None):
    """C (fF) of every element at every frequency, and the AC voltage of every
    node of the cell, one sweep per excited port."""
    own = own or constants()
    settings = settings or matrix.constants()
    count = len(device.ports)
    matrix._write_deck(device, "sweep", _steps(device, own), folder,
                       settings["charge_ramp_ps"], settings)
    matrix._dc(folder, "s_base.raw", device)

    frequency, columns, nodes = None, [], []
    for j in range(count):
        raw = f"s_{j}.raw"
        plot = matrix._plot(folder, raw)
        found = np.real(matrix._vector(plot, "frequency", raw))
        if frequency is None:
            frequency = found
        elif found.shape != frequency.shape or not np.allclose(found, frequency):
            raise SweepError(f"{raw}: frequencies differ from the first sweep")
        current = matrix._currents(plot, device, raw)
        columns.append((current.imag / (2 * math.pi * frequency) * FEMTO).T)
        nodes.append({name[2:-1]: np.asarray(values) for name, values in plot.items()
                      if name.startswith("v(x1.")})
    if frequency is None or frequency.size < 3:
        raise SweepError(f"{folder}: the sweep holds fewer than three frequencies")
    # c[f, i, j]: charge into port i per volt on port j
    c = np.stack(columns, axis=2)
    return frequency, c, nodes


# ------------------------------------------------------------------------------
# Poles
# ------------------------------------------------------------------------------
def midpoint_frequency(frequency, values, what):
    """Frequency at which values cross halfway between their ends, linear in
    log frequency between the two sweep points around it."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.size != values.size or frequency.size < 3:
        raise SweepError(f"{what}: {values.size} values on {frequency.size} frequencies")
    if not (np.all(np.isfinite(values)) and np.all(frequency > 0)):
        raise SweepError(f"{what}: holds a value that is not a number")
    middle = (values[0] + values[-1]) / 2
    sense = np.sign(values - middle)
    crossing = np.nonzero(sense[:-1] * sense[1:] <= 0)[0]
    if values[0] == values[-1] or crossing.size == 0:
        raise SweepError(f"{what}: no crossing of its midpoint in the sweep")
    k = crossing[0]
    share = (middle - values[k]) / (values[k + 1] - values[k])
    low, high = math.log10(frequency[k]), math.log10(frequency[k + 1])
    return 10 ** (low + share * (high - low))


def pole_node(frequency, voltages, what):
    """The node whose AC voltage moves furthest from the start to the end of
    the sweep, with its own midpoint frequency. The first of equals is taken."""
    best = None
    for name, values in voltages.items():
        magnitude = np.abs(np.asarray(values))
        change = float(abs(magnitude[0] - magnitude[-1]))
        if best is None or change > best[1]:
            best = (name, change, magnitude)
    if best is None or best[1] <= 0:
        raise SweepError(f"{what}: no node moves across the sweep")
    name, change, magnitude = best
    return {"node": name, "start": float(magnitude[0]), "end": float(magnitude[-1]),
            "change": change, "corner_hz": midpoint_frequency(frequency, magnitude, name)}


def element_pole(frequency, c, nodes, ports, row, col):
    """Corner frequency of element (row, col) and the node behind it."""
    if row not in ports or col not in ports:
        raise SweepError(f"C({row},{col}): ports are {', '.join(ports)}")
    i, j = ports.index(row), ports.index(col)
    values = c[:, i, j]
    what = f"C({row},{col})"
    return {"element": [row, col],
            "start_ff": float(values[0]), "end_ff": float(values[-1]),
            "corner_hz": midpoint_frequency(frequency, values, what),
            "pole": pole_node(frequency, nodes[j], f"{what}, port {col} driven")}


# ------------------------------------------------------------------------------
# One state
# ------------------------------------------------------------------------------
def output_voltages(folder, cell, corner_name, state_name):
    """Output levels of the state's own run, by lower-case port name."""
    path = Path(folder) / "result.json"
    try:
        result = unseen.read_result(path, cell, corner_name, state_name)
    except unseen.UnseenError as error:
        raise SweepError(str(error)) from None
    levels = result.get("output_levels_v")
    if not isinstance(levels, dict) or not levels or not all(
            isinstance(volts, (int, float)) and not isinstance(volts, bool)
            and math.isfinite(volts) for volts in levels.values()):
        raise SweepError(f"{path}: output_levels_v {levels!r} are not output voltages")
    return {pin.lower(): volts for pin, volts in levels.items()}


def run_state(cell, corner_name, state_name, folder, out, element=None):
    """Sweep one state whose matrix ran, and name the pole behind the element
    that its frequency check found worst, or the element given."""
    folder = Path(folder)
    path = folder / "matrix.json"
    if not path.is_file():
        raise SweepError(f"{path} missing; run the matrix of the state first")
    try:
        data = json.loads(path.read_text())
        solved = data["matrix"]
        frequency_check = solved["checks"]["frequency"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SweepError(f"{path}: garbled: {error}") from None
    if element is None:
        worst = frequency_check.get("worst") or {}
        if "row" not in worst or "col" not in worst:
            raise SweepError(f"{path}: the frequency check names no element")
        element = (worst["row"], worst["col"])

    state = cells.find_state(cell, state_name)
    voltages = output_voltages(folder, cell, corner_name, state_name)
    netlist = extract(cell, path=folder / "cell.sp")
    device = matrix.state_device(netlist, state, corner_name, folder, voltages)
    own = constants()
    frequency, c, nodes = run_sweep(device, folder / "sweep", own)
    found = element_pole(frequency, c, nodes, list(device.ports), *element)
    at = {f"{value:g}": float(np.interp(math.log10(value), np.log10(frequency),
                                         c[:, device.ports.index(element[0]),
                                           device.ports.index(element[1])]))
          for value in (1e8, 1e9)}
    record = {"cell": cell, "corner": corner_name, "state": state_name,
              "sweep": {key: own[key] for key in ("start_hz", "stop_hz",
                                                  "points_per_decade")},
              "frequency_check": frequency_check, "c_at_hz_ff": at, **found}
    write_json(out, record)
    spice.discard(folder / "sweep", raw_files(device, own))
    return record


def describe(record):
    row, col = record["element"]
    pole = record["pole"]
    return (f"C({row},{col}) goes from {record['start_ff'] * 1e3:+.1f} aF at "
            f"{record['sweep']['start_hz']:.0e} Hz to {record['end_ff'] * 1e3:+.1f} aF at "
            f"{record['sweep']['stop_hz']:.0e} Hz with its midpoint at "
            f"{record['corner_hz'] / 1e6:.0f} MHz; node {pole['node']} moves from "
            f"{pole['start']:.2f} to {pole['end']:.2f} of the driven port with its "
            f"midpoint at {pole['corner_hz'] / 1e6:.0f} MHz")


# ------------------------------------------------------------------------------
# Every state whose frequency check missed
# ------------------------------------------------------------------------------
def missed_states(runs, corners, cell_names):
    """(corner, cell, state) of every matrix.json under runs whose frequency
    check missed, in the order of the cells' states, and (corner, cell, state,
    error) of every one that did not solve and so has no frequency check."""
    found, unsolved = [], []
    for corner_name in corners:
        for cell in cell_names:
            for state in cells.states(cell):
                path = Path(runs) / corner_name / cell / state.name / "matrix.json"
                if not path.is_file():
                    continue
                try:
                    data = json.loads(path.read_text())
                    if "error" in data:
                        unsolved.append((corner_name, cell, state.name, str(data["error"])))
                        continue
                    check = data["matrix"]["checks"]["frequency"]
                    missed = not check["passed"]
                except (json.JSONDecodeError, KeyError, TypeError) as error:
                    raise SweepError(f"{path}: garbled: {error}") from None
                if missed:
                    found.append((corner_name, cell, state.name))
    return found, unsolved


REPORT_HEAD = """# Matrix sweep of the missed frequency checks

Generated by `make sweeps` (`atterm sweep-missed`), which sweeps each matrix
state whose 100 MHz and 1 GHz AC forms disagree from {start:.0e} Hz to
{stop:.0e} Hz at {points} points per decade. C is the element that the
frequency check found worst, with its value at the ends of the sweep and at
the two checked frequencies, and its midpoint frequency. The node is the
internal node whose AC voltage moves furthest across the sweep with the
column's port driven, given as a share of the driven port's voltage.

| corner | cell | state | C | 1 MHz (aF) | 100 MHz (aF) | 1 GHz (aF) | 10 GHz (aF) | midpoint (MHz) | node | node share | node midpoint (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|
"""


def report_line(record):
    row, col = record["element"]
    pole = record["pole"]
    at = record["c_at_hz_ff"]
    return (f"| {record['corner']} | {record['cell']} | {record['state']} | C({row},{col}) "
            f"| {record['start_ff'] * 1e3:+.1f} | {at['1e+08'] * 1e3:+.1f} "
            f"| {at['1e+09'] * 1e3:+.1f} | {record['end_ff'] * 1e3:+.1f} "
            f"| {record['corner_hz'] / 1e6:.0f} | {pole['node']} "
            f"| {pole['start']:.2f} to {pole['end']:.2f} | {pole['corner_hz'] / 1e6:.0f} |\n")


def run_missed(runs, corners, cell_names, out_folder, report):
    own = constants()
    records = []
    missed, unsolved = missed_states(runs, corners, cell_names)
    for corner_name, cell, state_name in missed:
        folder = Path(runs) / corner_name / cell / state_name
        out = Path(out_folder) / corner_name / cell / f"{state_name}.json"
        records.append(run_state(cell, corner_name, state_name, folder, out))
    text = REPORT_HEAD.format(start=own["start_hz"], stop=own["stop_hz"],
                              points=own["points_per_decade"])
    text += "".join(report_line(record) for record in records)
    if unsolved:
        text += ("\nThe following matrix states did not solve, so they have no "
                 "frequency check and are not swept.\n\n| corner | cell | state | error |\n"
                 "|---|---|---|---|\n")
        text += "".join(f"| {corner_name} | {cell} | {state} | {error.split(' (see ')[0]} |\n"
                        for corner_name, cell, state, error in unsolved)
    partial = Path(report).with_suffix(".partial")
    partial.write_text(text)
    partial.replace(report)
    return records


# ------------------------------------------------------------------------------
# Nodes held at their DC voltage
# ------------------------------------------------------------------------------
def held_device(device, voltages):
    """The device with each named internal node held at its DC voltage by a
    source to ground, so that it stays at its operating point in the AC form."""
    lines = device.text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise SweepError(f"{device.name}: no .ends in its subcircuit")
    names = {word.lower() for line in lines[:ends[-1]] for word in line.split()[1:]}
    sources = []
    for number, (node, volts) in enumerate(sorted(voltages.items())):
        if node.lower() not in names:
            raise SweepError(f"{device.name}: no node {node} to hold")
        sources.append(f"Vatterm_hold_{number} {node} 0 DC {float(volts):.9g}")
    text = "\n".join(lines[:ends[-1]] + sources + lines[ends[-1]:]) + "\n"
    return matrix.Device(**{**device.__dict__, "text": text, "complete": False})


def element_spread(low, high, ports, row, col):
    """Value, asymmetry and frequency difference (fF) of one element of two AC
    matrices (fF)."""
    if row not in ports or col not in ports:
        raise SweepError(f"C({row},{col}): ports are {', '.join(ports)}")
    i, j = ports.index(row), ports.index(col)
    return {"value_ff": float(low[i][j]),
            "asymmetry_ff": float(abs(low[i][j] - low[j][i])),
            "frequency_ff": float(abs(low[i][j] - high[i][j]))}


# A node of a port's own net takes the element with it when held, which says
# nothing of where the difference sits. Such holds are left out of the ranking.
KEPT_SHARE = 0.5


def rank_holds(base, holds, measure):
    """Held nodes that keep at least KEPT_SHARE of the element, ordered by how
    far holding each brings the measure below its value with none held,
    largest first; equals keep their order."""
    if measure not in base or "value_ff" not in base:
        raise SweepError(f"no measure {measure}; measures are {', '.join(sorted(base))}")
    drops = []
    for node, values in holds.items():
        if measure not in values or "value_ff" not in values:
            raise SweepError(f"{node}: no {measure}")
        if abs(values["value_ff"]) >= KEPT_SHARE * abs(base["value_ff"]):
            drops.append((base[measure] - values[measure], node))
    return [node for _, node in sorted(drops, key=lambda item: -item[0])]


def hold_folders(nodes):
    """Folder of the AC form with no node held, then of each node held."""
    return ["none"] + [f"held_{node}" for node in nodes]


def hold_scan(device, folder, nodes, node_volts, element, settings=None):
    """The AC form of the element with no node held, then with each node held
    alone."""
    settings = settings or matrix.constants()
    ports = list(device.ports)

    def spread(held, name):
        forms = matrix.ac_form(held, Path(folder) / name, settings)
        low, high = (value * 1e15 for value in forms["c"][:2])
        return element_spread(low.tolist(), high.tolist(), ports, *element)

    folders = hold_folders(nodes)
    base = spread(device, folders[0])
    holds = {}
    for node, name in zip(nodes, folders[1:]):
        key = node.lower()
        if key not in node_volts:
            raise SweepError(f"{node}: no DC voltage in the state's nodesets")
        holds[node] = spread(held_device(device, {node: node_volts[key]}), name)
    return base, holds


def nodeset_volts(path):
    """Node (without the instance prefix x1.) to volts, from nodeset lines."""
    volts = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(".nodeset"):
            continue
        try:
            name, value = line.split("v(", 1)[1].split(")=")
            volts[name.removeprefix("x1.").lower()] = float(value)
        except (IndexError, ValueError):
            raise SweepError(f"{path}: garbled line {line!r}") from None
    if not volts:
        raise SweepError(f"{path}: no nodeset lines")
    return volts


def run_hold_scan(cell, corner_name, state_name, folder, element, out, nodes=None):
    """Hold each transistor terminal node of the state in turn and rank them by
    how much of the element's asymmetry and frequency difference they carry."""
    folder = Path(folder)
    state = cells.find_state(cell, state_name)
    voltages = output_voltages(folder, cell, corner_name, state_name)
    netlist = extract(cell, path=folder / "cell.sp")
    device = matrix.state_device(netlist, state, corner_name, folder, voltages)
    node_volts = nodeset_volts(folder / "nodeset.inc")
    if nodes is None:
        words = {word for line in netlist.text.splitlines() for word in line.split()[1:]}
        nodes = sorted(word for word in words
                       if word.startswith("N_M") and word[-2:] in ("_d", "_s", "_g"))
    base, holds = hold_scan(device, folder / "holds", nodes, node_volts, element)
    record = {"cell": cell, "corner": corner_name, "state": state_name,
              "element": list(element), "none_held": base, "held": holds,
              "by_asymmetry": rank_holds(base, holds, "asymmetry_ff"),
              "by_frequency": rank_holds(base, holds, "frequency_ff")}
    write_json(out, record)
    names = matrix.form_raw_files(device, "ac")
    for name in hold_folders(nodes):
        spice.discard(folder / "holds" / name, names)
    return record
