# ------------------------------------------------------------------------------
# cells.py            Families, static states and the state preamble
# ------------------------------------------------------------------------------
import json
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from . import logic
from .spice import read_raw, run

HERE = Path(__file__).parent
DECKS = Environment(loader=FileSystemLoader(HERE / "decks"),
                    undefined=StrictUndefined, keep_trailing_newline=True)
FAMILY = re.compile(r"^(?P<family>[A-Z_]+?)x\d")


# pin classes of the findings and the gates, by role in families.toml
PIN_CLASSES = {
    "clock":       "clock",
    "data":        "data",
    "scan_enable": "scan enable",
    "scan_in":     "scan in",
    "enable":      "clock-gate enable",
    "test":        "clock-gate test",
    "async_set":   "asynchronous set and reset",
    "async_reset": "asynchronous set and reset",
}


class StateError(RuntimeError):
    pass


def load_toml(name):
    with open(HERE / name, "rb") as handle:
        return tomllib.load(handle)


def method():
    return load_toml("method.toml")


def write_section(name, out):
    """Write one table of method.toml as JSON, and leave the file untouched
    where its text would not change, so that make reruns only the targets
    that read a changed table."""
    table = method().get(name)
    if not isinstance(table, dict):
        raise StateError(f"method.toml has no [{name}] table")
    text = json.dumps(table, indent=1, sort_keys=True) + "\n"
    out = Path(out)
    if out.is_file() and out.read_text() == text:
        return False
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    return True


def families():
    return load_toml("families.toml")


def family_of(cell):
    match = FAMILY.match(cell)
    table = families()
    if not match or match.group("family") not in table:
        raise StateError(f"{cell}: no family in families.toml matches")
    name = match.group("family")
    return name, table[name]


@dataclass
class State:
    cell: str
    levels: dict            # input pin -> 0 or 1
    variables: dict         # state variable -> 0 or 1
    outputs: dict = field(default_factory=dict)

    @property
    def name(self):
        parts = [f"{pin}{value}" for pin, value in self.levels.items()]
        first = next(iter(self.variables))
        parts.append(f"{first}{self.variables[first]}")
        return "_".join(parts)


def input_pins(family):
    return [pin for pin, role in family["pins"].items() if role != "output"]


def output_pins(family):
    return [pin for pin, role in family["pins"].items() if role == "output"]


def _variables(family, bit):
    first, second = family["variables"]
    return {first: bit, second: 1 - bit}


def _outputs(family, variables, levels):
    values = dict(levels, **variables)
    return {pin: logic.evaluate(text, values)
            for pin, text in family["functions"].items()}


def _forced(family, levels):
    """Variables set by asserted asynchronous pins, or None where none is asserted."""
    clear = "clear" in family and logic.evaluate(family["clear"], levels)
    preset = "preset" in family and logic.evaluate(family["preset"], levels)
    if clear and preset:
        first, second = family["variables"]
        values = {}
        for variable, key in ((first, "clear_preset_var1"), (second, "clear_preset_var2")):
            level = family.get(key)
            if level not in ("L", "H"):
                raise StateError(f"{key} = {level} is not a static level")
            values[variable] = 1 if level == "H" else 0
        return values
    if clear:
        return _variables(family, 0)
    if preset:
        return _variables(family, 1)
    return None


def states(cell):
    """Every static state of the cell, in a fixed order."""
    _, family = family_of(cell)
    if family["group"] not in ("ff", "latch"):
        raise StateError(f"{cell}: state group {family['group']} is not handled")
    pins = input_pins(family)
    found = []
    for combo in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, combo))
        forced = _forced(family, levels)
        if forced is not None:
            choices = [forced]
        elif family["group"] == "latch" and logic.evaluate(family["enable"], levels):
            choices = [_variables(family, logic.evaluate(family["data_in"], levels))]
        else:
            choices = [_variables(family, 0), _variables(family, 1)]
        for variables in choices:
            found.append(State(cell, levels, variables,
                               _outputs(family, variables, levels)))
    return found


