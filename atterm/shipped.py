# ------------------------------------------------------------------------------
# shipped.py          Reading the kit's shipped Liberty
# ------------------------------------------------------------------------------
import hashlib
import json
import os
import re
from functools import lru_cache
from pathlib import Path

from .corners import corner
from .netlist import FLAVOURS, flavour

# header attributes carried into the written library
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit",
    "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature",
    "nom_voltage", "default_operating_conditions",
)


class ShippedError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise ShippedError("FLOW_HOME is not set")
    return Path(home)


def library_path(cell_or_flavour, corner_name):
    suffix = cell_or_flavour if cell_or_flavour in FLAVOURS else flavour(cell_or_flavour)
    threshold = FLAVOURS[suffix][1]
    lib = corner(corner_name)["lib"]
    return (flow_home() / "platforms/asap7/lib/NLDM" /
            f"asap7sc7p5t_SEQ_{threshold}_{lib}_nldm_220123.lib")


def parse_liberty(text):
    # the parser pulls in sympy, 0.6 s a process, so it is imported only
    # where a library is parsed
    from liberty.parser import parse_liberty as parse
    return parse(text)


def read_liberty(path, error=ShippedError, what="shipped Liberty"):
    """A parsed Liberty file; a missing or unparsable one raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as problem:
        # the parser names the line and column where it stopped
        raise error(f"{path}: cannot parse: {problem}") from problem


UNIT_FF = {"ff": 1.0, "pf": 1e3}


def load_unit_ff(library, error=ShippedError, where="library"):
    """Size in fF of the capacitive_load_unit of a parsed library."""
    unit = library["capacitive_load_unit"]
    if unit is None or len(unit) != 2:
        raise error(f"{where}: no capacitive_load_unit")
    name = str(unit[1]).strip('"').lower()
    if name not in UNIT_FF:
        raise error(f"{where}: capacitive_load_unit {name!r} is not one of "
                    f"{', '.join(UNIT_FF)}")
    return float(unit[0]) * UNIT_FF[name]


@lru_cache(maxsize=16)
def load(path):
    return read_liberty(path)


# ------------------------------------------------------------------------------
# Header and one cell
# ------------------------------------------------------------------------------
# A whole SEQ library takes 2 to 4 s to parse, and every state target needs only
# the header and its own cell, so those are cut from the text and parsed alone.
CELL_OPENING = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.MULTILINE)


@lru_cache(maxsize=16)
def _cut(path):
    """Text, header end and {cell: start} of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise ShippedError(f"shipped Liberty missing: {path}")
    text = path.read_text()
    openings = {match.group(1): match for match in CELL_OPENING.finditer(text)}
    if not openings:
        raise ShippedError(f"{path}: no cell group")
    return text, min(match.start() for match in openings.values()), openings


def _group(path, text, match):
    """The text of one cell group, from its opening to its closing brace."""
    depth = 0
    for end in range(match.end() - 1, len(text)):
        if text[end] == "{":
            depth += 1
        elif text[end] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():end + 1]
    raise ShippedError(f"{path}: cell group {match.group(1)} is not closed")


@lru_cache(maxsize=64)
def load_part(path, cell=None):
    """The library with its header and, where named, that one cell group."""
    text, header_end, openings = _cut(path)
    if cell is not None and cell not in openings:
        raise ShippedError(f"{cell} not in {path}")
    part = text[:header_end] + (_group(path, text, openings[cell]) if cell else "") + "\n}\n"
    try:
        return parse_liberty(part)
    except Exception as problem:
        if cell is None:
            raise ShippedError(f"{path}: cannot parse its header: {problem}") from problem
        raise ShippedError(f"{path}: cannot parse cell {cell}: {problem}") from problem


def _value(attribute):
    text = str(attribute)
    return text.strip('"')


def header(cell_or_flavour, corner_name):
    if cell_or_flavour in FLAVOURS:
        return _read_header(cell_or_flavour, corner_name)
    found = dict(cell_facts(cell_or_flavour, corner_name)["header"])
    found["capacitive_load_unit"] = tuple(found["capacitive_load_unit"])
    return found


