# ------------------------------------------------------------------------------
# liberty.py          Liberty of the measured cells and libraries
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path


from . import cells, pincap, shipped
from .corners import corner
from .netlist import FLAVOURS, extract

INDENT = "  "
RULE = "-" * 76
RECEIVER_TEMPLATE = "receiver_capacitance_slew"
RECEIVER_PIECES = ((1, "c1_ff"), (2, "c2_ff"))
EDGES = ("rise", "fall")

# header attributes in the order they are written
UNITS = ("time_unit", "voltage_unit", "current_unit",
         "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
WRITTEN = (("delay_model", "capacitive_load_unit") + UNITS + ("voltage_map",)
           + THRESHOLDS + NOMINAL
           + ("operating_conditions", "default_operating_conditions"))

# state group attributes taken from the family, and whether they are quoted
GROUP_KEYS = {
    "ff":    (("clocked_on", True), ("next_state", True), ("clear", True),
              ("preset", True), ("clear_preset_var1", False),
              ("clear_preset_var2", False)),
    "latch": (("enable", True), ("data_in", True), ("clear", True),
              ("preset", True), ("clear_preset_var1", False),
              ("clear_preset_var2", False)),
}


# family keys that are no state group attribute
FAMILY_KEYS = ("group", "variables", "pins", "functions", "storage", "sensitized",
               "clock_gating")
CLEAR_PRESET_LEVELS = ("L", "H", "N", "T", "X")

# pin roles and the clock-gating attribute each one carries on a gating cell
ROLES = ("clock", "data", "scan_enable", "scan_in", "enable", "test",
         "async_set", "async_reset", "output")
GATING_PINS = {
    "clock":  "clock_gate_clock_pin",
    "enable": "clock_gate_enable_pin",
    "test":   "clock_gate_test_pin",
    "output": "clock_gate_out_pin",
}
GATING_KINDS = ("latch_posedge", "latch_posedge_precontrol",
                "latch_negedge", "latch_negedge_precontrol")


class LibertyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.6g}"


def simple(name, value, quoted=False):
    return f'{name} : "{value}";' if quoted else f"{name} : {value};"


def complex_attribute(name, *values):
    return f"{name} ({', '.join(values)});"


