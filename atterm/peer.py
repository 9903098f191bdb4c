# ------------------------------------------------------------------------------
# peer.py             CharLib peer run and its comparison report
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import reports, shipped, spice
from .corners import corner, model_card
from .netlist import extract

# CharLib 1.0.0 input capacitance step (TestManager._run_input_capacitance)
SWEEP    = ".ac dec 100 10Hz 10GHz"
DRIVE_A  = 1e-6
AC_KEY   = "1e+09"

PACKAGES = ("charlib", "PySpice", "liberty-parser")
PROBE_MODES = ("tt_card", "pre_osdi")
ANSI = re.compile(r"\x1b\[[0-9;]*m")
LOGGED = re.compile(r" - ERROR - (.*)$")
UNIT = re.compile(r'^"?1\s*([afpnu]?)f"?$', re.IGNORECASE)
TO_FF = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}

# CharLib writes six decimals of its pF unit
CHARLIB_HALF_STEP_FF = 0.0005


class PeerError(RuntimeError):
    pass


def _relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def _write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def _read_json(path):
    path = Path(path)
    if not path.is_file():
        raise PeerError(f"{path} missing; run make peer")
    return json.loads(path.read_text())


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Netlists and configuration
# ------------------------------------------------------------------------------
def cell_first(text, cell):
    # CharLib takes the first .subckt line that contains the cell name as the
    # cell's own, and the kit places the PM_ parasitic blocks ahead of it
    lines = text.splitlines()
    header = f".subckt {cell.lower()} "
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(header)]
    if len(starts) != 1:
        raise PeerError(f"{cell}: {len(starts)} .subckt lines of the cell itself")
    start = starts[0]
    end = next((index for index in range(start, len(lines))
                if lines[index][:5].lower() == ".ends"), None)
    if end is None:
        raise PeerError(f"{cell}: no .ends after the cell's .subckt line")
    return "\n".join(lines[start:end + 1] + lines[:start] + lines[end + 1:]) + "\n"


def input_pins(cell, corner_name, ports):
    inputs = shipped.pin_capacitances(cell, corner_name)
    return [port for port in ports if port in inputs]


def _yaml(tree, depth=0):
    # JSON scalars and flow lists are valid YAML, so only the nesting is written
    lines = []
    for key, value in tree.items():
        if isinstance(value, dict):
            lines.append(f"{'  ' * depth}{key}:")
            lines.extend(_yaml(value, depth + 1))
        else:
            lines.append(f"{'  ' * depth}{key}: {json.dumps(value)}")
    return lines


def configuration(name, cells, folder, simulator, models, corner_name):
    settings = corner(corner_name)
    header = shipped.header(next(iter(cells)), corner_name)
    time_unit = header["time_unit"].lstrip("1")
    scale, unit = header["capacitive_load_unit"]
    load_pf = scale * TO_FF[unit[0].lower()] / 1e3
    tree = {
        "settings": {
            "lib_name": name,
            "simulator": simulator,
            "results_dir": str(Path(folder).resolve() / "results"),
            "debug_dir": str(Path(folder).resolve() / "debug"),
            # PySpice 1.5 has no prefixed unit for fF, with which CharLib writes a
            # unit of "1" and every value as 0.000000, so pF is used
            "units": {"time": time_unit, "voltage": "V", "current": "uA",
                      "capacitive_load": "pF", "leakage_power": "nW", "energy": "pJ"},
            "named_nodes": {"vdd": {"name": "VDD", "voltage": settings["vdd"]},
                            "vss": {"name": "VSS", "voltage": 0.0}},
            "temperature": settings["temp"],
        },
        "cells": {},
    }
    # slews and loads are not used by the capacitance step, but CharLib needs them
    for cell, (netlist, pins) in cells.items():
        tree["cells"][cell] = {
            "netlist": str(Path(netlist).resolve()),
            "models": [str(model) for model in models],
            "inputs": pins,
            "outputs": [],
            "functions": [],
            "slews": shipped.input_slews(cell, corner_name),
            "loads": [shipped.least_output_load(cell, corner_name) * load_pf],
        }
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "charlib.yml").write_text("\n".join(_yaml(tree)) + "\n")
    spice.write_spiceinit(folder)


