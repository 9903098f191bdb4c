# ------------------------------------------------------------------------------
# paths.py            Inverter paths onto each pin, transistors against Liberty
# ------------------------------------------------------------------------------
import json
import math
import resource
import time
from pathlib import Path


from . import cells, liberty, pincap, shipped, spec
from .corners import corner, model_card
from .netlist import extract
from .spice import SpiceError, discard, read_raw, run
from .state import write_json

LIMITS = spec.LIMITS
LIMIT_KEYS = ("stage_pct", "stage_ps", "path_pct")
EDGES = ("rise", "fall")
ENDS = ("greatest", "least")


class PathError(RuntimeError):
    pass


def limits(path=LIMITS):
    return spec.read("playback", LIMIT_KEYS, PathError, path, positive=True)


# ------------------------------------------------------------------------------
# Crossings and delays
# ------------------------------------------------------------------------------
def crossing(time, volts, level, rising):
    """First time the waveform passes level in the given direction."""
    if len(time) < 2 or len(volts) != len(time):
        raise PathError("waveform is empty or its vectors differ in length")
    sense = volts if rising else -volts
    try:
        return pincap._crossing(time, sense, level if rising else -level)
    except pincap.PinCapError as error:
        raise PathError(f"no {'rising' if rising else 'falling'} crossing of "
                        f"{level:.4g} V: {error}") from None


def stage_delays(time, nodes, levels, edges):
    """Stage and path delays in ps from the 50% times of a chain's nodes.

    nodes, levels and edges run from the path input to the pin, one per node.
    """
    times = [crossing(time, volts, level, edge == "rise")
             for volts, level, edge in zip(nodes, levels, edges)]
    for earlier, later in zip(times, times[1:]):
        if later <= earlier:
            raise PathError(f"crossings out of order: {earlier * 1e12:.3f} ps "
                            f"then {later * 1e12:.3f} ps")
    delays = {f"stage{k}_ps": float(later - earlier) * 1e12
              for k, (earlier, later) in enumerate(zip(times, times[1:]), start=1)}
    delays["path_ps"] = float(times[-1] - times[0]) * 1e12
    return delays


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------
def stage_bound(reference_ps, bounds):
    return max(bounds["stage_pct"] / 100 * abs(reference_ps), bounds["stage_ps"])


def path_bound(reference_ps, bounds):
    return bounds["path_pct"] / 100 * abs(reference_ps)


def compare(quantity, transistor_ps, linear_ps, bound_ps):
    for name, value in (("transistor", transistor_ps), ("linear", linear_ps),
                        ("bound", bound_ps)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PathError(f"{quantity}: {name} value {value!r} is not a number")
    if transistor_ps <= 0 or linear_ps <= 0:
        raise PathError(f"{quantity}: delays {transistor_ps:.4g} ps and "
                        f"{linear_ps:.4g} ps must both be positive")
    transistor_ps, linear_ps, bound_ps = float(transistor_ps), float(linear_ps), float(bound_ps)
    error = linear_ps - transistor_ps
    return {"quantity": quantity, "transistor_ps": transistor_ps,
            "linear_ps": linear_ps, "error_ps": error,
            "error_pct": 100 * error / transistor_ps, "bound_ps": bound_ps,
            "pass": abs(error) <= bound_ps}


def comparisons(transistor, linear, bounds):
    found = [compare(name, transistor[f"{name}_ps"], linear[f"{name}_ps"],
                     stage_bound(transistor[f"{name}_ps"], bounds))
             for name in ("stage1", "stage2")]
    found.append(compare("path", transistor["path_ps"], linear["path_ps"],
                         path_bound(transistor["path_ps"], bounds)))
    return found


def worst(records):
    """The record that uses the largest share of its bound; the first on a tie."""
    if not records:
        raise PathError("no comparison to pick a worst from")
    return max(records, key=lambda record: abs(record["error_ps"]) / record["bound_ps"])


# ------------------------------------------------------------------------------
# Written library
# ------------------------------------------------------------------------------
HEADER_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
               "output_threshold_pct_rise", "output_threshold_pct_fall",
               "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
               "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
               "slew_derate_from_library")


def read_library(lib_path):
    return shipped.read_liberty(lib_path, PathError, "library")


def library_header(library):
    """Thresholds of the written library, which carries the shipped header."""
    header = {}
    for key in HEADER_KEYS:
        if library[key] is None:
            raise PathError(f"written library has no {key}")
        header[key] = float(library[key])
    return header