def quoted_list(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def group(kind, argument, body):
    return [f"{kind} ({argument}) {{"] + [INDENT + line for line in body] + ["}"]


def banner(file_name, description):
    return [f"/* {RULE}", f" * {file_name:<28}{description}", f" * {RULE} */"]


def library_name(corner_name):
    return f"atterm_{corner_name}"


# ------------------------------------------------------------------------------
# Shipped header of a corner
# ------------------------------------------------------------------------------
def corner_header(corner_name):
    headers = {suffix: shipped.header(suffix, corner_name) for suffix in FLAVOURS}

    # flavours agree on every written value
    for suffix, header in headers.items():
        missing = [key for key in WRITTEN if key not in header]
        if missing:
            raise LibertyError(f"shipped header of _{suffix} at {corner_name} "
                               f"has no {', '.join(missing)}")

    first, *others = headers
    for suffix in others:
        differing = [key for key in WRITTEN
                     if headers[suffix][key] != headers[first][key]]
        if differing:
            raise LibertyError(f"shipped headers at {corner_name} differ between "
                               f"_{first} and _{suffix} in {', '.join(differing)}")
    header = headers[first]

    # supply and temperature against the corner table
    setting = corner(corner_name)
    conditions = header["operating_conditions"]
    if header["default_operating_conditions"] != conditions["name"]:
        raise LibertyError(f"default_operating_conditions "
                           f"{header['default_operating_conditions']} is not "
                           f"the shipped group {conditions['name']}")
    for name, value in (("nom_voltage", float(header["nom_voltage"])),
                        ("operating voltage", conditions["voltage"])):
        if not math.isclose(value, setting["vdd"], abs_tol=1e-9):
            raise LibertyError(f"shipped {name} {value:g} V at {corner_name}, "
                               f"corner table has {setting['vdd']:g} V")
    for name, value in (("nom_temperature", float(header["nom_temperature"])),
                        ("operating temperature", conditions["temperature"])):
        if not math.isclose(value, setting["temp"], abs_tol=1e-9):
            raise LibertyError(f"shipped {name} {value:g} C at {corner_name}, "
                               f"corner table has {setting['temp']:g} C")
    return header


def header_lines(header, slews=None):
    scale, unit = header["capacitive_load_unit"]
    lines = [simple("delay_model", header["delay_model"]),
             complex_attribute("capacitive_load_unit", number(scale), unit)]
    lines += [simple(name, header[name], quoted=True) for name in UNITS]
    lines += [complex_attribute("voltage_map", net, number(volts))
              for net, volts in header["voltage_map"].items()]
    lines += [simple(name, header[name]) for name in THRESHOLDS + NOMINAL]
    conditions = header["operating_conditions"]
    lines += group("operating_conditions", conditions["name"], [
        simple("process", number(conditions["process"])),
        simple("temperature", number(conditions["temperature"])),
        simple("voltage", number(conditions["voltage"])),
    ])
    lines.append(simple("default_operating_conditions",
                        header["default_operating_conditions"]))
    if slews is not None:
        lines += group("lu_table_template", RECEIVER_TEMPLATE, [
            simple("variable_1", "input_net_transition"),
            complex_attribute("index_1", quoted_list(slews)),
        ])
    return lines


# ------------------------------------------------------------------------------
# Results of the states
# ------------------------------------------------------------------------------
def result_path(runs_folder, corner_name, cell, state_name):
    return Path(runs_folder) / corner_name / cell / state_name / "result.json"


def read_results(cell, corner_name, runs_folder):
    _, family = cells.family_of(cell)
    inputs = cells.input_pins(family)
    results = []
    for state in cells.states(cell):
        path = result_path(runs_folder, corner_name, cell, state.name)
        if not path.is_file():
            raise LibertyError(f"{cell} {state.name} at {corner_name}: "
                               f"result missing: {path}")
        try:
            result = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise LibertyError(f"{path}: garbled result: {error}") from error
        try:
            check_result(result, cell, corner_name, state, inputs)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise LibertyError(f"{path}: malformed result: "
                               f"{type(error).__name__}: {error}") from error
        except LibertyError as error:
            raise LibertyError(f"{path}: {error}") from error
        results.append(result)

    slews = {tuple(result["slews_ps"]) for result in results}
    if len(slews) != 1:
        raise LibertyError(f"{cell} at {corner_name}: states were measured at "
                           f"{len(slews)} different slew indices")
    return results


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def check_result(result, cell, corner_name, state, inputs):
    setting = corner(corner_name)
    for key, want in (("cell", cell), ("corner", corner_name),
                      ("state", state.name), ("levels", state.levels),
                      ("variables", state.variables)):
        if result[key] != want:
            raise LibertyError(f"{key} is {result[key]!r}, expected {want!r}")
    if not math.isclose(float(result["vdd"]), setting["vdd"], abs_tol=1e-9):
        raise LibertyError(f"vdd {result['vdd']} V, corner has {setting['vdd']:g} V")
    if not math.isclose(float(result["temp"]), setting["temp"], abs_tol=1e-9):
        raise LibertyError(f"temp {result['temp']} C, corner has {setting['temp']:g} C")

    slews = result["slews_ps"]
    if not slews or not all(_positive(slew) for slew in slews):
        raise LibertyError(f"slew index {slews!r} is empty or not positive")
    curves = result["pincap"]
    if not curves:
        raise LibertyError("pincap is empty")

    # one curve per input, on the edge that leaves its level
    seen = set()
    for curve in curves:
        pin, edge = curve["pin"], curve["edge"]
        if pin not in inputs:
            raise LibertyError(f"pincap names {pin!r}, which is no input")
        if pin in seen:
            raise LibertyError(f"pincap holds {pin} twice")
        seen.add(pin)
        want = "rise" if state.levels[pin] == 0 else "fall"
        if edge != want:
            raise LibertyError(f"{pin} is measured {edge!r} from level "
                               f"{state.levels[pin]}, expected {want!r}")
        if curve["slews_ps"] != slews:
            raise LibertyError(f"{pin} {edge} slews {curve['slews_ps']} "
                               f"are not the index {slews}")
        for key in ("c_free_ff", "c1_ff", "c2_ff"):
            values = curve[key]
            if len(values) != len(slews):
                raise LibertyError(f"{pin} {edge} has {len(values)} {key} values "
                                   f"for {len(slews)} slews")
            bad = [value for value in values if not _positive(value)]
            if bad:
                raise LibertyError(f"{pin} {edge} has {key} values that are not a "
                                   f"positive capacitance: {bad}")
    missing = [pin for pin in inputs if pin not in seen]
    if missing:
        raise LibertyError(f"pincap has no curve for {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Pin capacitance over states and slews
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    state: str
    slew_ps: float
    value_ff: float


@dataclass
class Edge:
    samples: list

    @property
    def greatest(self):
        return max(self.samples, key=lambda sample: sample.value_ff)

    @property
    def least(self):
        return min(self.samples, key=lambda sample: sample.value_ff)


def pin_edges(results, pins):
    edges = {pin: {"rise": Edge([]), "fall": Edge([])} for pin in pins}
    for result in results:
        for curve in result["pincap"]:
            edge = edges[curve["pin"]][curve["edge"]]
            for slew, value in zip(curve["slews_ps"], curve["c_free_ff"]):
                edge.samples.append(Sample(result["state"], slew, value))
    for pin, both in edges.items():
        for name, edge in both.items():
            if not edge.samples:
                raise LibertyError(f"{pin} has no {name} edge in any state")
    return edges


def capacitance_lines(edges):
    rise = edges["rise"].greatest.value_ff
    fall = edges["fall"].greatest.value_ff
    lines = [simple("capacitance", number(max(rise, fall))),
             simple("rise_capacitance", number(rise))]
    lines.append(complex_attribute("rise_capacitance_range",
                                   number(edges["rise"].least.value_ff), number(rise)))
    lines.append(simple("fall_capacitance", number(fall)))
    lines.append(complex_attribute("fall_capacitance_range",
                                   number(edges["fall"].least.value_ff), number(fall)))
    return lines


# ------------------------------------------------------------------------------
# Receiver model
# ------------------------------------------------------------------------------
def receiver_tables(results, pins, edges_required=True):
    """Greatest C1 and C2 over the states of each pin and edge at every slew,
    with the state that sets each value; the first state in order wins a tie.
    {pin: {edge: {"slews_ps", "c1_ff", "c1_states", "c2_ff", "c2_states"}}}"""
    tables = {pin: {} for pin in pins}
    for result in results:
        for curve in result["pincap"]:
            slews = list(curve["slews_ps"])
            table = tables[curve["pin"]].setdefault(curve["edge"], {"slews_ps": slews})
            if table["slews_ps"] != slews:
                raise LibertyError(f"{curve['pin']} {curve['edge']}: state "
                                   f"{result['state']} has slews {slews}, others "
                                   f"{table['slews_ps']}")
            for _, key in RECEIVER_PIECES:
                values = table.setdefault(key, [None] * len(slews))
                states = table.setdefault(key.replace("_ff", "_states"), [None] * len(slews))
                for k, value in enumerate(curve[key]):
                    if values[k] is None or value > values[k]:
                        values[k], states[k] = value, result["state"]
    for pin, edges in tables.items():
        for edge in EDGES:
            if edge not in edges and edges_required:
                raise LibertyError(f"{pin} has no {edge} edge in any state")
    return tables


def receiver_lines(table, edges):
    """The receiver_capacitance group of one pin with the tables of edges."""
    body = []
    for piece, key in RECEIVER_PIECES:
        for edge in edges:
            body += group(f"receiver_capacitance{piece}_{edge}", RECEIVER_TEMPLATE,
                          [complex_attribute("values", quoted_list(table[edge][key]))])
    return group("receiver_capacitance", "", body) if body else []


# ------------------------------------------------------------------------------
# Cell group
# ------------------------------------------------------------------------------
def state_group_lines(cell, family):
    kind = family["group"]
    if kind not in GROUP_KEYS:
        raise LibertyError(f"{cell}: state group {kind} is not written")
    known = FAMILY_KEYS + tuple(key for key, _ in GROUP_KEYS[kind])
    unknown = [key for key in family if key not in known]
    if unknown:
        raise LibertyError(f"{cell}: family keys {', '.join(unknown)} are not "
                           f"written in a {kind} group")
    if len(family["variables"]) != 2:
        raise LibertyError(f"{cell}: {kind} needs two variables, family has "
                           f"{family['variables']}")
    for key in ("clear_preset_var1", "clear_preset_var2"):
        if key in family and family[key] not in CLEAR_PRESET_LEVELS:
            raise LibertyError(f"{cell}: {key} {family[key]!r} is not one of "
                               f"{' '.join(CLEAR_PRESET_LEVELS)}")

    body = []
    for key, quoted in GROUP_KEYS[kind]:
        if key in family:
            body.append(simple(key, family[key], quoted))
    return group(kind, ",".join(family["variables"]), body)


def check_roles(cell, family):
    roles = family["pins"]
    unknown = {pin: role for pin, role in roles.items() if role not in ROLES}
    if unknown:
        raise LibertyError(f"{cell}: unknown pin roles {unknown}")
    clocks = [pin for pin, role in roles.items() if role == "clock"]
    if len(clocks) != 1:
        raise LibertyError(f"{cell}: needs exactly one clock pin, family has {clocks}")
    outputs = [pin for pin, role in roles.items() if role == "output"]
    missing = [pin for pin in outputs if pin not in family["functions"]]
    if missing:
        raise LibertyError(f"{cell}: outputs {', '.join(missing)} have no function")

    if "clock_gating" not in family:
        return
    if family["clock_gating"] not in GATING_KINDS:
        raise LibertyError(f"{cell}: clock_gating {family['clock_gating']} is "
                           f"not one of {', '.join(GATING_KINDS)}")
    if family["group"] != "latch":
        raise LibertyError(f"{cell}: a {family['clock_gating']} cell needs a "
                           f"latch group, family has {family['group']}")
    for role in ("clock", "enable", "output"):
        count = sum(1 for value in roles.values() if value == role)
        if count != 1:
            raise LibertyError(f"{cell}: a gating cell needs exactly one "
                               f"{role} pin, family has {count}")
    if any(role not in GATING_PINS for role in roles.values()):
        raise LibertyError(f"{cell}: gating cell pins {roles} hold a role "
                           f"with no clock_gate attribute")


def pin_lines(family, pin, supply, ground, edges, receiver=None):
    role = family["pins"][pin]
    lines = [simple("direction", "output" if role == "output" else "input")]
    if role == "clock":
        lines.append(simple("clock", "true"))
    if "clock_gating" in family:
        lines.append(simple(GATING_PINS[role], "true"))
    # The gated clock is written as function, not as the kit's state_function.
    # OpenSTA keeps no function from state_function, and Yosys read_liberty
    # without -lib stops on an output that has none.
    if role == "output":
        lines.append(simple("function", family["functions"][pin], quoted=True))
    lines += [simple("related_power_pin", supply),
              simple("related_ground_pin", ground)]
    if role != "output":
        lines += capacitance_lines(edges[pin])
        if receiver is not None:
            lines += receiver_lines(receiver[pin], EDGES)
    return group("pin", pin, lines)


def cell_lines(cell, corner_name, results):
    _, family = cells.family_of(cell)
    check_roles(cell, family)
    netlist = extract(cell)
    supply, ground = cells.rails(netlist.ports)
    signals = [port for port in netlist.ports if port not in (supply, ground)]
    if sorted(signals) != sorted(family["pins"]):
        raise LibertyError(f"{cell}: netlist pins {signals} are not the "
                           f"family's {list(family['pins'])}")
    inputs = cells.input_pins(family)
    edges = pin_edges(results, inputs)
    receiver = receiver_tables(results, inputs)

    body = [simple("area", number(shipped.area(cell, corner_name)))]
    if "clock_gating" in family:
        body.append(simple("clock_gating_integrated_cell", family["clock_gating"]))
    body += group("pg_pin", supply, [simple("pg_type", "primary_power"),
                                     simple("voltage_name", supply, quoted=True)])
    body += group("pg_pin", ground, [simple("pg_type", "primary_ground"),
                                     simple("voltage_name", ground, quoted=True)])
    body += state_group_lines(cell, family)

    # signal pins in netlist order
    for pin in signals:
        body += pin_lines(family, pin, supply, ground, edges, receiver)
    return group("cell", cell, body)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def library_lines(file_name, description, name, header, cell_blocks, slews=None):
    lines = banner(file_name, description)
    body = header_lines(header, slews)
    for block in cell_blocks:
        body += block
    return lines + group("library", name, body)


def check_readable(path):
    return shipped.read_liberty(path, LibertyError, "Liberty file")


def write_atomic(path, lines, verify=check_readable):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".part", delete=False)
    try:
        with handle:
            for line in lines:
                handle.write(line + "\n")
        # NamedTemporaryFile creates mode 0600, so the umask is applied here
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(handle.name, 0o666 & ~umask)
        if verify:
            verify(handle.name)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def write_cell(cell, corner_name, runs_folder, out_path):
    """Liberty of one cell with every receiver table."""
    results = read_results(cell, corner_name, runs_folder)
    header = corner_header(corner_name)
    slews = library_slews([cell], corner_name)
    # the receiver tables hold the measured slews under the template's index
    if list(results[0]["slews_ps"]) != slews:
        raise LibertyError(f"{cell} at {corner_name}: states were measured at "
                           f"{results[0]['slews_ps']} ps, the cell's index is {slews} ps")
    block = cell_lines(cell, corner_name, results)
    write_atomic(out_path, library_lines(Path(out_path).name, "Generated by atterm cell-lib",
                                         library_name(corner_name), header, [block], slews))


def library_slews(cell_names, corner_name):
    """The one input slew index of the listed cells, None for no cell."""
    found = {tuple(pincap.index_slews(cell, corner_name)) for cell in cell_names}
    if len(found) > 1:
        raise LibertyError(f"cells at {corner_name} have {len(found)} slew indices, "
                           f"and one receiver template serves one")
    return list(found.pop()) if found else None


def cell_block(path, cell, corner_name, header, slews=None):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{cell}: cell library missing: {path}")
    parsed = check_readable(path)
    found = [str(item.args[0]) for item in parsed.get_groups("cell")]
    if found != [cell]:
        raise LibertyError(f"{path}: holds cells {found}, expected {cell}")

    lines = path.read_text().splitlines()
    opening = f"library ({library_name(corner_name)}) {{"
    if opening not in lines:
        raise LibertyError(f"{path}: no line '{opening}'")
    start = lines.index(opening) + 1
    head = [INDENT + line for line in header_lines(header, slews)]
    if lines[start:start + len(head)] != head:
        raise LibertyError(f"{path}: header is not the shipped header of "
                           f"{corner_name}, so the cell must be rebuilt")
    body = lines[start + len(head):]
    if not body or body[-1] != "}" or body[0] != f"{INDENT}cell ({cell}) {{":
        raise LibertyError(f"{path}: cell group of {cell} not found after the header")
    return [line[len(INDENT):] for line in body[:-1]]


# ------------------------------------------------------------------------------
# Written library
# ------------------------------------------------------------------------------
PIN_OPENING = re.compile(r"^\s*pin \((\S+)\) \{$")
RECEIVER_OPENING = re.compile(r"^(\s*)receiver_capacitance \(\) \{$")
RECEIVER_TABLE = re.compile(r"^(\s*)receiver_capacitance(?P<piece>[12])_(?P<edge>rise|fall) "
                            r"\(\S+\) \{$")


RECEIVER_VALUES = re.compile(r'^(\s*)values \("([^"]*)"\);$')


def with_values(cell, pin, table, model):
    """One receiver table's lines, its values those of the driven tables
    where the model is not the ideal ramp's."""
    if model == "ideal":
        return table
    piece = RECEIVER_TABLE.match(table[0]).group("piece")
    if len(table) != 3 or not RECEIVER_VALUES.match(table[1]):
        raise LibertyError(f"{cell}/{pin}: receiver table is not one values line: {table}")
    match = RECEIVER_VALUES.match(table[1])
    values = model[f"c{piece}_ff"]
    if len(values) != len(match.group(2).split(",")):
        raise LibertyError(f"{cell}/{pin}: driven table of {len(values)} values for "
                           f"{len(match.group(2).split(','))} slews")
    return [table[0], match.group(1) + complex_attribute("values", quoted_list(values)),
            table[2]]


def keep_receiver(cell, lines, kept):
    """The cell group's lines with only the receiver tables of the (pin, edge)
    pairs kept, {(pin, edge): "ideal" or the driven tables}; a receiver group
    left empty is dropped whole."""
    out, found, pin, number = [], set(), None, 0
    while number < len(lines):
        line = lines[number]
        opening = PIN_OPENING.match(line)
        if opening:
            pin = opening.group(1)
        group_opening = RECEIVER_OPENING.match(line)
        if not group_opening:
            out.append(line)
            number += 1
            continue
        closing = group_opening.group(1) + "}"
        tables = []
        number += 1
        while number < len(lines) and lines[number] != closing:
            table = RECEIVER_TABLE.match(lines[number])
            if not table:
                raise LibertyError(f"{cell}/{pin}: unexpected line in its receiver group: "
                                   f"{lines[number].strip()!r}")
            end = number + 1
            while end < len(lines) and lines[end] != table.group(1) + "}":
                end += 1
            if end == len(lines):
                raise LibertyError(f"{cell}/{pin}: receiver table not closed")
            edge = table.group("edge")
            found.add((pin, edge))
            if (pin, edge) in kept:
                tables += with_values(cell, pin, lines[number:end + 1], kept[(pin, edge)])
            number = end + 1
        if number == len(lines):
            raise LibertyError(f"{cell}/{pin}: receiver group not closed")
        if tables:
            out += [line] + tables + [closing]
        number += 1
    unknown = sorted(set(kept) - found)
    if unknown:
        raise LibertyError(f"{cell}: receiver outcome passes {unknown}, which the "
                           f"cell's Liberty does not hold")
    return out


def merge(corner_name, cell_names, out_path, cells_folder, written=False, receiver=None):
    """One library of the cells' own files. The written one keeps the receiver
    tables that the receiver outcome file passes, and none without one."""
    out_path = Path(out_path)
    if len(set(cell_names)) != len(cell_names):
        raise LibertyError(f"cells listed twice: {cell_names}")
    if receiver and not written:
        raise LibertyError("a receiver outcome serves the written library only")
    folder = Path(cells_folder)
    if cell_names and not folder.is_dir():
        raise LibertyError(f"cell folder missing: {folder}")
    passed = {}
    if receiver:
        from .receiver import ReceiverError, passed_pins
        try:
            passed = passed_pins(receiver, corner_name)
        except ReceiverError as error:
            raise LibertyError(str(error)) from None
    header = corner_header(corner_name)
    slews = library_slews(cell_names, corner_name)
    blocks = []
    for cell in cell_names:
        block = cell_block(folder / f"{cell}.lib", cell, corner_name, header, slews)
        if written:
            block = keep_receiver(cell, block, passed.get(cell, set()))
        blocks.append(block)
    description = "Generated by make lib from atterm" + (", written" if written else "")
    write_atomic(out_path, library_lines(out_path.name, description,
                                         library_name(corner_name), header, blocks, slews))
