# ------------------------------------------------------------------------------
# state.py            One cell, corner and state: preamble and measurements
# ------------------------------------------------------------------------------
import json
import os
import resource
import time
from pathlib import Path

from . import cells, pincap, shipped, spice
from .corners import corner, model_card
from .netlist import extract


def _watch(state, vdd, storage=True):
    return [node.lower() for node in cells.expected_levels(state, vdd, storage)]


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(partial, path)


def run_state(cell, corner_name, state_name, folder, matrix=False, netlist=None,
              storage=True):
    """The preamble and the pin capacitance of one state. Another netlist of
    the cell can be given, whose storage nodes, named otherwise, are then left
    unchecked with storage off."""
    started = time.time()
    netlist = netlist or extract(cell)
    state = cells.find_state(cell, state_name)
    setting = corner(corner_name)
    vdd = setting["vdd"]
    header = shipped.header(cell, corner_name)
    slews = pincap.index_slews(cell, corner_name)
    load_ff = shipped.least_output_load(cell, corner_name)
    folder = Path(folder)

    voltages = cells.run_preamble(netlist, state, corner_name, folder, load_ff, storage)
    cells.write_start(folder, netlist, state, voltages, vdd, storage)

    watch = _watch(state, vdd, storage)
    curves, initial = pincap.measure_state(
        netlist, state, corner_name, folder, header, slews, load_ff, vdd,
        setting["temp"], model_card(corner_name), watch,
        output_levels={pin: voltages[pin.lower()] for pin in state.outputs})
    for values in initial:
        cells.check_levels(state, values, vdd, cells.method()["states"]["rail_share"],
                           storage)

    result = {
        "cell": cell, "corner": corner_name, "state": state.name,
        "levels": state.levels, "variables": state.variables,
        "outputs": state.outputs, "vdd": vdd, "temp": setting["temp"],
        "load_ff": load_ff, "slews_ps": slews,
        "output_levels_v": {pin: voltages[pin.lower()] for pin in state.outputs},
        "pincap": curves,
    }
    matrix_raw = {}
    if matrix:
        result["matrix"], matrix_raw = _matrix(netlist, state, corner_name, folder, voltages)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["run"] = {"wall_s": round(time.time() - started, 2),
                     "child_cpu_s": round(usage.ru_utime + usage.ru_stime, 2),
                     "transients": sum(len(c["slews_ps"]) + len(c.get("held_slews_ps", []))
                                       for c in curves)}
    write_json(folder / "result.json", result)
    spice.discard(folder, [cells.PREAMBLE_RAW] + pincap.raw_files(curves))
    _discard(folder, matrix_raw)
    return result


def _matrix(netlist, state, corner_name, folder, voltages, record=False):
    """The solved matrix of the state, and the raw files of its forms by
    the folder of each form."""
    from . import matrix
    device = matrix.state_device(netlist, state, corner_name, folder, voltages)
    return matrix.solve(device, folder, record=record), matrix.raw_files(device)


def _discard(folder, raw):
    for form, names in raw.items():
        spice.discard(Path(folder) / form, names)


def run_matrix(cell, corner_name, state_name, folder):
    """Matrix forms of a state whose preamble has run in the same folder.
    A missed check, or a solve that fails, is recorded for the tests to judge,
    and no CSV is written."""
    from .checks import CheckError
    from .matrix import MatrixError
    from .spice import SpiceError

    started = time.time()
    folder = Path(folder)
    netlist = extract(cell)
    state = cells.find_state(cell, state_name)
    voltages = cells.state_voltages(folder)
    result = {"cell": cell, "corner": corner_name, "state": state.name}
    raw = {}
    try:
        result["matrix"], raw = _matrix(netlist, state, corner_name, folder, voltages,
                                        record=True)
    except (SpiceError, MatrixError, CheckError) as error:
        result["error"] = f"{type(error).__name__}: {error}"
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["run"] = {"wall_s": round(time.time() - started, 2),
                     "child_cpu_s": round(usage.ru_utime + usage.ru_stime, 2)}
    write_json(folder / "matrix.json", result)
    _discard(folder, raw)
    return result
