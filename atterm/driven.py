# ------------------------------------------------------------------------------
# driven.py           Receiver pieces of a pin driven through a resistor
# ------------------------------------------------------------------------------
import math
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path

from .cells import method, rails, render
from .pincap import PinCapError, _crossing, split_charge, thresholds
from .spice import SpiceError, discard, read_raw, run

PREFIX = "dr"


class DrivenError(RuntimeError):
    pass


class SlewUnreachable(DrivenError):
    """No resistor gives the pin the slew within the tolerance."""


@dataclass
class Setting:
    cell: str               # subcircuit name in cell.sp
    state: str
    corner: str
    model: str
    temp: float
    ports: list
    levels: dict            # input pin -> 0 or 1 before the edge
    loads: dict             # output pin -> fF
    vdd: float
    header: dict
    supply: str = "VDD"
    ground: str = "VSS"


def state_setting(netlist, state, corner_name, header, load_ff, vdd, temp, model):
    """Deck setting of a kit state, with the outputs free and loaded as in
    the ideal-ramp measurement."""
    supply, ground = rails(netlist.ports)
    return Setting(cell=state.cell, state=state.name, corner=corner_name,
                   model=str(model), temp=temp, ports=list(netlist.ports),
                   levels=dict(state.levels),
                   loads={pin: load_ff for pin in state.outputs}, vdd=vdd,
                   header=header, supply=supply, ground=ground)


def edge_of(setting, pin):
    return "rise" if setting.levels[pin] == 0 else "fall"


def raw_name(pin, edge, slew, iteration):
    return f"{PREFIX}_{pin}_{edge}_{slew:g}_{iteration}.raw"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def _window(slew_ps, ohms, start_ff, constants):
    lead = constants["lead_ps"]
    ramp = constants["source_ramp_ps"]
    tail = constants["window_taus"] * ohms * start_ff * 1e-3
    step = min(slew_ps / constants["steps_per_slew"], constants["max_step_ps"])
    return f"{step:.4g}p", f"{lead + ramp + tail:.6g}p"


def deck(setting, pin, points, constants=None):
    """Deck text that drives one pin through each point's resistor; a point
    holds slew (ps), ohms, start_ff and either raw or measures."""
    constants = constants or method()["driven"]
    level = setting.levels[pin]
    holds = [{"port": port, "volts": f"{other * setting.vdd:g}"}
             for port, other in setting.levels.items() if port != pin]
    lead = constants["lead_ps"]
    rendered = []
    for point in points:
        step, stop = _window(point["slew"], point["ohms"], point["start_ff"], constants)
        rendered.append({"ohms": f"{point['ohms']:.9g}", "step": step, "stop": stop,
                         "raw": point.get("raw"), "measures": point.get("measures", [])})
    return render("driven.sp", cell=setting.cell, state=setting.state,
                  corner=setting.corner, pin=pin, edge=edge_of(setting, pin),
                  model=setting.model, temp=setting.temp,
                  options=method()["spice"]["options"], ground=setting.ground,
                  supply=setting.supply, vdd=f"{setting.vdd:g}", holds=holds,
                  before=f"{level * setting.vdd:g}",
                  after=f"{(1 - level) * setting.vdd:g}", start=f"{lead:g}p",
                  end=f"{lead + constants['source_ramp_ps']:g}p",
                  loads=[{"port": port, "farads": f"{farads:g}f"}
                         for port, farads in setting.loads.items()],
                  ports=setting.ports, points=rendered)


def read_waveform(path, pin):
    """Time, pin voltage and current into the pin of one raw file."""
    path = Path(path)
    if not path.is_file():
        raise DrivenError(f"{path} was not written")
    try:
        plot = read_raw(path)[0]
    except SpiceError as error:
        raise DrivenError(str(error)) from None
    except (ValueError, KeyError, IndexError) as error:
        raise DrivenError(f"{path}: garbled raw file: {type(error).__name__}: "
                          f"{error}") from None
    port = pin.lower()
    columns = ("time", f"v({port})", f"i(v{port})")
    missing = [name for name in columns if name not in plot]
    if missing:
        raise DrivenError(f"{path}: no {', '.join(missing)}")
    # the sense source runs from the resistor into the pin, so its branch
    # current is the current into the pin
    return plot["time"], plot[f"v({port})"], plot[f"i(v{port})"]


def drive(setting, folder, pin, points, name, constants=None):
    """Run one deck of points on the pin and return each point's waveform
    as (time, volts, current into the pin)."""
    edge = edge_of(setting, pin)
    for point in points:
        point["raw"] = point.get("raw") or raw_name(pin, edge, point["slew"], 0)
    run(deck(setting, pin, points, constants), folder, name)
    return [read_waveform(Path(folder) / point["raw"], pin) for point in points]


