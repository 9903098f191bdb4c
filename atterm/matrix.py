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
                        "raised": f"{{{level}+{delta:.9g}*on_{index}}}",
                        "tail": f"atterm_tail_{index}",
                        "gain": f"{{{delta:.9g}*on_{index}}}"})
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
    """The state's nodes at the first and the last point; a DC sweep's
    points are its first and its last."""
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


def _levels(device):
    """Held level of every port, in port order."""
    missing = [port for port in device.ports if port not in device.levels]
    if missing:
        raise MatrixError(f"{device.name}: no held level for {', '.join(missing)}")
    return np.array([float(device.levels[port]) for port in device.ports])


def _transient(folder, raw, device):
    plot = _plot(folder, raw)
    _watch(plot, device, raw)
    time = _vector(plot, "time", raw)
    if len(time) < 3:
        raise MatrixError(f"{raw}: fewer than three time points")
    volts = np.array([_vector(plot, f"v({port.lower()})", raw) for port in device.ports])
    if np.any(np.abs(volts[:, 0] - _levels(device)) > 1e-6):
        raise MatrixError(f"{raw}: the ports do not start at their held levels")
    return time, volts, _currents(plot, device, raw)


def _assemble(columns):
    return np.column_stack(columns)


# ------------------------------------------------------------------------------
# Excitations shared by the charge and energy forms
# ------------------------------------------------------------------------------
def _label(group, sign):
    return "_".join(str(k) for k in group) + ("p" if sign > 0 else "n")


def _sweep(share):
    """A DC sweep of one step, from the held levels to the share of the
    excitation, by the swept source that every port's series source follows
    with its on_k times delta (see the matrix deck). The raised point is
    solved from the held one, so the stored state is carried along."""
    return f"dc vsweep 0 {share:.9g} {share:.9g}"


def _dc_rise(folder, raw, device, group, sign, share, delta):
    """The rise of the port currents from the held levels to the share of
    the excitation, both read from the same sweep."""
    plot = _plot(folder, raw)
    _watch(plot, device, raw)
    volts = np.array([np.real(_vector(plot, f"v({port.lower()})", raw))
                      for port in device.ports])
    if volts.shape[1] != 2:
        raise MatrixError(f"{raw}: {volts.shape[1]} points, the held and the raised wanted")
    levels = _levels(device)
    raised = levels + np.array([sign * share * delta if k in group else 0.0
                                for k in range(len(device.ports))])
    for row, wanted in ((0, levels), (1, raised)):
        if np.any(np.abs(volts[:, row] - wanted) > 1e-3 * delta):
            raise MatrixError(f"{raw}: point {row} is not at the ports' "
                              f"{'held' if row == 0 else 'raised'} levels")
    currents = np.real(_currents(plot, device, raw))
    return currents[:, 1] - currents[:, 0]


def _conducted(start, points, shape):
    """DC current along the excitation: the transient's own first point
    plus the rise through the DC points at the given shares."""
    shares = np.array([0.0] + [share for share, _ in points])
    values = np.array([np.zeros_like(start)] + [rise for _, rise in points])
    coefficients = np.linalg.solve(np.vander(shares, increasing=True), values)
    return start + np.vander(shape, len(shares), increasing=True) @ coefficients


def _excite_steps(device, form, groups, ramps, settings):
    """Steps of the deck that _excite runs."""
    shares = [float(share) for share in settings["dc_shares"]]
    signs = [int(sign) for sign in settings["signs"]]
    window = {"charge": lambda ramp: settings["charge_window_ps"],
              "energy": lambda ramp: settings["energy_window_mult"] * ramp}[form]
    steps = [{"params": [], "analyses": [_op("base.raw", device)]}]
    for group in groups:
        for sign in signs:
            label = _label(group, sign)
            for number, ramp in enumerate(ramps):
                analyses = [] if number else [
                    {"command": _sweep(share), "raw": f"dc{label}_{share:g}.raw",
                     "vectors": _vectors(device)} for share in shares]
                analyses.append(_tran(f"tran{label}_{ramp:g}.raw", device,
                                      window(ramp), settings))
                steps.append({"params": _settings(device, group, sign, ramp=ramp),
                              "analyses": analyses})
    return steps


