# ------------------------------------------------------------------------------
# matrix.py           Terminal capacitance matrix by charge, energy and AC
# ------------------------------------------------------------------------------
import math
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import checks
from .cells import expected_levels, method, rails, render
from .corners import corner, model_card
from .spice import SpiceError, read_raw, run

FEMTO = 1e15
MICRO = 1e6

class MatrixError(RuntimeError):
    pass


@dataclass
class Device:
    name: str                   # subcircuit name
    text: str                   # subcircuit text
    ports: list                 # instance port order
    levels: dict                # port -> held DC volts
    complete: bool = True       # column sums apply
    reciprocal: bool = True
    model: str | None = None
    nodeset: str | None = None
    temp: float | None = None
    watch: dict = field(default_factory=dict)   # node -> (volts, tolerance)


def constants():
    table = method()
    return dict(table["matrix"], options=table["spice"]["options"])


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------
def _sources(device, delta):
    sources = []
    for index, port in enumerate(device.ports):
        level = f"{float(device.levels[port]):.9g}"
        sources.append({"port": port, "level": level, "on": f"on_{index}",
                        "ac": f"ac_{index}", "ac_value": f"{{ac_{index}}}",
                        "raised": f"{{{level}+{delta:.9g}*on_{index}}}"})
    return sources


def _vectors(device, watch=True):
    names = [f"i(v{port.lower()})" for port in device.ports]
    names += [f"v({port.lower()})" for port in device.ports]
    if watch:
        names += [f"v({node})" for node in device.watch]
    return names


def _settings(device, raised=(), share=1.0, ac=None, ramp=None):
    values = [f"on_{k}={share if k in raised else 0:g}" for k in range(len(device.ports))]
    if ac is not None:
        values += [f"ac_{k}={1 if k == ac else 0}" for k in range(len(device.ports))]
    if ramp is not None:
        values.append(f"ramp={ramp:g}p")
    return values


def _write_deck(device, form, steps, folder, ramp_ps, settings):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "device.sp").write_text(device.text)
    deck = render("matrix.sp", form=form, title=device.name,
                  model=device.model, device="device.sp",
                  nodeset=device.nodeset, temp=device.temp,
                  options=settings["options"], lead=f"{settings['lead_ps']:g}p",
                  ramp=f"{ramp_ps:g}p",
                  sources=_sources(device, settings["delta_v"]),
                  ports=device.ports, subckt=device.name, steps=steps)
    run(deck, folder, f"matrix_{form}")


def _op(raw, device):
    return {"command": "op", "raw": raw, "vectors": _vectors(device)}


def _tran(raw, device, window_ps, settings):
    step = settings["step_ps"]
    stop = settings["lead_ps"] + window_ps
    return {"command": f"tran {step:g}p {stop:g}p 0 {step:g}p",
            "raw": raw, "vectors": _vectors(device)}


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def _plot(folder, raw):
    path = Path(folder) / raw
    if not path.is_file():
        raise MatrixError(f"{path} was not written")
    try:
        return read_raw(path)[0]
    except (SpiceError, ValueError, KeyError) as error:
        raise MatrixError(f"{path}: {error}") from None


def _vector(plot, name, raw):
    if name not in plot:
        raise MatrixError(f"{raw}: no vector {name}")
    values = plot[name]
    if not np.all(np.isfinite(values)):
        raise MatrixError(f"{raw}: {name} is not finite")
    return values


def _currents(plot, device, raw):
    # the branch current flows into the source's positive node from outside,
    # so the current into the port is its negative
    return np.array([-_vector(plot, f"i(v{port.lower()})", raw)
                     for port in device.ports])


def _watch(plot, device, raw):
    for node, (volts, tolerance) in device.watch.items():
        values = _vector(plot, f"v({node})", raw)
        for value in (values[0], values[-1]):
            if abs(float(np.real(value)) - volts) > tolerance:
                raise MatrixError(f"{device.name} {raw}: {node} at "
                                  f"{float(np.real(value)):.3f} V, state wants "
                                  f"{volts:.3f} V")


def _dc(folder, raw, device):
    plot = _plot(folder, raw)
    _watch(plot, device, raw)
    return _currents(plot, device, raw)[:, 0]