def written_capacitance(library, cell):
    """{pin: {"rise", "fall", "rise_range", "fall_range"}} of the cell's inputs
    in a written library, in fF."""
    scale = shipped.load_unit_ff(library, PathError)
    found = library.get_groups("cell", cell)
    if len(found) != 1:
        raise PathError(f"written library holds {len(found)} cell groups {cell}")
    values = {}
    for pin in found[0].get_groups("pin"):
        if str(pin["direction"]) != "input":
            continue
        where = f"{cell}/{pin.args[0]}"
        entry = {}
        for edge in EDGES:
            value = pin[f"{edge}_capacitance"]
            if value is None:
                raise PathError(f"{where} has no {edge}_capacitance")
            entry[edge] = float(value) * scale
            ranges = [attribute.value for attribute in pin.attributes
                      if attribute.name == f"{edge}_capacitance_range"]
            if len(ranges) != 1 or len(ranges[0]) != 2:
                raise PathError(f"{where} has no {edge}_capacitance_range of two values")
            least, greatest = (float(x) * scale for x in ranges[0])
            if least > greatest:
                raise PathError(f"{where} {edge}_capacitance_range ({least:g}, "
                                f"{greatest:g}) runs backwards")
            entry[f"{edge}_range"] = (least, greatest)
        values[str(pin.args[0])] = entry
    if not values:
        raise PathError(f"{cell} has no input pin in the written library")
    return values


def _same_printed(written_ff, measured_ff):
    # the library prints six significant digits
    return abs(written_ff - measured_ff) <= 5e-6 * abs(measured_ff) + 1e-9


def gated_states(cell, corner_name, runs, written):
    """State and slew of both range ends of each pin and edge.

    {(pin, edge): {"greatest": {...}, "least": {...}}}, each with the state,
    slew and value that set it. A gated path runs in the state that sets its
    end, where the transistor netlist and the linear capacitor describe the
    same case. Every other state runs the greatest value without a gate.
    """
    results = liberty.read_results(cell, corner_name, runs)
    _, family = cells.family_of(cell)
    pins = cells.input_pins(family)
    edges = liberty.pin_edges(results, pins)
    gated = {}
    for pin in pins:
        if pin not in written:
            raise PathError(f"{cell}/{pin} is not in the written library")
        for edge in EDGES:
            ends = {}
            for end, sample, value in (
                    ("greatest", edges[pin][edge].greatest, written[pin][edge]),
                    ("least", edges[pin][edge].least, written[pin][f"{edge}_range"][0])):
                if not _same_printed(value, sample.value_ff):
                    raise PathError(f"{cell}/{pin} {edge}: written {end} {value:.6g} fF "
                                    f"is not the {end} measured value "
                                    f"{sample.value_ff:.6g} fF of {sample.state}, so "
                                    f"the library is older than the results")
                ends[end] = {"state": sample.state, "slew_ps": sample.slew_ps,
                             "value_ff": sample.value_ff, "written_ff": value}
            gated[(pin, edge)] = ends
    return gated


# ------------------------------------------------------------------------------
# One state
# ------------------------------------------------------------------------------
def _other(edge):
    return "fall" if edge == "rise" else "rise"


def drivers_text(constants):
    return "".join(extract(constants[key]).text for key in ("first_driver", "second_driver"))


def deck_name(pin, edge, end):
    return f"path_{pin}_{edge}_{end}"


