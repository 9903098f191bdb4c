# ------------------------------------------------------------------------------
# sta.py              OpenSTA runs on the written library
# ------------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import cells, paths
from .corners import corner
from .shipped import flow_home
from .state import write_json

SCRIPTS = Path(__file__).resolve().parent.parent / "sta"
EDGES = {"rise": "^", "fall": "v"}
# OpenSTA loads max paths with the greatest end of a range, min paths with the least
DELAYS = {"max": "greatest", "min": "least"}
UNITS = {"time": "1ps", "capacitance": "1fF"}
DIGITS_LOAD = 6

# every line that the two scripts can print, and nothing else
LINES = (
    ("blank",     r"^\s*$"),
    ("unit",      r"^ (?P<name>time|capacitance|resistance|voltage|current|power|distance) (?P<value>\S+)$"),
    ("path",      r"^path (?P<instance>\w+)/(?P<pin>\w+) (?P<edge>rise|fall) (?P<delay>max|min)$"),
    ("load",      r"^load (?P<instance>\w+)/(?P<pin>\w+)$"),
    ("start",     r"^Startpoint: (?P<name>\S+) \(input port\)$"),
    ("end",       r"^Endpoint: (?P<name>\S+) \(internal pin\)$"),
    ("group",     r"^Path Group: unconstrained$"),
    ("type",      r"^Path Type: (?P<delay>max|min)$"),
    ("columns",   r"^\s+Cap\s+Slew\s+Delay\s+Time\s+Description$"),
    ("rule",      r"^-+$"),
    ("row",       r"^(?P<numbers>(?:\s+-?\d+\.\d+){2,4}) (?P<edge>[\^v]) (?P<what>.+)$"),
    ("arrival",   r"^\s+(?P<time>-?\d+\.\d+)\s+data arrival time$"),
    ("free",      r"^\(Path is unconstrained\)$"),
    ("net",       r"^Net (?P<name>\S+)$"),
    ("net_cap",   r"^ (?P<kind>Pin|Wire|Total) capacitance: (?P<low>\d+\.\d+)(?:-(?P<high>\d+\.\d+))?$"),
    ("count",     r"^ Number of (?P<kind>drivers|loads|pins): (?P<count>\d+)$"),
    ("pins",      r"^(?P<kind>Driver|Load) pins$"),
    ("pin_line",  r"^ (?P<name>\S+) (?P<direction>input|output) \((?P<cell>\w+)\)"
                  r"(?: (?P<low>\d+\.\d+)(?:-(?P<high>\d+\.\d+))?)?$"),
)
PATTERNS = [(kind, re.compile(text)) for kind, text in LINES]


class StaError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def names(cell, pin):
    return {"input": f"in_{cell}_{pin}", "first": f"first_{cell}_{pin}",
            "second": f"second_{cell}_{pin}", "middle": f"middle_{cell}_{pin}",
            "net": f"drive_{cell}_{pin}"}


def cell_pins(cell):
    _, family = cells.family_of(cell)
    return cells.input_pins(family), cells.output_pins(family)


def verilog(cell_names, top, drivers):
    """Two inverters onto every input pin; the cell instance carries the cell's name."""
    ports, body = [], []
    for cell in cell_names:
        inputs, outputs = cell_pins(cell)
        connections = []
        for pin in inputs:
            net = names(cell, pin)
            ports.append(f"  input {net['input']};")
            body += [f"  wire {net['middle']}, {net['net']};",
                     f"  {drivers[0]} {net['first']} (.A({net['input']}), .Y({net['middle']}));",
                     f"  {drivers[1]} {net['second']} (.A({net['middle']}), .Y({net['net']}));"]
            connections.append(f".{pin}({net['net']})")
        for pin in outputs:
            ports.append(f"  output out_{cell}_{pin};")
            connections.append(f".{pin}(out_{cell}_{pin})")
        body.append(f"  {cell} {cell} ({', '.join(connections)});")
    port_names = [line.split()[1].rstrip(";") for line in ports]
    return "\n".join([f"module {top} ({', '.join(port_names)});"] + ports + body
                     + ["endmodule", ""])


def driver_library(corner_name):
    lib = corner(corner_name)["lib"]
    path = (flow_home() / "platforms/asap7/lib/NLDM" /
            f"asap7sc7p5t_INVBUF_RVT_{lib}_nldm_220122.lib.gz")
    if not path.is_file():
        raise StaError(f"kit inverter library missing: {path}")
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(script, folder, env, name):
    binary = shutil.which("sta")
    if binary is None:
        raise StaError("OpenSTA (sta) is not on the PATH")
    script = Path(script).resolve()
    if not script.is_file():
        raise StaError(f"script missing: {script}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    proc = subprocess.run([binary, "-threads", "1", "-no_init", "-no_splash", "-exit",
                           str(script)], cwd=folder, env=dict(os.environ, **env),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{name}.log"
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise StaError(f"sta exit {proc.returncode} on {script.name}, see {log}")
    return proc.stdout