def _transient(folder, raw, device):
    plot = _plot(folder, raw)
    _watch(plot, device, raw)
    time = _vector(plot, "time", raw)
    if len(time) < 3:
        raise MatrixError(f"{raw}: fewer than three time points")
    volts = np.array([_vector(plot, f"v({port.lower()})", raw) for port in device.ports])
    return time, volts, _currents(plot, device, raw)


def _conducted(base, points, shape):
    """DC current along the excitation, through the DC solves at the given shares."""
    shares = np.array([0.0] + [share for share, _ in points])
    values = np.array([base] + [current for _, current in points])
    coefficients = np.linalg.solve(np.vander(shares, increasing=True), values)
    return np.vander(shape, len(shares), increasing=True) @ coefficients


def _assemble(columns):
    return np.column_stack(columns)


# ------------------------------------------------------------------------------
# Excitations shared by the charge and energy forms
# ------------------------------------------------------------------------------
def _label(group, sign):
    return "_".join(str(k) for k in group) + ("p" if sign > 0 else "n")


def _excite(device, folder, form, groups, ramps, settings):
    """One deck: the base point, then for every group and sign the DC solves
    along the excitation and one transient per ramp."""
    shares = [float(share) for share in settings["dc_shares"]]
    signs = [int(sign) for sign in settings["signs"]]
    window = {"charge": lambda ramp: settings["charge_window_ps"],
              "energy": lambda ramp: settings["energy_window_mult"] * ramp}[form]
    steps = [{"params": [], "analyses": [_op("base.raw", device)]}]
    for group in groups:
        for sign in signs:
            label = _label(group, sign)
            for share in shares[:-1]:
                steps.append({"params": _settings(device, group, sign * share),
                              "analyses": [_op(f"dc{label}_{share:g}.raw", device)]})
            for number, ramp in enumerate(ramps):
                analyses = [] if number else [_op(f"dc{label}_1.raw", device)]
                analyses.append(_tran(f"tran{label}_{ramp:g}.raw", device,
                                      window(ramp), settings))
                steps.append({"params": _settings(device, group, sign, ramp=ramp),
                              "analyses": analyses})
    _write_deck(device, form, steps, folder, ramps[0], settings)

    delta = settings["delta_v"]
    base = _dc(folder, "base.raw", device)
    results = {}
    for group in groups:
        for sign in signs:
            label = _label(group, sign)
            points = [(share, _dc(folder, f"dc{label}_{share:g}.raw", device))
                      for share in shares]
            for ramp in ramps:
                time, volts, currents = _transient(folder, f"tran{label}_{ramp:g}.raw",
                                                   device)
                shape = (volts[group[0]] - volts[group[0], 0]) / (sign * delta)
                excess = currents - _conducted(base, points, shape).T
                results[group, sign, ramp] = {
                    "time": time, "rise": volts - volts[:, :1], "excess": excess,
                    "dc": (points[-1][1] - base) / (sign * delta)}
    runs = {"op": 1 + len(groups) * len(signs) * len(shares),
            "tran": len(groups) * len(signs) * len(ramps), "ac": 0}
    return results, signs, runs


# ------------------------------------------------------------------------------
# Charge form
# ------------------------------------------------------------------------------
def charge_form(device, folder, settings=None):
    settings = settings or constants()
    delta = settings["delta_v"]
    ramp = settings["charge_ramp_ps"]
    count = len(device.ports)
    groups = [(j,) for j in range(count)]
    results, signs, runs = _excite(device, folder, "charge", groups, [ramp], settings)

    columns, conductance = [], []
    for group in groups:
        both = [(sign, results[group, sign, ramp]) for sign in signs]
        columns.append(np.mean([np.trapezoid(run["excess"], run["time"], axis=1)
                                / (sign * delta) for sign, run in both], axis=0))
        conductance.append(np.mean([run["dc"] for _, run in both], axis=0))
    return {"c": _assemble(columns), "g": _assemble(conductance), "runs": runs}