def _excite(device, folder, form, groups, ramps, settings):
    """One deck: the base point, then for every group and sign one DC sweep
    step per share of the excitation and one transient per ramp.

    Each DC point is one step from the held levels. An operating point solved
    afresh at the raised levels left the stored state on two kit states
    (DHLx1_ASAP7_75t_SL CLK0_D0_IQ0 at ss solved on the latch's metastable
    point with VSS raised by 10 mV; DFFHQNx2_ASAP7_75t_R CLK0_D0_IQN0 at ff did
    not solve with VSS and QN raised). A sweep of more steps extrapolates each
    point from the ones before and stops within the tolerance of its Newton
    iteration: on the second of these at ff, with VSS and D raised, a sweep
    of two steps read VSS 1.1e-8 A off the one-step sweep and the fresh
    operating point at full delta, which agreed within 6e-13 A. The current
    rise is taken within one sweep and added to the transient's own first
    point, so that no two operating points are mixed."""
    shares = [float(share) for share in settings["dc_shares"]]
    signs = [int(sign) for sign in settings["signs"]]
    delta = settings["delta_v"]
    steps = _excite_steps(device, form, groups, ramps, settings)
    _write_deck(device, form, steps, folder, ramps[0], settings)

    _dc(folder, "base.raw", device)
    results = {}
    for group in groups:
        for sign in signs:
            label = _label(group, sign)
            points = [(share, _dc_rise(folder, f"dc{label}_{share:g}.raw", device,
                                       group, sign, share, delta)) for share in shares]
            for ramp in ramps:
                time, volts, currents = _transient(folder, f"tran{label}_{ramp:g}.raw",
                                                   device)
                shape = (volts[group[0]] - volts[group[0], 0]) / (sign * delta)
                excess = currents - _conducted(currents[:, 0], points, shape).T
                results[group, sign, ramp] = {
                    "time": time, "rise": volts - volts[:, :1], "excess": excess,
                    "dc": points[-1][1] / (sign * delta)}
    runs = {"op": 1 + len(groups) * len(signs) * len(shares) * 2,
            "tran": len(groups) * len(signs) * len(ramps), "ac": 0}
    return results, signs, runs


def _plan(device, form, settings):
    """Groups of ports excited together, and the ramps (ps), of a form."""
    count = len(device.ports)
    groups = [(j,) for j in range(count)]
    if form == "charge":
        return groups, [settings["charge_ramp_ps"]]
    groups += [(i, j) for i in range(count) for j in range(i + 1, count)]
    return groups, [settings["energy_ramp_ps"], 2 * settings["energy_ramp_ps"]]


# ------------------------------------------------------------------------------
# Charge form
# ------------------------------------------------------------------------------
def charge_form(device, folder, settings=None):
    settings = settings or constants()
    delta = settings["delta_v"]
    groups, (ramp,) = _plan(device, "charge", settings)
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
def group_energy(results, signs, group, ramp):
    """Energy delivered by the group's sources, the mean of both signs."""
    total = 0.0
    for sign in signs:
        run = results[group, sign, ramp]
        total += sum(np.trapezoid(run["rise"][k] * run["excess"][k], run["time"])
                     for k in group)
    return total / len(signs)


def energy_form(device, folder, settings=None):
    settings = settings or constants()
    delta = settings["delta_v"]
    count = len(device.ports)
    groups, ramps = _plan(device, "energy", settings)
    results, signs, runs = _excite(device, folder, "energy", groups, ramps, settings)

    def matrix(energies):
        result = np.zeros((count, count))
        for j in range(count):
            result[j, j] = 2 * energies[(j,)] / delta**2
        for i, j in groups[count:]:
            value = (energies[(i, j)] - energies[(i,)] - energies[(j,)]) / delta**2
            result[i, j] = result[j, i] = value
        return result

    short, long = ({group: group_energy(results, signs, group, ramp) for group in groups}
                   for ramp in ramps)
    extrapolated = {group: 2 * long[group] - short[group] for group in groups}
    return {"c": matrix(extrapolated), "ramps_ps": ramps,
            "by_ramp": [matrix(short), matrix(long)], "runs": runs}