def after_edge(state, pin):
    """The state that the Liberty function gives once the pin has moved."""
    _, family = family_of(state.cell)
    before = dict(state.levels)
    levels = dict(before, **{pin: 1 - before[pin]})
    variables = dict(state.variables)
    forced = _forced(family, levels)
    if forced is not None:
        variables = forced
    elif family["group"] == "ff":
        clock = family["clocked_on"]
        if not logic.evaluate(clock, before) and logic.evaluate(clock, levels):
            variables = _variables(family, logic.evaluate(family["next_state"], before))
        elif _forced(family, before) is not None:
            # releasing a clear or preset leaves the bit it forced
            variables = _variables(family, state.variables[family["variables"][0]])
    elif logic.evaluate(family["enable"], levels):
        variables = _variables(family, logic.evaluate(family["data_in"], levels))
    return State(state.cell, levels, variables, _outputs(family, variables, levels))


def output_switches(state, pin):
    return after_edge(state, pin).outputs != state.outputs


def asynchronous_pins(family):
    return [pin for pin, role in family["pins"].items()
            if role in ("async_set", "async_reset")]


def find_state(cell, name):
    for state in states(cell):
        if state.name == name:
            return state
    raise StateError(f"{cell} has no static state {name}")


# ------------------------------------------------------------------------------
# Preamble schedule
# ------------------------------------------------------------------------------
def _nearest(candidates, levels):
    return min(candidates,
               key=lambda combo: sum(combo[pin] != levels[pin] for pin in levels))


def _clock_pin(family):
    expression = family["clocked_on"] if family["group"] == "ff" else family["enable"]
    pins = logic.names(expression)
    if len(pins) != 1:
        raise StateError(f"clock expression '{expression}' needs exactly one pin")
    return pins[0], expression


def schedule(state, constants=None):
    """Input moves of the preamble as {pin: [(time_ps, level), ...]}."""
    constants = constants or method()["states"]
    _, family = family_of(state.cell)
    pins = input_pins(family)
    clock, expression = _clock_pin(family)
    others = [pin for pin in pins if pin != clock]
    bit = state.variables[family["variables"][0]]
    active = {level: logic.evaluate(expression, {clock: level}) for level in (0, 1)}
    open_level = 1 if active[1] else 0
    edge = constants["edge_ps"]
    hold = constants["hold_margin_ps"]

    # asserted asynchronous pins write the bit themselves
    if _forced(family, state.levels) is not None:
        moves = {pin: [(0.0, state.levels[pin])] for pin in pins}
        settle = constants["settle_steps"] * constants["settle_step_ps"]
        return moves, edge + settle

    # data that writes the wanted bit, with asynchronous pins left deasserted
    function = family["next_state"] if family["group"] == "ff" else family["data_in"]
    writers = []
    held = asynchronous_pins(family)
    free = [pin for pin in others if pin not in held]
    for combo in itertools.product((0, 1), repeat=len(free)):
        values = dict(zip(free, combo), **{pin: state.levels[pin] for pin in held})
        if logic.evaluate(function, dict(values, **{clock: open_level})) == bit:
            writers.append(values)
    if not writers:
        raise StateError(f"{state.cell} {state.name}: no input writes the bit")
    data = _nearest(writers, {pin: state.levels[pin] for pin in others})

    moves = {pin: [(0.0, data[pin])] for pin in others}
    first = 4 * edge
    if family["group"] == "ff":
        # capturing edge, and it is the last clock move where the state
        # rests at the capturing level
        moves[clock] = [(0.0, 1 - open_level), (first, open_level)]
        last = first
        if state.levels[clock] != open_level:
            last = first + constants["write_ps"]
            moves[clock].append((last, 1 - open_level))
    else:
        if state.levels[clock] == open_level:
            data = {pin: state.levels[pin] for pin in others}
            moves = {pin: [(0.0, data[pin])] for pin in others}
            moves[clock] = [(0.0, open_level)]
            last = 0.0
        else:
            last = first + constants["write_ps"]
            moves[clock] = [(0.0, open_level), (last, 1 - open_level)]
    release = last + edge + hold
    for pin in others:
        if state.levels[pin] != moves[pin][-1][1]:
            moves[pin].append((release, state.levels[pin]))
    settle = constants["settle_steps"] * constants["settle_step_ps"]
    stop = release + edge + settle
    return moves, stop