def osdi_models(folder, corner_name):
    # ngspice -s reads no .spiceinit, so the OSDI library and the thread count
    # are loaded by pre_ commands ahead of the model card
    osdi = spice.kit_root() / "asap7/models/osdi/bsimcmg.osdi"
    path = Path(folder) / "models_pre_osdi.sp"
    path.write_text(f".control\npre_set num_threads=1\npre_osdi {osdi}\n.endc\n"
                    f".include {model_card(corner_name)}\n")
    return path.resolve()


# ------------------------------------------------------------------------------
# CharLib runs
# ------------------------------------------------------------------------------
def run_charlib(charlib, folder):
    folder = Path(folder)
    env = dict(os.environ, MPLBACKEND="Agg", OMP_NUM_THREADS="1")
    before = _cpu()
    started = time.time()
    proc = subprocess.run([str(Path(charlib).resolve()), "--debug", "run", "."],
                          cwd=folder, env=env, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    wall = time.time() - started
    cpu = _cpu() - before
    (folder / "charlib.log").write_text(proc.stdout + proc.stderr)
    logged = []
    for line in ANSI.sub("", proc.stdout + proc.stderr).splitlines():
        found = LOGGED.search(line)
        if found and found.group(1).strip() not in logged:
            logged.append(found.group(1).strip())
    error, detail = exception(proc.stderr) if proc.returncode else ("", [])
    status = {
        "command": f"cd {_relative(folder)} && {Path(charlib).resolve()} --debug run .",
        "exit": proc.returncode,
        "error": error,
        "detail": detail,
        "logged_errors": logged,
        "cpu_s": round(cpu, 3),
        "wall_s": round(wall, 3),
    }
    _write_json(folder / "status.json", status)
    return status


def exception(stderr):
    """The exception line of the last traceback and the lines of its message after it."""
    lines = ANSI.sub("", stderr).splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Traceback")]
    if not starts:
        tail = [line.strip() for line in lines if line.strip()]
        return (tail[-1] if tail else "no error text"), []
    for index in range(starts[-1] + 1, len(lines)):
        if lines[index] and not lines[index][0].isspace():
            detail = [line.strip() for line in lines[index + 1:] if line.strip()]
            return lines[index].strip(), detail
    return "traceback without an exception line", []


def debug_deck(folder, cell, pin):
    return Path(folder) / "debug" / cell.upper() / "input_capacitance" / f"{pin.upper()}.sp"


def instantiated(deck):
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith("xdut "):
            return line.split()[-1]
    raise PeerError(f"{deck}: no Xdut line")


def replay(deck, folder):
    """CharLib's own deck and fit, with ngspice run directly instead of through PySpice."""
    lines = Path(deck).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise PeerError(f"{deck}: does not end in .end")
    text = "\n".join(lines[:-1] + [SWEEP, ".control", "run", "write replay.raw v(vin)",
                                   ".endc", ".end"]) + "\n"
    before = _cpu()
    try:
        spice.run(text, folder, name="replay")
    except spice.SpiceError as error:
        log = Path(folder) / "replay.log"
        found = [line.strip() for line in log.read_text().splitlines()
                 if line.startswith("Error")] if log.is_file() else []
        return {"c_ff": None, "error": "; ".join(found[:2]) or str(error),
                "cpu_s": round(_cpu() - before, 3)}
    cpu = _cpu() - before
    plot = spice.read_raw(Path(folder) / "replay.raw")[0]
    frequency = plot["frequency"].real
    impedance = np.abs(plot["v(vin)"]) / DRIVE_A
    slope, _ = np.polyfit(frequency, np.reciprocal(impedance) / (2 * np.pi), 1)
    return {"c_ff": float(slope) * 1e15, "cpu_s": round(cpu, 3), "points": len(frequency)}


def versions(charlib):
    python = Path(charlib).parent / "python"
    script = ("import importlib.metadata as m; "
              f"print(' '.join(m.version(p) for p in {PACKAGES!r}))")
    found = subprocess.run([str(python), "-c", script], stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True, check=True)
    listed = dict(zip(PACKAGES, found.stdout.split()))
    banner = subprocess.run(["ngspice", "--version"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True).stdout
    match = re.search(r"ngspice-\S+", banner)
    listed["ngspice"] = match.group(0) if match else "unknown"
    return listed


def run(cells, corner_name, charlib, folder):
    folder = Path(folder)
    if not Path(charlib).is_file():
        raise PeerError(f"CharLib not installed at {charlib}")
    for part in ("netlists", "runs", "replay"):
        shutil.rmtree(folder / part, ignore_errors=True)
    summary = {"corner": corner_name, "date": time.strftime("%Y-%m-%d", time.gmtime()),
               "cells": {}, "runs": {}, "versions": versions(charlib)}

    # netlists as extracted and with the cell first
    plan = {}
    for cell in cells:
        netlist = extract(cell)
        extracted = folder / "netlists" / f"{cell}.sp"
        ordered = folder / "netlists" / f"{cell}.cell_first.sp"
        extracted.parent.mkdir(parents=True, exist_ok=True)
        extracted.write_text(netlist.text)
        ordered.write_text(cell_first(netlist.text, cell))
        pins = input_pins(cell, corner_name, netlist.ports)
        plan[cell] = (extracted, ordered, pins)
        summary["cells"][cell] = {"pins": pins, "netlist": _relative(extracted),
                                  "cell_first": _relative(ordered)}

    # every pin of a cell on the netlist as extracted
    card = model_card(corner_name)
    for cell, (extracted, _, pins) in plan.items():
        where = folder / "runs" / "extracted" / cell
        configuration(f"{cell}_extracted", {cell: (extracted, pins)}, where,
                      "ngspice-shared", [card], corner_name)
        status = run_charlib(charlib, where)
        status.update(kind="extracted", cell=cell, pins=pins, simulator="ngspice-shared",
                      instantiated={pin: instantiated(debug_deck(where, cell, pin))
                                    for pin in pins if debug_deck(where, cell, pin).is_file()})
        summary["runs"][f"extracted/{cell}"] = status

    # one pin a run on the netlist with the cell first, each deck replayed
    for cell, (_, ordered, pins) in plan.items():
        for pin in pins:
            where = folder / "runs" / "pins" / cell / pin
            configuration(f"{cell}_{pin}", {cell: (ordered, [pin])}, where,
                          "ngspice-shared", [card], corner_name)
            status = run_charlib(charlib, where)
            status.update(kind="pin", cell=cell, pins=[pin], simulator="ngspice-shared")
            deck = debug_deck(where, cell, pin)
            if deck.is_file():
                status["instantiated"] = {pin: instantiated(deck)}
                status["replay"] = replay(deck, folder / "replay" / cell / pin)
            summary["runs"][f"pins/{cell}/{pin}"] = status

    # ngspice server mode, the simulator CharLib offers besides the shared library
    cell = cells[0]
    _, ordered, pins = plan[cell]
    for mode in PROBE_MODES:
        where = folder / "runs" / "server" / mode
        where.mkdir(parents=True, exist_ok=True)
        models = [card] if mode == "tt_card" else [osdi_models(where, corner_name)]
        configuration(f"{cell}_{mode}", {cell: (ordered, pins[:1])}, where,
                      "ngspice-subprocess", models, corner_name)
        status = run_charlib(charlib, where)
        status.update(kind="server", cell=cell, pins=pins[:1], simulator="ngspice-subprocess",
                      models=[_relative(model) for model in models])
        summary["runs"][f"server/{mode}"] = status

    _write_json(folder / "peer.json", summary)
    return summary


# ------------------------------------------------------------------------------
# Liberty reading
# ------------------------------------------------------------------------------
def _parse(path, what):
    return shipped.read_liberty(path, PeerError, what)


def _load_scale(library, path):
    # CharLib writes the unit as one string ("1pF"), the kit as a pair (1,pf)
    unit = library["capacitive_load_unit"]
    if isinstance(unit, list):
        return shipped.load_unit_ff(library, PeerError, str(path))
    match = UNIT.match(str(unit)) if unit is not None else None
    if match is None:
        raise PeerError(f"{path}: capacitive_load_unit {unit} is not a capacitance unit")
    return TO_FF[match.group(1).lower()]


def peer_capacitances(path, what):
    """Input pin capacitance in fF per (cell, pin), names in upper case."""
    library = _parse(path, what)
    scale = _load_scale(library, path)
    found = {}
    for group in library.get_groups("cell"):
        for pin in group.get_groups("pin"):
            if str(pin["direction"]) != "input":
                continue
            where = f"{path}: {group.args[0]} pin {pin.args[0]}"
            value = pin["capacitance"]
            if value is None:
                raise PeerError(f"{where} has no capacitance")
            try:
                number = float(value)
            except (TypeError, ValueError):
                number = None
            if number is None or not math.isfinite(number):
                raise PeerError(f"{where}: capacitance {value} is not a number")
            key = (str(group.args[0]).upper(), str(pin.args[0]).upper())
            if key in found:
                raise PeerError(f"{where} is written twice")
            found[key] = number * scale
    return found


def charlib_capacitances(path):
    return peer_capacitances(path, "CharLib Liberty")


def _pin_values(pin):
    entry = {}
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if pin[name] is not None:
            entry[name] = float(pin[name])
    for attribute in pin.attributes:
        if attribute.name in ("rise_capacitance_range", "fall_capacitance_range"):
            entry[attribute.name] = tuple(float(x) for x in attribute.value)
    return entry


def library_capacitances(path, cells):
    library = _parse(path, "atterm Liberty")
    found = {}
    for cell in cells:
        groups = library.get_groups("cell", cell)
        if not groups:
            raise PeerError(f"{cell} not in {path}")
        found[cell] = {str(pin.args[0]): _pin_values(pin)
                       for pin in groups[0].get_groups("pin")
                       if str(pin["direction"]) == "input"}
    return found


def charlib_value(status, folder, name, cell, pin):
    """CharLib's own written value of one pin, or None where its run failed."""
    if status["exit"] != 0:
        return None
    path = Path(folder) / "runs" / name / "results" / f"{cell}_{pin}.lib"
    values = charlib_capacitances(path)
    key = (cell.upper(), pin.upper())
    if key not in values:
        raise PeerError(f"{path}: no input pin {pin} of {cell}")
    return values[key]


# ------------------------------------------------------------------------------
# atterm's own results
# ------------------------------------------------------------------------------
def all_low_ac(runs, corner_name, cell):
    """Diagonal of the AC matrix at 1 GHz in the state with every input low."""
    for result in reports.results(runs, corner_name, cell):
        if any(result["levels"].values()):
            continue
        path = Path(runs) / corner_name / cell / result["state"] / "matrix.json"
        matrix = _read_json(path)["matrix"]
        ports = matrix["ports"]
        values = matrix["ac_ff"][AC_KEY]
        return result["state"], {port: values[index][index] for index, port in enumerate(ports)}
    raise PeerError(f"{cell}: no state with every input low")


def atterm_timing(runs, corner_name, cell):
    cpu = 0.0
    capacitances = 0
    states = 0
    dates = set()
    for result in reports.results(runs, corner_name, cell):
        cpu += result["run"]["child_cpu_s"]
        capacitances += sum(len(curve["c_free_ff"]) for curve in result["pincap"])
        states += 1
        path = Path(runs) / corner_name / cell / result["state"] / "result.json"
        dates.add(time.strftime("%Y-%m-%d", time.gmtime(path.stat().st_mtime)))
    return {"states": states, "capacitances": capacitances, "cpu_s": cpu, "dates": dates}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def difference(value, reference):
    if value is None or reference is None:
        return None, None
    delta = value - reference
    share = 100.0 * delta / reference if reference else None
    return delta, share


def compare(peer, atterm, ship, stand_in):
    """One row per pin; the peer value is CharLib's own where it wrote one, else its replayed deck."""
    rows = []
    for (cell, pin), entry in peer.items():
        own = atterm[cell][pin]
        value = entry["charlib"] if entry["charlib"] is not None else entry["replay"]
        source = "CharLib" if entry["charlib"] is not None else "replayed deck"
        row = {"cell": cell, "pin": pin, "peer": value, "source": source, **entry,
               "atterm": own, "shipped": ship[cell][pin], "stand_in": stand_in.get((cell, pin))}
        row["to_atterm"] = difference(value, own.get("capacitance"))
        row["to_shipped"] = difference(value, ship[cell][pin].get("capacitance"))
        row["to_stand_in"] = difference(value, row["stand_in"])
        row["position"] = position(value, own)
        rows.append(row)
    return rows


def position(value, own):
    ranges = [own[name] for name in ("rise_capacitance_range", "fall_capacitance_range")
              if name in own]
    if value is None or not ranges:
        return "none"
    least = min(low for low, _ in ranges)
    greatest = max(high for _, high in ranges)
    if value < least:
        return "below"
    return "above" if value > greatest else "inside"


def _number(value, digits=4):
    return "none" if value is None else f"{value:.{digits}f}"


def _signed(value, digits=4):
    return "none" if value is None else f"{value:+.{digits}f}"


def _range(values):
    return "none" if values is None else f"{values[0]:.4f} to {values[1]:.4f}"


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
MODEL_CARD_NOTES = re.compile(r"^(\.model |unrecognized parameter |Warning: Model issue )")


def report(cells, corner_name, folder, lib, runs, out, ship=None):
    ship = ship or shipped.pin_capacitances
    folder = Path(folder)
    summary = _read_json(folder / "peer.json")
    if "date" not in summary:
        raise PeerError(f"{folder / 'peer.json'} has no run date; run make peer again")
    atterm = library_capacitances(lib, cells)
    shipped_values = {cell: ship(cell, corner_name) for cell in cells}

    # per pin: CharLib's value, its replayed deck and the own AC stand-in
    peer = {}
    stand_in = {}
    states = {}
    for cell in cells:
        if cell not in summary["cells"]:
            raise PeerError(f"{cell} not in {folder / 'peer.json'}")
        states[cell], diagonal = all_low_ac(runs, corner_name, cell)
        for pin in summary["cells"][cell]["pins"]:
            name = f"pins/{cell}/{pin}"
            if name not in summary["runs"]:
                raise PeerError(f"no CharLib run {name} in {folder / 'peer.json'}")
            status = summary["runs"][name]
            placed = status.get("instantiated", {}).get(pin)
            if placed is None or "replay" not in status:
                raise PeerError(f"{name}: CharLib wrote no deck, so nothing stands for it")
            if placed.upper() != cell.upper():
                raise PeerError(f"{name}: CharLib placed {placed}, not {cell}")
            peer[(cell, pin)] = {"charlib": charlib_value(status, folder, name, cell, pin),
                                 "replay": status["replay"]["c_ff"],
                                 "replay_error": status["replay"].get("error")}
            stand_in[(cell, pin)] = diagonal[pin]
    rows = compare(peer, atterm, shipped_values, stand_in)

    lines = ["Generated by `make peer`, which runs `atterm peer run` and `atterm peer report`, "
             f"from the CharLib runs under `{_relative(folder)}`; do not edit.", "",
             f"# CharLib peer comparison at {corner_name}", ""]
    lines += _summary_text(summary, rows)
    lines += _values_table(rows, states)
    lines += _differences_table(rows)
    lines += _counterparts_table()
    lines += _runs_table(summary, folder)
    lines += _timing_table(summary, rows, runs, corner_name, cells)
    lines += _setup_text(summary)
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return rows


def _span(values, digits=1):
    values = [value for value in values if value is not None]
    if not values:
        return "none"
    return f"{min(values):+.{digits}f} to {max(values):+.{digits}f}"


def _summary_text(summary, rows):
    versions = summary["versions"]
    written = sum(row["charlib"] is not None for row in rows)
    pin_runs = [summary["runs"][f"pins/{row['cell']}/{row['pin']}"] for row in rows]
    errors = sorted({status["error"] for status in pin_runs if status["exit"] != 0})
    compared = [row for row in rows if row["peer"] is not None]
    text = [f"CharLib {versions['charlib']} was run on the sample cells at {summary['corner']} "
            "with the kit's model card, BSIM-CMG loaded through OSDI and the netlists that "
            "atterm simulates. CharLib measures one capacitance per input pin, as the slope "
            "of the admittance magnitude over an AC sweep from 10 Hz to 10 GHz, with every "
            "input at 0 V. Its README asks for a PySpice fork that is not reachable here, so "
            f"PySpice {versions['PySpice']} from PyPI was installed instead (README, section "
            f"2). Every figure comes from the local run of {summary['date']} by `make peer`.",
            ""]
    every = "Every pin run" if not written else "Every other pin run"
    text.append(f"CharLib wrote a capacitance for {written} of {len(rows)} pins. "
                + (f"{every} stopped with {' or '.join(f'`{e}`' for e in errors)} "
                   "(section 4). " if errors else "")
                + "Every pin's deck, as `charlib --debug` wrote it, is also run again by "
                "ngspice in batch mode with CharLib's sweep and reduced by CharLib's own fit. "
                "Where CharLib wrote no value, this replayed value is the peer value. It is "
                "atterm's work on CharLib's circuit, not CharLib's output.")
    text.append("")
    gap = largest_gap(rows)
    if gap is not None:
        size = abs(gap["charlib"] - gap["replay"])
        within = "within" if size <= CHARLIB_HALF_STEP_FF else "beyond"
        text.append(f"CharLib's own value and its replayed deck differ by at most {size:.4f} fF "
                    f"({gap['cell']} {gap['pin']}), {within} the rounding of the six decimals "
                    "of pF that CharLib writes.")
        text.append("")
    text.append("The own check that stands in is the diagonal of atterm's AC matrix at 1 GHz "
                "in the state with every input low, which is the same small-signal quantity "
                "at the same input levels. It is solved in the CI matrix sample and held "
                "against the charge and energy forms by the matrix checks. signoff's "
                "charge-over-swing check, which runs in CI, is the independent check of the "
                "written rise and fall values.")
    text.append("")
    if compared:
        inside = [row for row in compared if row["position"] == "inside"]
        below = sum(row["position"] == "below" for row in compared)
        above = sum(row["position"] == "above" for row in compared)
        text.append(
            f"Over the {len(compared)} pins with a peer value, it differs from the stand-in "
            f"by {_span([row['to_stand_in'][0] for row in compared], 4)} fF, from atterm's "
            f"`capacitance` by {_span([row['to_atterm'][1] for row in compared])}% and from "
            f"the shipped `capacitance` by {_span([row['to_shipped'][1] for row in compared])}%. "
            f"It lies below the union of atterm's rise and fall ranges for {below} pins, "
            f"above it for {above} and inside it for {len(inside)}"
            + (f", at most {max(_fraction(row) for row in inside):.2f} of the way from the "
               "least to the greatest" if inside else "")
            + ". A small-signal value in one state therefore compares with the low end of "
            "atterm's ranges and not with the written value, which is their greatest.")
        text.append("")
    return text


def largest_gap(rows):
    """The row whose CharLib value lies furthest from its replayed deck, or None."""
    both = [row for row in rows if row["charlib"] is not None and row["replay"] is not None]
    if not both:
        return None
    return max(both, key=lambda row: abs(row["charlib"] - row["replay"]))


def _fraction(row):
    ranges = [row["atterm"][name] for name in ("rise_capacitance_range", "fall_capacitance_range")]
    least = min(low for low, _ in ranges)
    greatest = max(high for _, high in ranges)
    return (row["peer"] - least) / (greatest - least)


def _values_table(rows, states):
    solved = ", ".join(f"{state} ({cell})" for cell, state in states.items())
    lines = ["## 1 Pin capacitance", "",
             "The following table gives every input pin in fF. The atterm AC column is the "
             f"stand-in, solved in the states {solved}.", "",
             "| cell | pin | CharLib | CharLib deck replayed | atterm AC, inputs low "
             "| atterm capacitance | atterm rise | atterm fall | atterm rise range "
             "| atterm fall range | shipped capacitance | shipped rise | shipped fall "
             "| shipped rise range | shipped fall range |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        own, ship = row["atterm"], row["shipped"]
        charlib = "no value" if row["charlib"] is None else _number(row["charlib"])
        lines.append(
            f"| {row['cell']} | {row['pin']} | {charlib} | {_number(row['replay'])} "
            f"| {_number(row['stand_in'])} | {_number(own.get('capacitance'))} "
            f"| {_number(own.get('rise_capacitance'))} | {_number(own.get('fall_capacitance'))} "
            f"| {_range(own.get('rise_capacitance_range'))} "
            f"| {_range(own.get('fall_capacitance_range'))} "
            f"| {_number(ship.get('capacitance'))} | {_number(ship.get('rise_capacitance'))} "
            f"| {_number(ship.get('fall_capacitance'))} "
            f"| {_range(ship.get('rise_capacitance_range'))} "
            f"| {_range(ship.get('fall_capacitance_range'))} |")
    lines.append("")
    unsolved = [row for row in rows if row["replay"] is None]
    if unsolved:
        lines.append("CharLib's own deck has no operating point in ngspice for the following "
                     "pins, so they have no peer value.")
        lines.append("")
        lines += [f"- {row['cell']} {row['pin']}: `{row['replay_error']}`" for row in unsolved]
        lines.append("")
    return lines


def _differences_table(rows):
    lines = ["## 2 Differences", "",
             "The following table gives the peer value less each reference, in fF and as a "
             "share of the reference, and where the peer value lies against the union of "
             "atterm's rise and fall ranges. A positive difference means that the peer value "
             "is larger.", "",
             "| cell | pin | peer value from | less atterm AC (fF) | less atterm capacitance (fF) "
             "| (%) | less shipped capacitance (fF) | (%) | in atterm's ranges |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        stand_in, _ = row["to_stand_in"]
        own, own_share = row["to_atterm"]
        ship, ship_share = row["to_shipped"]
        source = row["source"] if row["peer"] is not None else "none"
        lines.append(f"| {row['cell']} | {row['pin']} | {source} | {_signed(stand_in)} "
                     f"| {_signed(own)} | {_signed(own_share, 1)} | {_signed(ship)} "
                     f"| {_signed(ship_share, 1)} | {row['position']} |")
    lines.append("")
    return lines


def _counterparts_table():
    return [
        "## 3 Attributes without a CharLib counterpart", "",
        "CharLib 1.0.0 measures one capacitance per pin at a single DC point. The following "
        "table lists what atterm writes or keeps that CharLib has no counterpart for.", "",
        "| attribute or data | atterm | CharLib 1.0.0 |",
        "|---|---|---|",
        "| `rise_capacitance` | greatest rising-edge value over every state and slew "
        "| written as 0, because its `Pin` never sets it |",
        "| `fall_capacitance` | greatest falling-edge value over every state and slew "
        "| written as 0, for the same reason |",
        "| `rise_capacitance_range` | least and greatest rising-edge value | not written |",
        "| `fall_capacitance_range` | least and greatest falling-edge value | not written |",
        "| state | every static state of the cell, stored bit included | one operating point "
        "with every input at 0 V through 10 GOhm, stored bit left to the solver |",
        "| slew | threshold charge at every slew of the input index, with the points added "
        "to it | none, small-signal AC |",
        "| output | free with the least load of the cell's own tables, and held "
        "| 1 pF and 10 GOhm to ground |",
        "| Miller part | free less held, per state and slew | none |",
        "| terminal matrix | charge, energy and AC forms per state | none |",
        "",
    ]


def _runs_table(summary, folder):
    lines = ["## 4 CharLib runs", "",
             f"Each run is `charlib --debug run .` from `{_relative(folder)}/venv/bin`, "
             f"started in the folder `{_relative(folder)}/runs/RUN` that holds its "
             "`charlib.yml` and a `.spiceinit` with `set num_threads=1` and the `osdi` line. "
             "The following table gives every run, the subcircuit that CharLib placed as the "
             "cell, and how the run ended.", "",
             "| run | netlist | simulator | pins | placed | exit | exception |",
             "|---|---|---|---|---|---|---|"]
    for name, status in summary["runs"].items():
        netlist = "as extracted" if status["kind"] == "extracted" else "cell first"
        placed = sorted(set(status.get("instantiated", {}).values())) or ["none"]
        error = f"`{status['error']}`".replace("|", "\\|") if status["error"] else "none"
        lines.append(f"| {name} | {netlist} | {status['simulator']} | {' '.join(status['pins'])} "
                     f"| {', '.join(placed)} | {status['exit']} | {error} |")
    lines.append("")

    extracted = 0
    misplaced = 0
    written = []
    for name, status in summary["runs"].items():
        if status["kind"] != "extracted":
            continue
        extracted += 1
        placed = status.get("instantiated", {}).values()
        misplaced += any(cell.upper() != status["cell"].upper() for cell in placed)
        if status["exit"] == 0:
            path = Path(folder) / "runs" / name / "results" / f"{status['cell']}_extracted.lib"
            written += list(charlib_capacitances(path).values())
    if written:
        values = (f"all {_number(written[0])} fF" if min(written) == max(written) else
                  f"from {_number(min(written))} to {_number(max(written))} fF")
    else:
        values = "none"
    lines.append(
        f"On the netlists as extracted, CharLib placed a PM_ parasitic subcircuit as the cell "
        f"in {misplaced} of {extracted} cells, because it takes the first `.subckt` line that "
        "contains the cell name as the cell's own, and the kit places the PM_ blocks first. "
        f"The pin was left unconnected, {len(written)} capacitances were written ({values}), "
        "and no error was reported. The pin runs therefore use the same text with the "
        "cell's own block moved ahead of its PM_ blocks.")
    lines.append("")

    logged = []
    for status in summary["runs"].values():
        if status["kind"] == "pin" and status["exit"] != 0:
            for message in status["logged_errors"]:
                if message not in logged and not MODEL_CARD_NOTES.match(message):
                    logged.append(message)
    if logged:
        lines.append("PySpice logs every line that ngspice writes to standard error as an "
                     "error. Apart from the notes on the model card, which arrive while the "
                     "circuit loads, the pin runs that ended in an error logged the following "
                     "distinct lines.")
        lines.append("")
        lines += [f"    {message}" for message in logged]
        lines.append("")

    lines.append("The two server-mode runs try the other ngspice simulator that CharLib "
                 "offers. ngspice -s reads no `.spiceinit`, so the first finds no BSIM-CMG "
                 "model. The second loads it by `pre_osdi` and `pre_set num_threads=1` in a "
                 "model file ahead of the card, and then PySpice cannot read the raw data, "
                 "because ngspice writes a compatibility note ahead of its header. The "
                 "exception of each, with any ngspice text that it carries, is given below.")
    lines.append("")
    for name, status in summary["runs"].items():
        if status["kind"] == "server":
            lines.append(f"{name}:")
            lines.append("")
            lines += [f"    {line}" for line in [status["error"]] + status["detail"]]
            lines.append("")
    lines.append("The full log of every run is `charlib.log` in its folder.")
    lines.append("")
    return lines


def _timing_table(summary, rows, runs, corner_name, cells):
    lines = ["## 5 Run time", "",
             "Every ngspice run of both tools used one thread. CharLib's figure is the CPU "
             "time of its whole process for each pin, Python start-up included, divided by "
             "the values that it wrote. The replay figure is ngspice alone on the same decks, "
             "divided by the decks that gave a value. atterm's figure is the ngspice CPU time "
             "of every state of the cell (preamble, free and held edges) from `result.json`, "
             "divided by its free-case capacitances (one per input pin and slew in each state) "
             "and by its input pins. Each ratio is atterm's figure over CharLib's. The last "
             "row adds up the cells for which CharLib wrote every pin, so that both tools are "
             "counted on the same cells. The following table gives core-seconds.", "",
             "| cell | pins | CharLib values | CharLib per value | replayed deck per value "
             "| atterm states | atterm capacitances | atterm per capacitance | atterm per pin "
             "| ratio per capacitance | ratio per pin |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    keys = ("pins", "written", "process", "replayed", "replay", "states", "capacitances", "cpu")
    totals = dict.fromkeys(keys, 0)
    spent = {"process": 0.0, "replay": 0.0, "cpu": 0.0}
    dates = set()
    for cell in cells:
        cell_rows = [row for row in rows if row["cell"] == cell]
        statuses = [summary["runs"][f"pins/{cell}/{row['pin']}"] for row in cell_rows]
        own = atterm_timing(runs, corner_name, cell)
        dates |= own["dates"]
        figures = {
            "pins": len(cell_rows),
            "written": sum(row["charlib"] is not None for row in cell_rows),
            "process": sum(status["cpu_s"] for status in statuses),
            "replayed": sum(row["replay"] is not None for row in cell_rows),
            "replay": sum(status["replay"]["cpu_s"] for status in statuses),
            "states": own["states"],
            "capacitances": own["capacitances"],
            "cpu": own["cpu_s"],
        }
        lines.append(_timing_row(cell, figures))
        for key in spent:
            spent[key] += figures[key]
        if figures["written"] == figures["pins"]:
            for key in keys:
                totals[key] += figures[key]
    lines.append(_timing_row("all with every value", totals))
    lines.append("")
    lines.append(f"In total CharLib's pin runs took {spent['process']:.1f} core-seconds, the "
                 f"failed ones included, and the replays {spent['replay']:.1f}, against "
                 f"{spent['cpu']:.1f} for atterm's states, whose `result.json` files are read "
                 f"as they lie under `build/runs` (local run of {', '.join(sorted(dates))}).")
    lines.append("")
    return lines


def _timing_row(cell, figures):
    def per(spent, count):
        return figures[spent] / figures[count] if figures[count] else None

    charlib = per("process", "written")
    own_capacitance = per("cpu", "capacitances")
    own_pin = per("cpu", "pins")
    return (f"| {cell} | {figures['pins']} | {figures['written']} | {_number(charlib, 3)} "
            f"| {_number(per('replay', 'replayed'), 3)} | {figures['states']} "
            f"| {figures['capacitances']} | {_number(own_capacitance, 3)} "
            f"| {_number(own_pin, 1)} | {_ratio(own_capacitance, charlib)} "
            f"| {_ratio(own_pin, charlib)} |")


def _ratio(value, reference):
    if value is None or not reference:
        return "none"
    return f"{value / reference:.2f}"


def _setup_text(summary):
    versions = summary["versions"]
    return ["## 6 Set-up", "",
            "The run used the tools in the following table. The Python packages were "
            "installed by `make peer` into `build/peer/venv`, apart from the project's `.venv`.",
            "", "| tool | version |", "|---|---|"] + \
           [f"| {name} | {version} |" for name, version in versions.items()] + [""]