# ------------------------------------------------------------------------------
# AC form
# ------------------------------------------------------------------------------
def window_fractions(window_s, ramp_s, taus_s):
    """Share of a slow capacitance behind the time constant tau that the
    charge form collects: a ramp of ramp_s, then held, read window_s after
    the ramp starts."""
    taus = np.asarray(taus_s, dtype=float)
    after = window_s - ramp_s
    return 1 - taus / ramp_s * (np.exp(-after / taus) - np.exp(-window_s / taus))


def ac_fractions(frequency_hz, taus_s):
    """Share of the same capacitance that the AC form reads at a frequency."""
    return 1 / (1 + (2 * math.pi * frequency_hz * np.asarray(taus_s, dtype=float))**2)


def window_frequency(window_s, ramp_s):
    """The AC frequency that reads most nearly the charge that the charge
    form's window collects: the least, over frequencies, of the largest
    difference of the two shares over every single time constant. It is
    sought on a grid of 1000 frequencies per decade over two decades on
    either side of ln 2 / (2 pi window), where both forms read half of the
    slow capacitance of one time constant, against 200 time constants per
    decade over eight decades."""
    if not 0 < ramp_s < window_s:
        raise MatrixError(f"window of {window_s:g} s and ramp of {ramp_s:g} s: "
                          f"the ramp must be shorter than the window")
    taus = window_s * np.logspace(-4, 4, 1601)
    middle = math.log(2) / (2 * math.pi * window_s)
    frequencies = middle * np.logspace(-2, 2, 4001)
    collected = window_fractions(window_s, ramp_s, taus)
    worst = [np.max(np.abs(collected - ac_fractions(f, taus))) for f in frequencies]
    return float(frequencies[int(np.argmin(worst))])


def ac_frequencies(settings):
    """The two frequencies of the frequency check, then the one that sees the
    charge form's window."""
    frequencies = [float(value) for value in settings["ac_freq_hz"]]
    frequencies.append(window_frequency(settings["charge_window_ps"] * 1e-12,
                                        settings["charge_ramp_ps"] * 1e-12))
    return frequencies


def _ac_steps(device, frequencies):
    steps = [{"params": [], "analyses": [_op("a_base.raw", device)]}]
    for j in range(len(device.ports)):
        analyses = [{"command": f"ac lin 1 {f:.9g} {f:.9g}", "raw": f"a_{j}_{k}.raw",
                     "vectors": _vectors(device, watch=False)}
                    for k, f in enumerate(frequencies)]
        steps.append({"params": _settings(device, ac=j), "analyses": analyses})
    return steps


def ac_form(device, folder, settings=None):
    """The AC matrices at the two frequencies of the frequency check, then at
    the frequency that sees the charge form's window (see window_frequency),
    against which the charge form is checked."""
    settings = settings or constants()
    frequencies = ac_frequencies(settings)
    count = len(device.ports)
    steps = _ac_steps(device, frequencies)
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
    low, high, seen = (matrix * FEMTO for matrix in forms["ac"]["c"][:3])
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
    records.append(checks.charge_ac(charge, seen, bounds, ports))
    if device.complete:
        for name, matrix in (("charge", charge), ("energy", energy), ("ac", low)):
            records.append(checks.column_sums(matrix, bounds, ports,
                                              f"column_sums_{name}"))
    records.append(checks.frequency(low, high, bounds, ports))
    return records


FORMS = {"charge": charge_form, "energy": energy_form, "ac": ac_form}


def measure(device, folder, settings=None):
    settings = settings or constants()
    folder = Path(folder)
    return {form: FORMS[form](device, folder / form, settings) for form in FORMS}


def deck_raw_files(steps):
    """Raw files that the analyses of a deck's steps write."""
    return [analysis["raw"] for step in steps for analysis in step["analyses"]]


def form_raw_files(device, form, settings=None):
    """Raw files of one form's deck, as measure writes them under its folder."""
    settings = settings or constants()
    if form == "ac":
        return deck_raw_files(_ac_steps(device, ac_frequencies(settings)))
    if form not in ("charge", "energy"):
        raise MatrixError(f"no form {form}")
    groups, ramps = _plan(device, form, settings)
    return deck_raw_files(_excite_steps(device, form, groups, ramps, settings))


def raw_files(device, settings=None):
    """Raw files of every form, by the folder of each form."""
    return {form: form_raw_files(device, form, settings) for form in FORMS}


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