# ------------------------------------------------------------------------------
# Energy form
# ------------------------------------------------------------------------------
def energy_form(device, folder, settings=None):
    settings = settings or constants()
    delta = settings["delta_v"]
    ramps = [settings["energy_ramp_ps"], 2 * settings["energy_ramp_ps"]]
    count = len(device.ports)
    groups = [(j,) for j in range(count)]
    groups += [(i, j) for i in range(count) for j in range(i + 1, count)]
    results, signs, runs = _excite(device, folder, "energy", groups, ramps, settings)

    def energy(group, ramp):
        total = 0.0
        for sign in signs:
            run = results[group, sign, ramp]
            total += sum(np.trapezoid(run["rise"][k] * run["excess"][k], run["time"])
                         for k in group)
        return total / len(signs)

    def matrix(energies):
        result = np.zeros((count, count))
        for j in range(count):
            result[j, j] = 2 * energies[(j,)] / delta**2
        for i, j in groups[count:]:
            value = (energies[(i, j)] - energies[(i,)] - energies[(j,)]) / delta**2
            result[i, j] = result[j, i] = value
        return result

    short, long = ({group: energy(group, ramp) for group in groups} for ramp in ramps)
    extrapolated = {group: 2 * long[group] - short[group] for group in groups}
    return {"c": matrix(extrapolated), "ramps_ps": ramps,
            "by_ramp": [matrix(short), matrix(long)], "runs": runs}


# ------------------------------------------------------------------------------
# AC form
# ------------------------------------------------------------------------------
def ac_form(device, folder, settings=None):
    settings = settings or constants()
    frequencies = [float(value) for value in settings["ac_freq_hz"]]
    count = len(device.ports)
    steps = [{"params": [], "analyses": [_op("a_base.raw", device)]}]
    for j in range(count):
        analyses = [{"command": f"ac lin 1 {f:.9g} {f:.9g}", "raw": f"a_{j}_{k}.raw",
                     "vectors": _vectors(device, watch=False)}
                    for k, f in enumerate(frequencies)]
        steps.append({"params": _settings(device, ac=j), "analyses": analyses})
    _write_deck(device, "ac", steps, folder, settings["charge_ramp_ps"], settings)

    _dc(folder, "a_base.raw", device)
    capacitance, conductance = [], []
    for k, f in enumerate(frequencies):
        columns_c, columns_g = [], []
        for j in range(count):
            raw = f"a_{j}_{k}.raw"
            plot = _plot(folder, raw)
            found = float(np.real(_vector(plot, "frequency", raw)[0]))
            if not math.isclose(found, f, rel_tol=1e-6):
                raise MatrixError(f"{raw}: solved at {found:g} Hz, not {f:g} Hz")
            current = _currents(plot, device, raw)[:, 0]
            columns_c.append(current.imag / (2 * math.pi * f))
            columns_g.append(current.real)
        capacitance.append(_assemble(columns_c))
        conductance.append(_assemble(columns_g))
    runs = {"op": 1, "tran": 0, "ac": count * len(frequencies)}
    return {"c": capacitance, "g": conductance, "freq_hz": frequencies, "runs": runs}


# ------------------------------------------------------------------------------
# All forms and checks
# ------------------------------------------------------------------------------
def run_checks(device, forms, analytic=None, bounds=None):
    bounds = bounds or checks.limits()
    ports = device.ports
    charge = forms["charge"]["c"] * FEMTO
    energy = forms["energy"]["c"] * FEMTO
    low, high = (matrix * FEMTO for matrix in forms["ac"]["c"][:2])
    records = []
    if device.reciprocal:
        records.append(checks.ac_symmetry(low, bounds, ports))
        for name, matrix in (("charge", charge), ("energy", energy), ("ac", low)):
            records.append(checks.signs(matrix, bounds, ports, f"signs_{name}"))
    else:
        if analytic is None:
            raise MatrixError(f"{device.name} is not reciprocal and has no "
                              f"analytic matrix to be checked against")
        expected = checks.square(analytic, "analytic", len(ports))
        records.append(checks.analytic(charge, expected, bounds, ports, "analytic_charge"))
        records.append(checks.analytic(low, expected, bounds, ports, "analytic_ac"))
        records.append(checks.analytic(energy, expected, bounds, ports,
                                       "analytic_energy", symmetric=True))
    records.append(checks.charge_energy(charge, energy, bounds, ports))
    records.append(checks.charge_ac(charge, low, bounds, ports))
    if device.complete:
        for name, matrix in (("charge", charge), ("energy", energy), ("ac", low)):
            records.append(checks.column_sums(matrix, bounds, ports,
                                              f"column_sums_{name}"))
    records.append(checks.frequency(low, high, bounds, ports))
    return records