def prepare(cell_names, corner_name, lib_path, folder, top):
    """Verilog and environment of one sta run; the library must hold every cell."""
    library = paths.read_library(lib_path)
    written = {cell: paths.written_capacitance(library, cell) for cell in cell_names}
    for cell in cell_names:
        inputs, _ = cell_pins(cell)
        missing = [pin for pin in inputs if pin not in written[cell]]
        if missing:
            raise StaError(f"{cell}: pins {', '.join(missing)} are not in {lib_path}")
    constants = cells.method()["paths"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.v"
    netlist.write_text(verilog(cell_names, top, (constants["first_driver"],
                                                 constants["second_driver"])))
    env = {"ATTERM_DRIVER_LIB": str(driver_library(corner_name)),
           "ATTERM_LIB": str(Path(lib_path).resolve()),
           "ATTERM_VERILOG": str(netlist.resolve()), "ATTERM_TOP": top,
           "ATTERM_INPUT_SLEW": f"{constants['input_slew_ps']:g}"}
    return written, env


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def _row(match):
    numbers = [float(value) for value in match["numbers"].split()]
    # columns are Cap, Slew, Delay and Time, and only driver rows carry Cap
    cap, slew = None, None
    if len(numbers) == 4:
        cap, slew = numbers[0], numbers[1]
    elif len(numbers) == 3:
        slew = numbers[0]
    return {"cap": cap, "slew": slew, "delay": numbers[-2], "time": numbers[-1],
            "edge": match["edge"], "what": match["what"]}


def parse(text):
    """Units, path reports and net reports of a paths.tcl or load.tcl run."""
    units, reports, nets = {}, {}, {}
    report, net, section = None, None, None
    for number, line in enumerate(text.splitlines(), start=1):
        for kind, pattern in PATTERNS:
            match = pattern.match(line)
            if match:
                break
        else:
            raise StaError(f"unparsed sta line {number}: {line!r}")

        if kind == "unit":
            units[match["name"]] = match["value"]
        elif kind == "path":
            key = (match["instance"], match["pin"], match["edge"], match["delay"])
            if key in reports:
                raise StaError(f"line {number}: path {key} reported twice")
            report = reports[key] = {"rows": [], "delay": match["delay"]}
            net = None
        elif kind == "load":
            key = (match["instance"], match["pin"])
            if key in nets:
                raise StaError(f"line {number}: load {key} reported twice")
            net = nets[key] = {"loads": []}
            report, section = None, None
        elif kind in ("start", "end", "type", "row", "arrival"):
            if report is None:
                raise StaError(f"line {number}: path line outside a path report: {line!r}")
            if kind == "row":
                report["rows"].append(_row(match))
            elif kind == "arrival":
                report["arrival"] = float(match["time"])
            elif kind == "type":
                if match["delay"] != report["delay"]:
                    raise StaError(f"line {number}: a {report['delay']} path "
                                   f"reported as {match['delay']}")
                report["type"] = match["delay"]
            else:
                report[kind] = match["name"]
        elif kind in ("net", "net_cap", "count", "pins", "pin_line"):
            if net is None:
                raise StaError(f"line {number}: net line outside a net report: {line!r}")
            if kind == "net":
                net["name"] = match["name"]
            elif kind == "net_cap":
                low = float(match["low"])
                net[match["kind"].lower()] = (low, float(match["high"] or low))
            elif kind == "count":
                net[f"{match['kind']}_count"] = int(match["count"])
            elif kind == "pins":
                section = match["kind"].lower()
            elif section == "load":
                if match["low"] is None:
                    raise StaError(f"line {number}: load pin without capacitance: {line!r}")
                low = float(match["low"])
                net["loads"].append((match["name"], low, float(match["high"] or low)))
    for name, want in UNITS.items():
        if units.get(name) != want:
            raise StaError(f"sta reports {name} unit {units.get(name)!r}, "
                           f"the scripts need {want}")
    return reports, nets


def path_delays(report, cell, pin, edge, drivers):
    """Stage and path delays in ps of one parsed report, checked row by row."""
    net = names(cell, pin)
    if report.get("type") != report.get("delay"):
        raise StaError(f"{cell}/{pin} {edge}: report has no path type line")
    if report.get("start") != net["input"] or report.get("end") != f"{cell}/{pin}":
        raise StaError(f"{cell}/{pin} {edge}: report runs from {report.get('start')} "
                       f"to {report.get('end')}")
    other = "fall" if edge == "rise" else "rise"
    wanted = ((f"{net['input']} (in)", edge),
              (f"{net['first']}/Y ({drivers[0]})", other),
              (f"{net['second']}/Y ({drivers[1]})", edge),
              (f"{cell}/{pin} ({cell})", edge))
    found = {}
    for what, row_edge in wanted:
        rows = [row for row in report["rows"] if row["what"] == what]
        if len(rows) != 1:
            raise StaError(f"{cell}/{pin} {edge}: {len(rows)} rows '{what}'")
        if rows[0]["edge"] != EDGES[row_edge]:
            raise StaError(f"{cell}/{pin} {edge}: '{what}' moves {rows[0]['edge']}")
        found[what] = rows[0]
    start, first, second, end = (found[what] for what, _ in wanted)
    if "arrival" not in report or not math.isclose(report["arrival"], end["time"],
                                                   abs_tol=1e-3):
        raise StaError(f"{cell}/{pin} {edge}: data arrival time missing or not "
                       f"the pin's time")
    return {"stage1_ps": first["time"] - start["time"],
            "stage2_ps": end["time"] - first["time"],
            "path_ps": end["time"] - start["time"],
            "load_ff": second["cap"], "pin_slew_ps": end["slew"]}


# ------------------------------------------------------------------------------
# Paths against ngspice
# ------------------------------------------------------------------------------
def gated_paths(cell, corner_name, runs):
    """The gated ngspice record of every pin, edge and range end, from every
    state's paths.json."""
    found = {}
    for state in cells.states(cell):
        path = Path(runs) / corner_name / cell / state.name / "paths.json"
        try:
            result = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise StaError(f"{path}: missing or garbled: {error}") from error
        try:
            for record in result["paths"]:
                if record["gated"]:
                    key = (record["pin"], record["edge"], record["end"])
                    if key in found:
                        raise StaError(f"{cell}/{key[0]} {key[1]} {key[2]} is gated "
                                       f"in {found[key]['state']} and {state.name}")
                    found[key] = dict(record, state=state.name)
        except (KeyError, TypeError) as error:
            raise StaError(f"{path}: malformed path record: {error!r}") from error
    return found


def paths_report(cell_names, corner_name, lib_path, runs, out):
    out = Path(out)
    folder = out.with_suffix("")
    top = f"atterm_paths_{corner_name}"
    _, env = prepare(cell_names, corner_name, lib_path, folder, top)
    reports, _ = parse(run(SCRIPTS / "paths.tcl", folder, env, "paths"))
    constants = cells.method()["paths"]
    drivers = (constants["first_driver"], constants["second_driver"])

    rows = []
    for cell in cell_names:
        inputs, _ = cell_pins(cell)
        _, family = cells.family_of(cell)
        gated = gated_paths(cell, corner_name, runs)
        for pin in inputs:
            for edge in EDGES:
                for delay, end in DELAYS.items():
                    key = (cell, pin, edge, delay)
                    if key not in reports:
                        raise StaError(f"{cell}/{pin} {edge} {delay}: no sta path report")
                    timed = path_delays(reports[key], cell, pin, edge, drivers)
                    if (pin, edge, end) not in gated:
                        raise StaError(f"{cell}/{pin} {edge}: no gated ngspice path "
                                       f"on the {end} end")
                    record = gated[(pin, edge, end)]
                    spice = record["transistor"]
                    rows.append({
                        "cell": cell, "pin": pin, "role": family["pins"][pin],
                        "edge": edge, "delay": delay, "end": end,
                        "state": record["state"], "c_linear_ff": record["c_linear_ff"],
                        "sta": timed, "ngspice": spice,
                        "difference_ps": {name: timed[name] - spice[name]
                                          for name in ("stage1_ps", "stage2_ps", "path_ps")},
                        "difference_pct": 100 * (timed["path_ps"] - spice["path_ps"])
                        / spice["path_ps"]})
    extra = sorted(set(reports) - {(row["cell"], row["pin"], row["edge"], row["delay"])
                                   for row in rows})
    if extra:
        raise StaError(f"sta reported paths that no cell asks for: {extra}")
    write_json(out, {"corner": corner_name, "library": str(lib_path),
                     "driver_library": env["ATTERM_DRIVER_LIB"],
                     "input_slew_ps": constants["input_slew_ps"], "gates": False,
                     "paths": rows})
    for row in rows:
        print(f"{row['cell']:28s} {row['pin']:7s} {row['edge']:5s} {row['delay']} sta "
              f"{row['sta']['path_ps']:7.2f} ps ngspice {row['ngspice']['path_ps']:7.2f} ps "
              f"{row['difference_pct']:+6.1f}%")
    return rows


# ------------------------------------------------------------------------------
# Load check
# ------------------------------------------------------------------------------
def tolerance(value_ff, digits=DIGITS_LOAD):
    # half a unit in the last printed place, and the single precision in
    # which OpenSTA keeps a capacitance
    return 0.5 * 10 ** -digits + 2 ** -23 * abs(value_ff)


def expected_loads(entry):
    """Written load of each edge for max and min paths."""
    loads = {}
    for edge in EDGES:
        for delay, end in DELAYS.items():
            loads[(edge, delay)] = entry[edge] if end == "greatest" else entry[f"{edge}_range"][0]
    return loads


def load_rows(cell, pin, written, reports, nets, drivers):
    loads = expected_loads(written[cell][pin])
    net = nets.get((cell, pin))
    if net is None:
        raise StaError(f"{cell}/{pin}: no net report")
    pins = net["loads"]
    if len(pins) != 1 or pins[0][0] != f"{cell}/{pin}":
        raise StaError(f"{cell}/{pin}: net loads are {pins}")
    least = min(loads[(edge, "min")] for edge in EDGES)
    greatest = max(loads[(edge, "max")] for edge in EDGES)
    rows = []
    for kind, values in (("total", net.get("total")), ("pin", net.get("pin")),
                         ("load_pin", pins[0][1:])):
        if values is None:
            raise StaError(f"{cell}/{pin}: net report has no {kind} capacitance")
        rows.append(_load_row(cell, pin, f"net {kind} least", least, values[0]))
        rows.append(_load_row(cell, pin, f"net {kind} greatest", greatest, values[1]))
    for (edge, delay), want in loads.items():
        report = reports.get((cell, pin, edge, delay))
        if report is None:
            raise StaError(f"{cell}/{pin} {edge} {delay}: no path report")
        timed = path_delays(report, cell, pin, edge, drivers)
        rows.append(_load_row(cell, pin, f"path {edge} {delay}", want, timed["load_ff"]))
    return rows


def _load_row(cell, pin, quantity, written_ff, reported_ff):
    if reported_ff is None:
        raise StaError(f"{cell}/{pin} {quantity}: no capacitance reported")
    difference = reported_ff - written_ff
    bound = tolerance(written_ff)
    return {"cell": cell, "pin": pin, "quantity": quantity, "written_ff": written_ff,
            "reported_ff": reported_ff, "difference_ff": difference,
            "bound_ff": bound, "pass": abs(difference) <= bound}


def warnings(text):
    return [line.strip() for line in text.splitlines() if line.startswith("Warning")]


def load_check(cell_names, corner_name, lib_path, out):
    out = Path(out)
    folder = out.with_suffix("")
    top = f"atterm_load_{corner_name}"
    written, env = prepare(cell_names, corner_name, lib_path, folder, top)
    text = run(SCRIPTS / "load.tcl", folder, env, "load")
    # the measured library alone carries the receiver groups, so this read is
    # the one that holds them to OpenSTA, and any warning fails it
    found = warnings(text)
    if found:
        raise StaError(f"sta warned {len(found)} times reading {lib_path}, first: {found[0]}")
    reports, nets = parse(text)
    constants = cells.method()["paths"]
    drivers = (constants["first_driver"], constants["second_driver"])

    rows = []
    for cell in cell_names:
        inputs, _ = cell_pins(cell)
        for pin in inputs:
            rows += load_rows(cell, pin, written, reports, nets, drivers)
    asked = {(cell, pin) for cell in cell_names for pin in cell_pins(cell)[0]}
    extra = sorted(set(nets) - asked)
    if extra:
        raise StaError(f"sta reported nets that no cell asks for: {extra}")
    passed = all(row["pass"] for row in rows)
    write_json(out, {"corner": corner_name, "library": str(lib_path),
                     "digits": DIGITS_LOAD, "cells": list(cell_names),
                     "pass": passed, "rows": rows})
    misses = [row for row in rows if not row["pass"]]
    for row in misses:
        print(f"{row['cell']}/{row['pin']} {row['quantity']}: written "
              f"{row['written_ff']:.6g} fF, sta {row['reported_ff']:.6f} fF")
    if misses:
        raise StaError(f"{len(misses)} of {len(rows)} load values differ from the "
                       f"written library, see {out}")
    print(f"sta load check: {len(rows)} values of {len(asked)} pins agree")
    return rows