# ------------------------------------------------------------------------------
# Slew and split
# ------------------------------------------------------------------------------
def pin_slew(time, volts, vdd, header, edge):
    """The pin's own 10-90% time as a library slew in ps."""
    lower, upper, derate = thresholds(header, edge)
    rising = edge == "rise"
    sense = volts if rising else -volts
    levels = [lower, upper] if rising else [upper, lower]
    first, last = (_crossing(time, sense, share * vdd if rising else -share * vdd)
                   for share in levels)
    return (last - first) / derate * 1e12


def split(time, volts, current, vdd, header, edge):
    """C_free, C1 and C2 of one waveform in fF."""
    lower, upper, _ = thresholds(header, edge)
    middle = float(header[f"input_threshold_pct_{edge}"]) / 100
    return tuple(value * 1e15 for value in
                 split_charge(time, volts, current, vdd, lower, upper, middle))


def least_slew(header, edge, constants=None):
    """The slew of the source alone, which no resistor can undercut."""
    constants = constants or method()["driven"]
    lower, upper, derate = thresholds(header, edge)
    return (upper - lower) * constants["source_ramp_ps"] / derate


# ------------------------------------------------------------------------------
# Resistor search
# ------------------------------------------------------------------------------
def start_ohms(slew_ps, capacitance_ff, derate):
    """Resistor of a step into a single pole with the given 10-90% time."""
    return slew_ps * derate * 1e-12 / (math.log(9) * capacitance_ff * 1e-15)


def _next_ohms(history, target):
    # secant on log R against log slew; slope 1 (slew in proportion to R)
    # until two points are known
    ohms, slew = history[-1]
    slope = 1.0
    if len(history) > 1:
        previous = history[-2]
        gained = math.log(slew) - math.log(previous[1])
        moved = math.log(ohms) - math.log(previous[0])
        if gained * moved > 0:
            slope = gained / moved
    return ohms * math.exp((math.log(target) - math.log(slew)) / slope)


def search(setting, folder, pin, slews, start_ff, constants=None):
    """The resistor of every target slew of the pin, with the waveform it
    gives, and the raw files written; start_ff is the pin's ideal-ramp
    C_free at each slew."""
    constants = constants or method()["driven"]
    edge = edge_of(setting, pin)
    _, _, derate = thresholds(setting.header, edge)
    least = least_slew(setting.header, edge, constants)
    for slew in slews:
        if slew <= least:
            raise DrivenError(f"{setting.cell} pin {pin} {edge} slew {slew:g} ps: the "
                              f"source ramp alone gives {least:g} ps")
    history = {slew: [] for slew in slews}
    written = []
    found = {}
    ohms = {slew: start_ohms(slew, start, derate) for slew, start in zip(slews, start_ff)}
    starts = dict(zip(slews, start_ff))
    for iteration in range(1, constants["iterations"] + 1):
        open_slews = [slew for slew in slews if slew not in found]
        if not open_slews:
            break
        points = [{"slew": slew, "ohms": ohms[slew], "start_ff": starts[slew],
                   "raw": raw_name(pin, edge, slew, iteration)} for slew in open_slews]
        waves = drive(setting, folder, pin, points,
                      f"driven_{pin}_{edge}_{iteration}", constants)
        for point, wave in zip(points, waves):
            slew = point["slew"]
            try:
                reached = pin_slew(*wave[:2], setting.vdd, setting.header, edge)
            except PinCapError as error:
                raise DrivenError(f"{setting.cell} pin {pin} {edge} slew {slew:g} ps: "
                                  f"{Path(folder) / point['raw']}: {error}") from None
            history[slew].append((point["ohms"], reached))
            written.append(point["raw"])
            if abs(reached / slew - 1) <= constants["tolerance"]:
                found[slew] = {"ohms": point["ohms"], "pin_slew_ps": reached,
                               "iterations": iteration, "raw": point["raw"],
                               "wave": wave}
            else:
                ohms[slew] = _next_ohms(history[slew], slew)
    missed = [slew for slew in slews if slew not in found]
    if missed:
        slew = missed[0]
        last_ohms, last_slew = history[slew][-1]
        raise SlewUnreachable(f"{setting.cell} pin {pin} {edge} slew {slew:g} ps: no "
                              f"resistor within {constants['tolerance']:g} of the slew after "
                              f"{constants['iterations']} iterations (last {last_ohms:.6g} "
                              f"Ohm gave {last_slew:.6g} ps){bracket(history[slew], slew)}")
    return found, written