def measure(device, folder, settings=None):
    settings = settings or constants()
    folder = Path(folder)
    return {"charge": charge_form(device, folder / "charge", settings),
            "energy": energy_form(device, folder / "energy", settings),
            "ac": ac_form(device, folder / "ac", settings)}


def summary(device, forms, records):
    runs = {key: sum(form["runs"][key] for form in forms.values())
            for key in ("op", "tran", "ac")}
    energy = forms["energy"]
    ac = forms["ac"]
    return {
        "ports": list(device.ports),
        "levels_v": {port: float(device.levels[port]) for port in device.ports},
        "charge_ff": _listed(forms["charge"]["c"] * FEMTO),
        "energy_ff": _listed(energy["c"] * FEMTO),
        "energy_by_ramp_ff": {f"{ramp:g}": _listed(matrix * FEMTO)
                              for ramp, matrix in zip(energy["ramps_ps"], energy["by_ramp"])},
        "ac_ff": {f"{f:g}": _listed(matrix * FEMTO)
                  for f, matrix in zip(ac["freq_hz"], ac["c"])},
        "conductance_us": _listed(forms["charge"]["g"] * MICRO),
        "ac_conductance_us": {f"{f:g}": _listed(matrix * MICRO)
                              for f, matrix in zip(ac["freq_hz"], ac["g"])},
        "checks": {record["check"]: record for record in records},
        "runs": runs,
    }


def solve(device, folder, analytic=None, settings=None, record=False):
    """Every form and check of one device. A missed check raises and leaves
    no CSV behind; with record set it is listed under "missed" instead, so
    that the tests can judge it against the pending list."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    forms = measure(device, folder, settings)
    records = run_checks(device, forms, analytic)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = summary(device, forms, records)
    result["cpu_s"] = round(after.ru_utime + after.ru_stime
                            - before.ru_utime - before.ru_stime, 2)
    result["missed"] = [item["check"] for item in records if not item["passed"]]
    if result["missed"] and record:
        return result
    checks.require(records)
    write_csv(folder / "matrix_charge.csv", device.ports, forms["charge"]["c"])
    write_csv(folder / "matrix_energy.csv", device.ports, forms["energy"]["c"])
    write_csv(folder / "matrix_ac.csv", device.ports, forms["ac"]["c"][0])
    write_csv(folder / "conductance.csv", device.ports, forms["charge"]["g"])
    return result


def _listed(matrix):
    return [[float(value) for value in row] for row in matrix]


def write_csv(path, ports, matrix):
    """Port names as header, then one row per port in SI units (F or S)."""
    lines = [",".join(ports)]
    lines += [",".join(f"{value:.9e}" for value in row) for row in matrix]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Kit cell state
# ------------------------------------------------------------------------------
def state_device(netlist, state, corner_name, folder, voltages):
    setting = corner(corner_name)
    vdd = setting["vdd"]
    supply, ground = rails(netlist.ports)
    levels = {}
    for port in netlist.ports:
        if port == supply:
            levels[port] = vdd
        elif port == ground:
            levels[port] = 0.0
        elif port in state.levels:
            levels[port] = state.levels[port] * vdd
        elif port in state.outputs:
            if port.lower() not in voltages:
                raise MatrixError(f"{state.cell} {state.name}: no preamble "
                                  f"voltage for output {port}")
            levels[port] = voltages[port.lower()]
        else:
            raise MatrixError(f"{state.cell}: port {port} is neither rail, "
                              f"input nor output")

    nodeset = Path(folder) / "nodeset.inc"
    if not nodeset.is_file():
        raise MatrixError(f"{nodeset} missing, the preamble must run first")
    share = method()["states"]["rail_share"]
    watch = {node.lower(): (volts, share * vdd)
             for node, volts in expected_levels(state, vdd).items()
             if node.lower().startswith("x1.")}
    return Device(name=netlist.name, text=netlist.text, ports=list(netlist.ports),
                  levels=levels, model=str(model_card(corner_name)),
                  nodeset=str(nodeset.resolve()), temp=setting["temp"],
                  watch=watch)


def solve_state(netlist, state, corner_name, folder, voltages, record=False):
    device = state_device(netlist, state, corner_name, folder, voltages)
    return solve(device, folder, record=record)