def _read_header(cell_or_flavour, corner_name):
    lib = load_part(library_path(cell_or_flavour, corner_name))
    found = {}
    for name in HEADER_ATTRIBUTES:
        if lib[name] is None:
            raise ShippedError(f"shipped header has no {name}")
        found[name] = _value(lib[name])
    unit = lib["capacitive_load_unit"]
    found["capacitive_load_unit"] = (float(unit[0]), str(unit[1]))
    found["voltage_map"] = {}
    for attribute in lib.attributes:
        if attribute.name == "voltage_map":
            net, volts = attribute.value
            found["voltage_map"][str(net)] = float(volts)
    conditions = lib.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise ShippedError("shipped header needs exactly one operating_conditions group")
    found["operating_conditions"] = {
        "name": str(conditions[0].args[0]),
        "process": float(conditions[0]["process"]),
        "temperature": float(conditions[0]["temperature"]),
        "voltage": float(conditions[0]["voltage"]),
    }
    return found


def _indices(group, name):
    if group[name] is None:
        return None
    return [float(x) for x in group.get_array(name).ravel()]


def cell_group(cell, corner_name):
    lib = load_part(library_path(cell, corner_name), cell)
    found = lib.get_groups("cell", cell)
    if not found:
        raise ShippedError(f"{cell} not in {library_path(cell, corner_name)}")
    return found[0]


def input_slews(cell, corner_name):
    return list(cell_facts(cell, corner_name)["input_slews"])


def least_output_load(cell, corner_name):
    return cell_facts(cell, corner_name)["least_output_load"]


def area(cell, corner_name):
    return cell_facts(cell, corner_name)["area"]


def _read_input_slews(cell, corner_name):
    """index_1 of the input pins' timing tables; one index is expected."""
    seen = set()
    for pin in cell_group(cell, corner_name).get_groups("pin"):
        if str(pin["direction"]) != "input":
            continue
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                index = _indices(table, "index_1")
                if index:
                    seen.add(tuple(index))
    if len(seen) != 1:
        raise ShippedError(f"{cell}: input tables carry {len(seen)} slew indices")
    return list(seen.pop())


def _read_least_output_load(cell, corner_name):
    loads = []
    for pin in cell_group(cell, corner_name).get_groups("pin"):
        if str(pin["direction"]) != "output":
            continue
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                index = _indices(table, "index_2")
                if index and table.group_name in ("cell_rise", "cell_fall",
                                                  "rise_transition", "fall_transition"):
                    loads.append(min(index))
    if not loads:
        raise ShippedError(f"{cell}: no output table with a load index")
    return min(loads)


def _read_area(cell, corner_name):
    return float(cell_group(cell, corner_name)["area"])


# ------------------------------------------------------------------------------
# State group and functions of one cell
# ------------------------------------------------------------------------------
STATE_GROUPS     = ("ff", "latch", "statetable")
GROUP_ATTRIBUTES = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                    "clear_preset_var1", "clear_preset_var2")
GATE_PINS        = ("clock_gate_clock_pin", "clock_gate_enable_pin",
                    "clock_gate_test_pin", "clock_gate_out_pin")
TABLE_LEVELS     = {"inputs": "LH-", "current": "LH-", "next": "LHN-X"}


def statetable_rows(text, inputs, variables, where="statetable"):
    """Rows of a statetable as (inputs, current, next) tuples of level
    letters; a row of the wrong width or with another letter fails."""
    rows = []
    body = re.sub(r"\\\s*", " ", text)
    for number, row in enumerate(body.split(","), 1):
        parts = [part.split() for part in row.split(":")]
        widths = (len(inputs), len(variables), len(variables))
        if len(parts) != 3 or tuple(len(part) for part in parts) != widths:
            raise ShippedError(f"{where}: statetable row {number} {row.strip()!r} is not "
                               f"{len(inputs)} inputs : {len(variables)} : {len(variables)}")
        for part, kind in zip(parts, TABLE_LEVELS):
            wrong = [level for level in part if level not in TABLE_LEVELS[kind]]
            if wrong:
                raise ShippedError(f"{where}: statetable row {number} holds {wrong[0]!r} "
                                   f"among its {kind}")
        rows.append(tuple(tuple(part) for part in parts))
    return rows


def _true(group, name):
    return group[name] is not None and _value(group[name]) == "true"