def pwl(moves, vdd, edge_ps, power_ps=0.0):
    """PWL points of the moves, after a power-up ramp of power_ps from 0 V."""
    points = []
    offset = 2 * power_ps
    for time, level in moves:
        volts = level * vdd
        if points:
            points.append(f"{time + offset:g}p {points[-1].split()[1]}")
            points.append(f"{time + offset + edge_ps:g}p {volts:g}")
        elif power_ps:
            points += ["0 0", f"{power_ps:g}p {volts:g}"]
        else:
            points.append(f"0 {volts:g}")
    return " ".join(points)


# ------------------------------------------------------------------------------
# Run folder pieces shared by every deck of a state
# ------------------------------------------------------------------------------
def render(template, **values):
    values.setdefault("max_points", method()["spice"]["max_points"])
    return DECKS.get_template(template).render(**values)


def initial_lines(voltages, nodes):
    """.ic lines that hold the given nodes at their preamble voltages."""
    lines = []
    for name in nodes:
        if name not in voltages:
            raise StateError(f"node {name} not in the preamble results")
        lines.append(f".ic v({name})={voltages[name]:.6g}")
    return "\n".join(lines) + "\n"


def write_start(folder, netlist, state, voltages, vdd, storage=True):
    """The nodesets and initial conditions that every deck of a state includes."""
    # The operating point of a transient holds the outputs and storage nodes
    # at their preamble voltages, and nodesets lead the other nodes to their
    # static values. From nodesets alone, SDFHx2_ASAP7_75t_L at ss settled on
    # the metastable point of its latch (QN at 0.34 V).
    folder = Path(folder)
    ports = [port.lower() for port in netlist.ports]
    (folder / "nodeset.inc").write_text(nodeset_lines(voltages, ports))
    held = [node.lower() for node in expected_levels(state, vdd, storage)]
    (folder / "ic.inc").write_text(initial_lines(voltages, held))


def nodeset_lines(voltages, ports):
    lines = []
    for name, volts in voltages.items():
        if "#" in name or name in ports:
            continue
        lines.append(f".nodeset v({name})={volts:.6g}")
    return "\n".join(lines) + "\n"


def final_voltages(raw_path, check_steps, tolerance):
    plot = read_raw(raw_path)[0]
    time = plot["time"]
    voltages = {}
    unsettled = []
    for name, values in plot.items():
        if not name.startswith("v("):
            continue
        node = name[2:-1]
        tail = values[np.searchsorted(time, time[-1] - check_steps * 1e-12):]
        if np.ptp(tail) > tolerance and "#" not in node:
            unsettled.append((node, float(np.ptp(tail))))
        voltages[node] = float(values[-1])
    if unsettled:
        node, move = max(unsettled, key=lambda item: item[1])
        raise StateError(f"{raw_path}: {len(unsettled)} nodes not settled, worst {node} "
                         f"moved {move * 1e3:.2f} mV")
    return voltages


def storage_nodes(cell):
    """The cell's storage nodes from atterm/storage.toml, each with the state
    variable that it carries (a leading ! for the inverted sense)."""
    table = load_toml("storage.toml")
    if cell not in table:
        raise StateError(f"{cell}: no storage nodes in atterm/storage.toml, "
                         f"which python -m atterm.storage writes")
    return table[cell]


def expected_levels(state, vdd, storage=True):
    """Outputs and, unless storage is off, the storage nodes of the kit
    netlist, each at the level that the state gives it."""
    expected = {pin: value * vdd for pin, value in state.outputs.items()}
    nodes = storage_nodes(state.cell) if storage else {}
    for node, variable in nodes.items():
        inverted = variable.startswith("!")
        name = variable.lstrip("!")
        if name not in state.variables:
            raise StateError(f"{state.cell}: storage node {node} carries {variable}, "
                             f"not a variable of the family")
        value = state.variables[name]
        expected[f"x1.{node.lower()}"] = (1 - value if inverted else value) * vdd
    return expected


def check_levels(state, voltages, vdd, share, storage=True):
    for node, want in expected_levels(state, vdd, storage).items():
        key = node.lower()
        if key not in voltages:
            raise StateError(f"{state.cell} {state.name}: node {node} not in results")
        if abs(voltages[key] - want) > share * vdd:
            raise StateError(f"{state.cell} {state.name}: {node} at "
                             f"{voltages[key]:.3f} V, state wants {want:.2f} V")