def bracket(history, slew):
    """The nearest resistors on either side of the slew, where the search
    has seen both, as text."""
    below = [(ohms, reached) for ohms, reached in history if reached < slew]
    above = [(ohms, reached) for ohms, reached in history if reached > slew]
    if not below or not above:
        return ""
    low = max(below, key=lambda item: item[1])
    high = min(above, key=lambda item: item[1])
    return (f"; {low[0]:.6g} Ohm gave {low[1]:.6g} ps and {high[0]:.6g} Ohm "
            f"{high[1]:.6g} ps")


def measure_pin(setting, folder, pin, slews, start_ff, constants=None):
    """Driven C_free, C1 and C2 of the pin at each target slew, as a curve."""
    edge = edge_of(setting, pin)
    found, written = search(setting, folder, pin, slews, start_ff, constants)
    curve = {"pin": pin, "edge": edge, "slews_ps": list(slews), "ohms": [],
             "pin_slews_ps": [], "iterations": [], "c_free_ff": [], "c1_ff": [],
             "c2_ff": []}
    for slew in slews:
        point = found[slew]
        try:
            whole, first, second = split(*point["wave"], setting.vdd, setting.header, edge)
        except PinCapError as error:
            raise DrivenError(f"{Path(folder) / point['raw']}: {error}") from None
        for key, value in (("ohms", point["ohms"]), ("pin_slews_ps", point["pin_slew_ps"]),
                           ("c_free_ff", whole), ("c1_ff", first), ("c2_ff", second)):
            curve[key].append(float(value))
        curve["iterations"].append(point["iterations"])
    discard(folder, written)
    return curve


# ------------------------------------------------------------------------------
# Second deck
# ------------------------------------------------------------------------------
def meas_lines(pin, edge, vdd, header):
    """ngspice measures of the threshold crossings and the charge between them."""
    lower, upper, _ = thresholds(header, edge)
    middle = float(header[f"input_threshold_pct_{edge}"]) / 100
    levels = [lower, middle, upper] if edge == "rise" else [upper, middle, lower]
    node, sense = f"v({pin})", f"i(V{pin})"
    lines = [f"t_{name} when {node}={share * vdd:.6g} {edge}=1"
             for name, share in zip(("lower", "middle", "upper"), levels)]
    lines += [f"first integ {sense} from=$&t_lower to=$&t_middle",
              f"second integ {sense} from=$&t_middle to=$&t_upper",
              f"whole integ {sense} from=$&t_lower to=$&t_upper"]
    return lines