def measure_pin(netlist, state, pin, corner_name, folder, header, load_ff,
                linear_ff, constants, watch, end="greatest"):
    """Transistor and linear chain of one pin; returns both delay sets in ps."""
    setting = corner(corner_name)
    vdd = setting["vdd"]
    level = state.levels[pin]
    edge = "rise" if level == 0 else "fall"
    supply, ground = cells.rails(netlist.ports)
    lower, upper, derate = pincap.thresholds(header, edge)
    ramp = pincap.ramp_ps(constants["input_slew_ps"], lower, upper, derate)
    start = constants["lead_ps"]
    stop = start + ramp + constants["tail_ps"]
    name = deck_name(pin, edge, end)
    raw = f"{name}.raw"
    holds = [{"port": other, "volts": f"{value * vdd:g}"}
             for other, value in state.levels.items() if other != pin]
    loads = [{"port": output, "farads": f"{load_ff:g}f"} for output in state.outputs]
    deck = cells.render(
        "paths.sp", cell=state.cell, state=state.name, pin=pin, edge=edge,
        corner=corner_name, model=model_card(corner_name), temp=setting["temp"],
        options=cells.method()["spice"]["options"], ground=ground, supply=supply,
        vdd=f"{vdd:g}", holds=holds, loads=loads, ports=netlist.ports,
        before=f"{level * vdd:g}", after=f"{(1 - level) * vdd:g}",
        start=f"{start:g}p", end=f"{start + ramp:.6g}p",
        first=constants["first_driver"], second=constants["second_driver"],
        linear=f"{linear_ff:.6g}f", step=f"{constants['max_step_ps']:g}p",
        stop=f"{stop:.6g}p", raw=raw, watch=watch)
    run(deck, folder, name)

    path = Path(folder) / raw
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    plot = read_raw(path)[0]
    key = pin.lower()
    for name in ("time", "v(path_in)", "v(first_t)", f"v({key})", "v(first_l)", "v(pin_l)"):
        if name not in plot or len(plot[name]) < 3:
            raise PathError(f"{path}: vector {name} is missing or empty")
    initial = {node: float(plot[f"v({node})"][0]) for node in watch}
    cells.check_levels(state, initial, vdd, cells.method()["states"]["rail_share"])

    # path input, first inverter output and the pin
    edges = [edge, _other(edge), edge]
    keys = [f"input_threshold_pct_{edge}", f"output_threshold_pct_{_other(edge)}",
            f"output_threshold_pct_{edge}"]
    levels = [header[key] / 100 * vdd for key in keys]
    time_s = plot["time"]
    transistor = stage_delays(time_s, [plot["v(path_in)"], plot["v(first_t)"],
                                       plot[f"v({key})"]], levels, edges)
    linear = stage_delays(time_s, [plot["v(path_in)"], plot["v(first_l)"],
                                   plot["v(pin_l)"]], levels, edges)
    return transistor, linear


def played(ends, state_name):
    """Range ends that a state plays: the greatest always, the least where
    the state sets it."""
    return [end for end in ENDS if end == "greatest" or ends[end]["state"] == state_name]


def own_result(folder, cell, corner_name, state_name):
    path = Path(folder) / "result.json"
    try:
        result = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PathError(f"{path}: missing or garbled: {error}") from error
    for key, want in (("cell", cell), ("corner", corner_name), ("state", state_name)):
        if result.get(key) != want:
            raise PathError(f"{path}: {key} is {result.get(key)!r}, expected {want!r}")
    load = result.get("load_ff")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
        raise PathError(f"{path}: load_ff {load!r} is not a positive number")
    return result


def run_state(cell, corner_name, state_name, folder, lib_path, runs):
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    folder = Path(folder)
    constants = cells.method()["paths"]
    bounds = limits()
    for name in ("cell.sp", "nodeset.inc", "ic.inc"):
        if not (folder / name).is_file():
            raise PathError(f"{folder / name} missing; the state must run first")
    netlist = extract(cell)
    state = cells.find_state(cell, state_name)
    library = read_library(lib_path)
    header = library_header(library)
    written = written_capacitance(library, cell)
    gated = gated_states(cell, corner_name, runs, written)
    load_ff = own_result(folder, cell, corner_name, state_name)["load_ff"]
    watch = [node.lower() for node in cells.expected_levels(state, corner(corner_name)["vdd"])]
    (folder / "drivers.sp").write_text(drivers_text(constants))

    # the greatest value in every state, the least where it is set
    records = []
    for pin in state.levels:
        edge = "rise" if state.levels[pin] == 0 else "fall"
        ends = gated[(pin, edge)]
        for end in played(ends, state.name):
            linear_ff = ends[end]["written_ff"]
            transistor, linear = measure_pin(
                netlist, state, pin, corner_name, folder, header, load_ff,
                linear_ff, constants, watch, end)
            found = comparisons(transistor, linear, bounds)
            records.append({
                "pin": pin, "edge": edge, "end": end, "c_linear_ff": linear_ff,
                "gated": ends[end]["state"] == state.name,
                "written_state": ends[end]["state"],
                "written_slew_ps": ends[end]["slew_ps"],
                "transistor": transistor, "linear": linear,
                "comparisons": found, "pass": all(item["pass"] for item in found)})

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {
        "cell": cell, "corner": corner_name, "state": state.name,
        "library": str(lib_path), "input_slew_ps": constants["input_slew_ps"],
        "drivers": [constants["first_driver"], constants["second_driver"]],
        "load_ff": load_ff, "bounds": bounds, "paths": records,
        "run": {"wall_s": round(time.time() - started, 2),
                "child_cpu_s": round(after.ru_utime + after.ru_stime
                                     - before.ru_utime - before.ru_stime, 2),
                "transients": len(records)}}
    write_json(folder / "paths.json", result)
    discard(folder, [f"{deck_name(record['pin'], record['edge'], record['end'])}.raw"
                     for record in records])
    return result