# ------------------------------------------------------------------------------
# Preamble run
# ------------------------------------------------------------------------------
PREAMBLE_RAW = "preamble.raw"
VOLTAGES     = "voltages.json"


def rails(ports):
    supply = [port for port in ports if port.upper() == "VDD"]
    ground = [port for port in ports if port.upper() == "VSS"]
    if len(supply) != 1 or len(ground) != 1:
        raise StateError(f"ports {ports} need one VDD and one VSS")
    return supply[0], ground[0]


def signal_ports(netlist, family):
    """Rails of the netlist, after its other ports are found to be exactly
    the family's pins. Decks join pins by name, because the netlists do not
    share one port order (ICGx3 lists ENA SE CLK, ICGx4DC lists CLK ENA SE)."""
    supply, ground = rails(netlist.ports)
    signals = [port for port in netlist.ports if port not in (supply, ground)]
    if sorted(signals) != sorted(family["pins"]):
        raise StateError(f"{netlist.name}: netlist pins {signals} are not the "
                         f"family's {list(family['pins'])}")
    return supply, ground


def preamble_deck(netlist, state, corner_name, load_ff):
    """Deck text of the state's preamble."""
    from .corners import corner, model_card

    constants = method()["states"]
    setting = corner(corner_name)
    vdd = setting["vdd"]
    _, family = family_of(state.cell)
    supply, ground = signal_ports(netlist, family)
    moves, stop = schedule(state, constants)
    # Rails and inputs ramp up from 0 V. The operating point of the powered
    # cell does not always converge from scratch (DLLx2_ASAP7_75t_R), and the
    # unpowered one always does; the bit is written after the power-up.
    power = constants["power_up_ps"]
    stop += 2 * power
    sources = [{"port": ground, "value": "0"},
               {"port": supply, "value": f"PWL(0 0 {power:g}p {vdd:g})"}]
    for pin, pin_moves in moves.items():
        sources.append({"port": pin,
                        "value": f"PWL({pwl(pin_moves, vdd, constants['edge_ps'], power)})"})
    loads = [{"port": pin, "farads": f"{load_ff:g}f"} for pin in state.outputs]
    deck = render("preamble.sp", cell=state.cell, state=state.name,
                  corner=corner_name, model=model_card(corner_name),
                  temp=setting["temp"], sources=sources, loads=loads,
                  ports=netlist.ports, step=f"{constants['settle_step_ps']:g}p",
                  stop=f"{stop:g}p", options=method()["spice"]["options"])
    return deck


def run_preamble(netlist, state, corner_name, folder, load_ff, storage=True):
    from .corners import corner
    from .state import write_json

    constants = method()["states"]
    vdd = corner(corner_name)["vdd"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(netlist.text)
    run(preamble_deck(netlist, state, corner_name, load_ff), folder, "preamble")
    voltages = final_voltages(folder / PREAMBLE_RAW,
                              constants["settle_check_steps"],
                              constants["settle_tol_v"])
    check_levels(state, voltages, vdd, constants["rail_share"], storage)
    write_json(folder / VOLTAGES, voltages)
    return voltages


def state_voltages(folder):
    """Final node voltages of the state's own preamble, from its folder."""
    path = Path(folder) / VOLTAGES
    if not path.is_file():
        raise StateError(f"preamble voltages missing: {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StateError(f"{path}: garbled preamble voltages: {error}") from None
    if not isinstance(data, dict) or not data:
        raise StateError(f"{path}: garbled preamble voltages: not a table of nodes")
    for node, volts in data.items():
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) \
                or not math.isfinite(volts):
            raise StateError(f"{path}: garbled preamble voltages: {node} at {volts!r}")
    return data


# ------------------------------------------------------------------------------
# States in which a pin reaches a storage node
# ------------------------------------------------------------------------------
def sensitized_states(cell, pin):
    """Names of the static states whose input levels let an edge on the pin
    reach a storage node, by the family's sensitized table."""
    _, family = family_of(cell)
    table = family.get("sensitized")
    if table is None:
        raise StateError(f"{cell}: families.toml gives no sensitized table")
    if pin not in table:
        raise StateError(f"{cell}: pin {pin} has no sensitized condition")
    return [state.name for state in states(cell)
            if logic.evaluate(table[pin], state.levels)]