def integrate_in_spice(setting, folder, pin, slew, ohms, start_ff, constants=None):
    """C_free, C1 and C2 in fF of the pin behind ohms, by ngspice's own
    crossings and integrals in a deck of their own."""
    edge = edge_of(setting, pin)
    lower, upper, _ = thresholds(setting.header, edge)
    middle = float(setting.header[f"input_threshold_pct_{edge}"]) / 100
    point = {"slew": slew, "ohms": ohms, "start_ff": start_ff,
             "measures": meas_lines(pin, edge, setting.vdd, setting.header)}
    name = f"driven_meas_{pin}_{edge}_{slew:g}"
    output = run(deck(setting, pin, [point], constants), folder, name)
    swings = {"whole": upper - lower, "first": middle - lower, "second": upper - middle}
    sign = 1 if edge == "rise" else -1
    found = {}
    for measure, swing in swings.items():
        match = re.search(rf"^{measure}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise DrivenError(f"{Path(folder) / name}.log: no {measure} measure")
        found[measure] = sign * float(match.group(1)) / (swing * setting.vdd) * 1e15
    return found["whole"], found["first"], found["second"]


# ------------------------------------------------------------------------------
# Sample pin
# ------------------------------------------------------------------------------
SAMPLE = {"cell": "DFFHQNx2_ASAP7_75t_R", "state": "CLK0_D0_IQN0", "pin": "CLK",
          "corner": "tt", "slews_ps": [20.0, 80.0]}


def sample_pin(folder, cell=SAMPLE["cell"], state_name=SAMPLE["state"], pin=SAMPLE["pin"],
               corner_name=SAMPLE["corner"], slews=SAMPLE["slews_ps"]):
    """Ideal-ramp and driven pieces of one pin of a state run afresh in
    folder, with the driven ones integrated again by ngspice."""
    from . import cells, shipped
    from .corners import model_card
    from .netlist import extract
    from .state import run_state

    result = run_state(cell, corner_name, state_name, folder)
    curve = next((entry for entry in result["pincap"] if entry["pin"] == pin), None)
    if curve is None:
        raise DrivenError(f"{cell} {state_name} has no pin {pin}")
    missing = [slew for slew in slews if slew not in curve["slews_ps"]]
    if missing:
        raise DrivenError(f"{cell} pin {pin}: slews {missing} ps are not in the index")
    places = [curve["slews_ps"].index(slew) for slew in slews]
    ideal = {key: [curve[f"{key}_ff"][k] for k in places] for key in ("c_free", "c1", "c2")}

    setting = state_setting(extract(cell), cells.find_state(cell, state_name), corner_name,
                            shipped.header(cell, corner_name), result["load_ff"],
                            result["vdd"], result["temp"], model_card(corner_name))
    curve = measure_pin(setting, folder, pin, slews, ideal["c_free"])
    second = {"c_free": [], "c1": [], "c2": []}
    for slew, ohms, start in zip(slews, curve["ohms"], ideal["c_free"]):
        values = integrate_in_spice(setting, folder, pin, slew, ohms, start)
        for key, value in zip(("c_free", "c1", "c2"), values):
            second[key].append(value)
    return {"cell": cell, "state": state_name, "pin": pin, "edge": curve["edge"],
            "corner": corner_name, "slews_ps": list(slews), "ideal": ideal,
            "driven": {key: curve[f"{key}_ff"] for key in ("c_free", "c1", "c2")},
            "ohms": curve["ohms"], "pin_slews_ps": curve["pin_slews_ps"],
            "iterations": curve["iterations"], "second": second}


def largest_difference(data):
    """Largest relative difference of the second deck from the driven figures."""
    return max(abs(second / driven - 1)
               for key in ("c_free", "c1", "c2")
               for second, driven in zip(data["second"][key], data["driven"][key]))


def sample_report(data, command):
    """Markdown report of one sample pin."""
    constants = method()["driven"]
    edge = {"rise": "rising", "fall": "falling"}[data["edge"]]
    lines = [f"Generated by `{command}`; do not edit.", "",
             "# Driven receiver pieces of one sample pin", "",
             "## 1. Method", "",
             f"The pin {data['pin']} of {data['cell']} in state {data['state']} at "
             f"{data['corner']} is driven through a resistor from a full-swing ramp of "
             f"{constants['source_ramp_ps']:g} ps. The resistor is searched until the "
             f"pin's own 10-90% time meets the index slew within "
             f"{constants['tolerance'] * 100:g}%. C1 and C2 are the threshold charge "
             f"split at the input threshold, as in the ideal-ramp measurement of the "
             f"same state, whose outputs carry the same load.", "",
             "## 2. Results", "",
             f"The table gives the ideal-ramp and the driven pieces of the "
             f"{edge} edge, in fF.", "",
             "| Slew (ps) | R (kOhm) | Pin slew (ps) | C_free ideal | C_free driven "
             "| C1 ideal | C1 driven | C2 ideal | C2 driven |",
             "|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for k, slew in enumerate(data["slews_ps"]):
        row = [f"{slew:g}", f"{data['ohms'][k] / 1e3:.3f}", f"{data['pin_slews_ps'][k]:.3f}"]
        for key in ("c_free", "c1", "c2"):
            row += [f"{data['ideal'][key][k]:.4f}", f"{data['driven'][key][k]:.4f}"]
        lines.append("| " + " | ".join(row) + " |")
    lines += ["",
              "## 3. Second deck", "",
              f"A second deck at each found resistor takes the threshold crossings and "
              f"the charge between them from ngspice's own measures. Its C_free, C1 and "
              f"C2 differ from the driven figures by at most "
              f"{largest_difference(data) * 100:.3f}%.", ""]
    wrapped = [line if line.startswith(("|", "#", "Generated")) else textwrap.fill(line, 78)
               for line in lines]
    return "\n".join(wrapped)


# ------------------------------------------------------------------------------
# Every pin of a state, and the tables over the states of a cell
# ------------------------------------------------------------------------------
def _usage():
    import resource
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def run_state(cell, corner_name, state_name, folder):
    """Driven C_free, C1 and C2 of every pin and edge that a state measures,
    at every index slew, written to driven.json beside the state's result."""
    import json
    import time
    from . import cells, shipped
    from .corners import model_card
    from .netlist import extract
    from .state import write_json

    started, before = time.time(), _usage()
    folder = Path(folder)
    for name in ("result.json", "cell.sp", "nodeset.inc", "ic.inc"):
        if not (folder / name).is_file():
            raise DrivenError(f"{folder / name} missing; run the state first")
    try:
        result = json.loads((folder / "result.json").read_text())
        curves = [(curve["pin"], curve["edge"], list(curve["slews_ps"]),
                   list(curve["c_free_ff"])) for curve in result["pincap"]]
        load_ff, vdd, temp = result["load_ff"], result["vdd"], result["temp"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DrivenError(f"{folder / 'result.json'}: garbled result: "
                          f"{type(error).__name__}: {error}") from None
    if result.get("cell") != cell or result.get("state") != state_name or \
            result.get("corner") != corner_name:
        raise DrivenError(f"{folder / 'result.json'} is not {cell} {state_name} at "
                          f"{corner_name}")
    state = cells.find_state(cell, state_name)
    setting = state_setting(extract(cell, path=folder / "cell.sp"), state, corner_name,
                            shipped.header(cell, corner_name), load_ff, vdd, temp,
                            model_card(corner_name))
    measured = []
    for pin, edge, slews, c_free in curves:
        if edge_of(setting, pin) != edge:
            raise DrivenError(f"{folder / 'result.json'}: {pin} {edge} is not the edge "
                              f"that state {state_name} gives the pin")
        # a slew that no resistor gives is a result of the pin, kept with
        # its reason in place of the curve
        try:
            measured.append(measure_pin(setting, folder, pin, slews, c_free))
        except SlewUnreachable as error:
            measured.append({"pin": pin, "edge": edge, "slews_ps": list(slews),
                             "error": str(error)})
    data = {"cell": cell, "corner": corner_name, "state": state_name, "pincap": measured,
            "run": {"wall_s": round(time.time() - started, 2),
                    "child_cpu_s": round(_usage() - before, 2),
                    "transients": sum(sum(curve.get("iterations", []))
                                      for curve in measured)}}
    write_json(folder / "driven.json", data)
    return data


def read_state(path, cell, corner_name, state_name):
    """One state's driven.json, with every curve complete."""
    import json
    path = Path(path)
    if not path.is_file():
        raise DrivenError(f"driven result missing: {path}")
    try:
        data = json.loads(path.read_text())
        for key, want in (("cell", cell), ("corner", corner_name), ("state", state_name)):
            if data[key] != want:
                raise DrivenError(f"{path}: {key} is {data[key]!r}, {want!r} expected")
        for curve in data["pincap"]:
            size = len(curve["slews_ps"])
            if "error" in curve:
                if not isinstance(curve["error"], str) or not curve["error"] or \
                        any(key in curve for key in ("c_free_ff", "c1_ff", "c2_ff")):
                    raise DrivenError(f"{path}: {curve['pin']} {curve['edge']} holds a "
                                      f"garbled error entry")
                continue
            for key in ("c_free_ff", "c1_ff", "c2_ff"):
                values = curve[key]
                if len(values) != size or not all(
                        isinstance(value, (int, float)) and not isinstance(value, bool)
                        and math.isfinite(value) and value > 0 for value in values):
                    raise DrivenError(f"{path}: {curve['pin']} {curve['edge']} {key} is "
                                      f"not {size} positive numbers")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DrivenError(f"{path}: garbled driven result: {error}") from None
    except (KeyError, TypeError) as error:
        raise DrivenError(f"{path}: garbled driven result: {type(error).__name__}: "
                          f"{error}") from None
    return data


def tables(cell, corner_name, runs, pins):
    """Greatest driven C1 and C2 over the states of each pin and edge, in the
    shape of liberty.receiver_tables."""
    from . import cells, liberty
    results = [read_state(Path(runs) / corner_name / cell / state.name / "driven.json",
                          cell, corner_name, state.name) for state in cells.states(cell)]
    # a pin and edge that some state could not measure has no table, only the
    # reason of the first such state in order
    failed = {}
    for result in results:
        for curve in result["pincap"]:
            if "error" in curve:
                failed.setdefault((curve["pin"], curve["edge"]),
                                  f"state {result['state']}: {curve['error']}")
    kept = [dict(result, pincap=[curve for curve in result["pincap"]
                                 if (curve["pin"], curve["edge"]) not in failed])
            for result in results]
    try:
        found = liberty.receiver_tables(kept, pins, edges_required=False)
    except liberty.LibertyError as error:
        raise DrivenError(f"{cell} at {corner_name}: {error}") from None
    for (pin, edge), reason in failed.items():
        found.setdefault(pin, {})[edge] = {"error": reason}
    missing = [(pin, edge) for pin in pins for edge in ("rise", "fall")
               if edge not in found.get(pin, {})]
    if missing:
        raise DrivenError(f"{cell} at {corner_name}: no state gives "
                          f"{', '.join(f'{pin} {edge}' for pin, edge in missing)}")
    return found