def functions(cell, corner_name):
    """State group, pin directions, functions and clock attributes of a
    shipped cell, as text."""
    group = cell_group(cell, corner_name)
    where = f"{library_path(cell, corner_name)}: {cell}"
    found = [child for child in group.groups if child.group_name in STATE_GROUPS]
    if len(found) != 1:
        raise ShippedError(f"{where}: {len(found)} state groups, one expected")
    state = found[0]
    facts = {"group": state.group_name, "attributes": {}, "pins": {}, "functions": {},
             "clocks": [], "gate_pins": {}, "gating": None}

    # ff and latch name their variables, a statetable its inputs too
    if state.group_name == "statetable":
        inputs, variables = (_value(argument).split() for argument in state.args)
        if state["table"] is None:
            raise ShippedError(f"{where}: statetable without a table")
        facts["inputs"] = inputs
        facts["table"] = statetable_rows(_value(state["table"]), inputs, variables, where)
    else:
        variables = [_value(argument) for argument in state.args]
        for name in GROUP_ATTRIBUTES:
            if state[name] is not None:
                facts["attributes"][name] = _value(state[name])
    facts["variables"] = variables

    for pin in group.get_groups("pin"):
        name = _value(pin.args[0])
        facts["pins"][name] = _value(pin["direction"])
        for key in ("function", "state_function"):
            if pin[key] is not None:
                facts["functions"][name] = _value(pin[key])
        if _true(pin, "clock"):
            facts["clocks"].append(name)
        for key in GATE_PINS:
            if _true(pin, key):
                facts["gate_pins"][name] = key
    if group["clock_gating_integrated_cell"] is not None:
        facts["gating"] = _value(group["clock_gating_integrated_cell"])
    return facts


# ------------------------------------------------------------------------------
# Facts of a cell kept beside the build
# ------------------------------------------------------------------------------
# Every state target needs the same four facts of its cell, so they are kept
# as JSON and the parser is not loaded again. A file holds the library's path,
# size and time and a digest of this code, and one that no longer matches them
# is written anew.
CODE = hashlib.sha256(Path(__file__).read_bytes()).hexdigest()


def facts_folder():
    return Path(os.environ.get("ATTERM_SHIPPED_CACHE", "build/shipped"))


def _key(path):
    stat = Path(path).stat()
    return {"library": str(path), "size": stat.st_size, "mtime_ns": stat.st_mtime_ns,
            "code": CODE}


@lru_cache(maxsize=64)
def cell_facts(cell, corner_name):
    path = library_path(cell, corner_name)
    if not path.is_file():
        raise ShippedError(f"shipped Liberty missing: {path}")
    cache = facts_folder() / corner_name / f"{cell}.json"
    key = _key(path)
    if cache.is_file():
        try:
            data = json.loads(cache.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ShippedError(f"{cache}: garbled facts: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("facts"), dict):
            raise ShippedError(f"{cache}: garbled facts: no facts table")
        if data.get("key") == key:
            return data["facts"]
    facts = {"header": _read_header(cell, corner_name),
             "input_slews": _read_input_slews(cell, corner_name),
             "least_output_load": _read_least_output_load(cell, corner_name),
             "area": _read_area(cell, corner_name)}
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(f".{cache.name}.{os.getpid()}.part")
    partial.write_text(json.dumps({"key": key, "facts": facts}, indent=1) + "\n")
    os.replace(partial, cache)
    return facts


def pin_capacitances(cell, corner_name):
    found = {}
    for pin in cell_group(cell, corner_name).get_groups("pin"):
        if str(pin["direction"]) != "input":
            continue
        entry = {}
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin[name] is not None:
                entry[name] = float(pin[name])
        for name in ("rise_capacitance_range", "fall_capacitance_range"):
            for attribute in pin.attributes:
                if attribute.name == name:
                    entry[name] = tuple(float(x) for x in attribute.value)
        found[str(pin.args[0])] = entry
    return found


def convention_breaks(capacitances, tolerance=1e-6):
    """Pins whose shipped values break the convention that capacitance is the
    larger of rise and fall, and each of those the greatest of its range."""
    breaks = []
    for pin, entry in sorted(capacitances.items()):
        missing = [name for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                                     "rise_capacitance_range", "fall_capacitance_range")
                   if name not in entry]
        if missing:
            breaks.append(f"{pin}: no {', '.join(missing)}")
            continue
        larger = max(entry["rise_capacitance"], entry["fall_capacitance"])
        if abs(entry["capacitance"] - larger) > tolerance * larger:
            breaks.append(f"{pin}: capacitance {entry['capacitance']:g} is not the larger "
                          f"of rise and fall ({larger:g})")
        for edge in ("rise", "fall"):
            least, greatest = entry[f"{edge}_capacitance_range"]
            value = entry[f"{edge}_capacitance"]
            if least > greatest:
                breaks.append(f"{pin}: {edge} range ({least:g}, {greatest:g}) runs backwards")
            elif abs(value - greatest) > tolerance * greatest:
                breaks.append(f"{pin}: {edge}_capacitance {value:g} is not the greatest "
                              f"of its range ({greatest:g})")
    return breaks
