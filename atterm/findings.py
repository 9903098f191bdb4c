# ------------------------------------------------------------------------------
# findings.py         Written pin capacitance against the shipped Liberty
# ------------------------------------------------------------------------------
import bisect
import json
import math
import re
import statistics
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, liberty, netlist, shipped, spec

LIMITS = spec.LIMITS

EDGES = ("rise", "fall")
SCALARS = ("capacitance", "rise_capacitance", "fall_capacitance")
RANGES = ("rise_capacitance_range", "fall_capacitance_range")

# The shipped NLDM libraries carry no receiver model, so the receiver tables
# are listed where present and never compared.
RECEIVER = "receiver_capacitance"
RECEIVER_TABLES = tuple(f"{RECEIVER}{piece}_{edge}" for piece in (1, 2)
                        for edge in ("rise", "fall"))

# compared value: (edge or None for both, extreme of the samples that sets it)
ATTRIBUTES = {
    "capacitance":                     (None,   "greatest"),
    "rise_capacitance":                ("rise", "greatest"),
    "fall_capacitance":                ("fall", "greatest"),
    "rise_capacitance_range least":    ("rise", "least"),
    "rise_capacitance_range greatest": ("rise", "greatest"),
    "fall_capacitance_range least":    ("fall", "least"),
    "fall_capacitance_range greatest": ("fall", "greatest"),
}
CROSSED = {
    "rise_capacitance":                "fall_capacitance",
    "fall_capacitance":                "rise_capacitance",
    "rise_capacitance_range least":    "fall_capacitance_range least",
    "rise_capacitance_range greatest": "fall_capacitance_range greatest",
    "fall_capacitance_range least":    "rise_capacitance_range least",
    "fall_capacitance_range greatest": "rise_capacitance_range greatest",
}

CAUSES = ("unit scale", "swapped edge", "Miller omission", "missing range", "state set",
          "unexplained")
SENSITIZED = "sensitized states"
CONVENTION = "shipped convention"

CLASSES = cells.PIN_CLASSES
CLASS_ORDER = list(dict.fromkeys(CLASSES.values()))

# histogram bin edges of e in percent
BIN_EDGES = (-50.0, -25.0, -10.0, -5.0, 0.0, 5.0, 10.0, 25.0, 50.0)
BINS = (["below -50"]
        + [f"{low:g} to {high:g}" for low, high in zip(BIN_EDGES, BIN_EDGES[1:])]
        + ["above 50"])

WRITTEN_TOLERANCE = 1e-5        # written values carry six digits


class FindingsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------
def limits(path=LIMITS):
    return spec.read("findings", ("finding_pct", "kit_median_pct"), FindingsError,
                     path, positive=True)


# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------
@dataclass
class Side:
    path: Path
    unit_ff: float              # size of capacitive_load_unit in fF
    pins: dict                  # input pin -> attribute -> value or range
    receiver: dict = field(default_factory=dict)    # input pin -> receiver tables


def unit_size(scale, name, where):
    name = str(name).strip('"').lower()
    if name not in shipped.UNIT_FF:
        raise FindingsError(f"{where}: capacitive_load_unit {name!r} is not "
                            f"one of {', '.join(shipped.UNIT_FF)}")
    return float(scale) * shipped.UNIT_FF[name]


def receiver_tables(pin):
    """Names of the receiver tables a pin group carries, at pin level or in
    its timing groups."""
    found = set()
    pending = list(pin.groups)
    while pending:
        group = pending.pop()
        if group.group_name in RECEIVER_TABLES:
            found.add(group.group_name)
        pending += group.groups
    return sorted(found, key=RECEIVER_TABLES.index)


def cell_group(parsed, cell, where):
    found = parsed.get_groups("cell", cell)
    if not found:
        raise FindingsError(f"{cell} not in {where}")
    return found[0]


def input_pins(group):
    return [pin for pin in group.get_groups("pin") if str(pin["direction"]) == "input"]


def library_pins(parsed, cell, where):
    pins = {}
    for pin in input_pins(cell_group(parsed, cell, where)):
        entry = {}
        for name in SCALARS:
            if pin[name] is not None:
                entry[name] = float(pin[name])
        for name in RANGES:
            for attribute in pin.attributes:
                if attribute.name == name:
                    entry[name] = tuple(float(x) for x in attribute.value)
        pins[str(pin.args[0])] = entry
    return pins


def library_receiver(parsed, cell, where):
    return {str(pin.args[0]): tables
            for pin in input_pins(cell_group(parsed, cell, where))
            if (tables := receiver_tables(pin))}


def read_library(path, cell):
    """Any Liberty file: the measured library, or a shipped one of the tests."""
    path = Path(path)
    try:
        parsed = shipped.load(path)
    except shipped.ShippedError as error:
        raise FindingsError(str(error)) from error
    return Side(path, shipped.load_unit_ff(parsed, FindingsError, path),
                library_pins(parsed, cell, path), library_receiver(parsed, cell, path))


def shipped_library(cell, corner_name):
    scale, name = shipped.header(cell, corner_name)["capacitive_load_unit"]
    path = shipped.library_path(cell, corner_name)
    try:
        parsed = shipped.load(path)
    except shipped.ShippedError as error:
        raise FindingsError(str(error)) from error
    return Side(path, unit_size(scale, name, path),
                shipped.pin_capacitances(cell, corner_name),
                library_receiver(parsed, cell, path))


def flatten(entry, where):
    values = {name: entry[name] for name in SCALARS if name in entry}
    for name in RANGES:
        if name not in entry:
            continue
        if len(entry[name]) != 2:
            raise FindingsError(f"{where}: {name} holds {len(entry[name])} values, not 2")
        values[f"{name} least"], values[f"{name} greatest"] = entry[name]
    return values


# ------------------------------------------------------------------------------
# Measured samples
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Sample:
    state: str
    slew_ps: float
    free_ff: float
    held_ff: float | None       # None where the held case was not run


def pin_samples(results):
    samples = {}
    for result in results:
        for curve in result["pincap"]:
            where = f"{result['state']} {curve['pin']} {curve['edge']}"
            for key in ("held_slews_ps", "c_held_ff"):
                if key not in curve:
                    raise FindingsError(f"{where}: no {key}")
            if len(curve["held_slews_ps"]) != len(curve["c_held_ff"]) \
                    or not curve["c_held_ff"]:
                raise FindingsError(f"{where}: held slews and values do not pair")
            if len(curve["slews_ps"]) != len(curve["c_free_ff"]):
                raise FindingsError(f"{where}: free slews and values do not pair")
            if curve["edge"] not in EDGES:
                raise FindingsError(f"{where}: edge is not rise or fall")
            held = dict(zip(curve["held_slews_ps"], curve["c_held_ff"]))
            edges = samples.setdefault(curve["pin"], {edge: [] for edge in EDGES})
            for slew, value in zip(curve["slews_ps"], curve["c_free_ff"]):
                edges[curve["edge"]].append(Sample(result["state"], slew, value,
                                                   held.get(slew)))
    return samples


def extreme(samples, attribute):
    edge, end = ATTRIBUTES[attribute]
    pool = samples["rise"] + samples["fall"] if edge is None else samples[edge]
    if not pool:
        raise FindingsError(f"no {edge or 'rise or fall'} sample for {attribute}")
    choose = max if end == "greatest" else min
    return choose(pool, key=lambda sample: sample.free_ff)


def spread(samples, edge):
    values = [sample.free_ff for sample in samples[edge]]
    return (max(values) - min(values)) / max(values)


# ------------------------------------------------------------------------------
# Comparison of one pin
# ------------------------------------------------------------------------------
def error(measured, reference):
    return (measured - reference) / reference


def power_of_ten(shipped_value, measured_value, bound):
    """The power of ten k other than 0 that shipped / measured lies within
    the bound of, or None."""
    if shipped_value <= 0 or measured_value <= 0:
        return None
    ratio = shipped_value / measured_value
    power = round(math.log10(ratio))
    if power != 0 and abs(ratio / 10 ** power - 1) <= bound:
        return power
    return None


@dataclass
class Comparison:
    cell: str
    pin: str
    pin_class: str
    shipped: dict
    measured: dict
    errors: dict = field(default_factory=dict)
    missing: dict = field(default_factory=dict)   # Liberty attribute -> side that has it
    not_compared: dict = field(default_factory=dict)  # receiver table -> sides that have it
    worst: str | None = None
    sample: Sample | None = None
    cause: str | None = None
    subsets: dict = field(default_factory=dict)   # range end -> [(subset, measured end)]
    tried: dict = field(default_factory=dict)     # missed range end -> subset -> end

    @property
    def finding(self):
        return self.cause is not None


def unit_scale(comparison, bound, units_differ):
    if units_differ:
        return True
    both = [name for name in SCALARS
            if name in comparison.shipped and name in comparison.measured]
    powers = {power_of_ten(comparison.shipped[name], comparison.measured[name], bound)
              for name in both}
    return bool(both) and None not in powers and len(powers) == 1


def swapped_edge(comparison, bound):
    shipped_values, measured = comparison.shipped, comparison.measured
    if not {"rise_capacitance", "fall_capacitance"} <= shipped_values.keys() & measured.keys():
        return False
    straight = any(abs(comparison.errors[name]) > bound
                   for name in CROSSED if name in comparison.errors)
    crossed = all(abs(error(measured[other], shipped_values[name])) <= bound
                  for name, other in CROSSED.items()
                  if name in shipped_values and other in measured)
    return straight and crossed


def miller_omission(comparison, bound):
    # The held case runs only at slews where the edge switches an output. At
    # any other slew the Miller part is nil, so the rule cannot hold there.
    sample = comparison.sample
    if comparison.worst not in comparison.errors or sample is None or sample.held_ff is None:
        return False
    reference = comparison.shipped[comparison.worst]
    return (abs(error(sample.held_ff, reference)) <= bound
            and comparison.errors[comparison.worst] > bound)


def missing_range(comparison, samples, bound):
    return any(f"{edge}_capacitance_range least" not in comparison.shipped
               and spread(samples, edge) > bound for edge in EDGES)


def subsets(cell, pin, samples):
    """Named subsets of the pin's samples: the states in which it reaches a
    storage node, then each slew, smallest first."""
    sensitized = set(cells.sensitized_states(cell, pin))
    slews = sorted({sample.slew_ps for edge in EDGES for sample in samples[edge]})
    found = [(SENSITIZED, lambda sample: sample.state in sensitized)]
    found += [(f"{slew:g} ps", lambda sample, slew=slew: sample.slew_ps == slew)
              for slew in slews]
    return found


def subset_end(samples, attribute, keep):
    edge, end = ATTRIBUTES[attribute]
    pool = [sample.free_ff for sample in samples[edge] if keep(sample)]
    if not pool:
        return None
    return max(pool) if end == "greatest" else min(pool)


def state_set(comparison, samples, bound):
    """Every missed attribute is a range end that some named subset of the
    states or slews reproduces within the bound. Each end keeps every subset
    that reproduces it, in the order of the subsets, and the ends of every
    subset as tried."""
    missed = [name for name, e in comparison.errors.items() if abs(e) > bound]
    if not missed or any(name in SCALARS for name in missed) or comparison.missing:
        return False
    found, tried = {}, {}
    for name in missed:
        shipped_value = comparison.shipped[name]
        tried[name] = {}
        for label, keep in subsets(comparison.cell, comparison.pin, samples):
            value = subset_end(samples, name, keep)
            if value is None:
                continue
            tried[name][label] = value
            if abs(error(value, shipped_value)) <= bound:
                found.setdefault(name, []).append((label, value))
    comparison.tried = tried
    if len(found) < len(missed):
        return False
    comparison.subsets = found
    return True


def likely_cause(comparison, samples, bound, units_differ):
    rules = (
        ("unit scale",      lambda: unit_scale(comparison, bound, units_differ)),
        ("swapped edge",    lambda: swapped_edge(comparison, bound)),
        ("Miller omission", lambda: miller_omission(comparison, bound)),
        ("missing range",   lambda: missing_range(comparison, samples, bound)),
        ("state set",       lambda: state_set(comparison, samples, bound)),
    )
    for cause, rule in rules:
        if rule():
            return cause
    return "unexplained"


def check_written(cell, pin, measured, samples, where):
    for name, value in measured.items():
        want = extreme(samples, name).free_ff
        if abs(value - want) > WRITTEN_TOLERANCE * want:
            raise FindingsError(f"{where}: {cell} {pin} {name} is {value:g} fF, the "
                                f"state results give {want:.6g} fF, so the library "
                                f"is older than the results")


def sides_with(name, shipped_tables, measured_tables):
    return [side for side, tables in (("measured", measured_tables), ("shipped", shipped_tables))
            if name in tables]


def compare_pin(cell, pin, pin_class, shipped_entry, measured_entry, samples,
                bound, units_differ=False, where="measured library",
                shipped_tables=(), measured_tables=()):
    comparison = Comparison(cell, pin, pin_class,
                            flatten(shipped_entry, f"shipped {cell} {pin}"),
                            flatten(measured_entry, f"{where} {cell} {pin}"))
    check_written(cell, pin, comparison.measured, samples, where)
    for name in RECEIVER_TABLES:
        sides = sides_with(name, shipped_tables, measured_tables)
        if sides:
            comparison.not_compared[name] = sides

    # errors and attributes present on one side only
    for name in ATTRIBUTES:
        if name in comparison.shipped and name in comparison.measured:
            comparison.errors[name] = error(comparison.measured[name], comparison.shipped[name])
    for name in SCALARS + RANGES:
        has_shipped = name in shipped_entry
        if has_shipped != (name in measured_entry):
            comparison.missing[name] = "shipped" if has_shipped else "measured"

    # worst attribute and the state and slew that set it
    if comparison.errors:
        comparison.worst = max(comparison.errors, key=lambda name: abs(comparison.errors[name]))
    elif comparison.missing:
        comparison.worst = next(name for name in ATTRIBUTES
                                if name.split()[0] in comparison.missing)
    if comparison.worst is not None:
        comparison.sample = extreme(samples, comparison.worst)

    if comparison.missing or any(abs(e) > bound for e in comparison.errors.values()):
        comparison.cause = likely_cause(comparison, samples, bound, units_differ)
    return comparison


# ------------------------------------------------------------------------------
# Comparison of one cell
# ------------------------------------------------------------------------------
def pin_classes(cell):
    _, family = cells.family_of(cell)
    return {pin: CLASSES[role] for pin, role in family["pins"].items() if role in CLASSES}


def compare_cell(cell, shipped_side, measured_side, results, bound):
    """Comparisons of every input pin and the shipped convention breaks."""
    classes = pin_classes(cell)
    samples = pin_samples(results)
    units_differ = not math.isclose(shipped_side.unit_ff, measured_side.unit_ff,
                                    rel_tol=1e-9)
    pins = list(measured_side.pins) + [pin for pin in shipped_side.pins
                                       if pin not in measured_side.pins]
    comparisons = []
    for pin in pins:
        if pin not in classes:
            raise FindingsError(f"{cell}: pin {pin} has no input role in families.toml")
        if pin not in samples:
            raise FindingsError(f"{cell}: pin {pin} has no state results")
        comparisons.append(compare_pin(cell, pin, classes[pin],
                                       shipped_side.pins.get(pin, {}),
                                       measured_side.pins.get(pin, {}),
                                       samples[pin], bound, units_differ,
                                       where=str(measured_side.path),
                                       shipped_tables=shipped_side.receiver.get(pin, ()),
                                       measured_tables=measured_side.receiver.get(pin, ())))
    breaks = shipped.convention_breaks(shipped_side.pins)
    return comparisons, breaks


# ------------------------------------------------------------------------------
# Findings and histograms
# ------------------------------------------------------------------------------
def bin_of(pct):
    # a bin holds its end nearer zero, so every error past the finding
    # bound lands in a bin of its own
    if pct < 0:
        return bisect.bisect_right(BIN_EDGES, pct)
    return max(bisect.bisect_left(BIN_EDGES, pct), BIN_EDGES.index(0.0) + 1)


def histograms(comparisons):
    counts = {}
    for comparison in comparisons:
        row = counts.setdefault(comparison.pin_class, [0] * len(BINS))
        for value in comparison.errors.values():
            row[bin_of(100 * value)] += 1
    return {name: dict(zip(BINS, counts[name])) for name in CLASS_ORDER if name in counts}


def median_pct(comparisons):
    values = [abs(100 * e) for comparison in comparisons for e in comparison.errors.values()]
    if not values:
        raise FindingsError("no attribute was compared")
    return statistics.median(values), len(values)


def gate(median, kit_median_pct):
    return median <= kit_median_pct


def finding_of(corner_name, comparison, histogram):
    worst, sample = comparison.worst, comparison.sample
    shipped_value = comparison.shipped.get(worst)
    measured_value = comparison.measured.get(worst)
    return {
        "corner":      corner_name,
        "cell":        comparison.cell,
        "pin":         comparison.pin,
        "class":       comparison.pin_class,
        "cause":       comparison.cause,
        "attribute":   worst,
        "state":       sample.state if sample else None,
        "slew_ps":     sample.slew_ps if sample else None,
        "shipped":     shipped_value,
        "measured":    measured_value,
        "e_pct":       (100 * comparison.errors[worst]
                        if worst in comparison.errors else None),
        "held_ff":     sample.held_ff if sample else None,
        "missing":     comparison.missing,
        "errors_pct":  {name: 100 * e for name, e in comparison.errors.items()},
        "subsets":     {name: [{"subset": label, "measured": value} for label, value in found]
                        for name, found in comparison.subsets.items()},
        "tried":       comparison.tried,
        "shipped_ends": {name: comparison.shipped[name]
                         for name in list(comparison.subsets) + list(comparison.tried)},
        "histogram":   histogram,
    }


def convention_finding(corner_name, cell, text, histograms_by_class, classes):
    pin = text.split(":", 1)[0]
    pin_class = classes.get(pin)
    return {
        "corner":    corner_name,
        "cell":      cell,
        "pin":       pin,
        "class":     pin_class,
        "cause":     CONVENTION,
        "detail":    text,
        "histogram": histograms_by_class.get(pin_class),
    }


def not_compared(comparisons):
    """{side: ["CELL/PIN", ...]} of the pins that carry receiver tables."""
    found = {"measured": [], "shipped": []}
    for comparison in comparisons:
        sides = {side for names in comparison.not_compared.values() for side in names}
        for side in found:
            if side in sides:
                found[side].append(f"{comparison.cell}/{comparison.pin}")
    return found


def receiver_sentence(summary):
    counts = {side: len(pins) for side, pins in summary["not_compared"].items()}
    text = (f"The {RECEIVER} tables ({', '.join(RECEIVER_TABLES)}) are not compared. "
            f"{counts['measured']} of the {len(summary['pins'])} measured input pins carry them")
    if counts["shipped"]:
        return text + f", and the shipped libraries carry them on {counts['shipped']}."
    return text + ", and no shipped pin does, because the shipped NLDM libraries carry " \
        "no receiver model."


def summarize(corner_name, compared, bound_pct, kit_median_pct):
    """compared: [(cell, comparisons, breaks)]."""
    every = [comparison for _, comparisons, _ in compared for comparison in comparisons]
    by_class = histograms(every)
    median, count = median_pct(every)
    findings = []
    for cell, comparisons, breaks in compared:
        for comparison in comparisons:
            if comparison.finding:
                findings.append(finding_of(corner_name, comparison,
                                           by_class[comparison.pin_class]))
        classes = pin_classes(cell)
        findings += [convention_finding(corner_name, cell, text, by_class, classes)
                     for text in breaks]

    worst = {}
    for comparison in every:
        for name, value in comparison.errors.items():
            best = worst.get(comparison.pin_class)
            if best is None or abs(value) > abs(best["e_pct"]) / 100:
                worst[comparison.pin_class] = {"cell": comparison.cell, "pin": comparison.pin,
                                               "attribute": name, "e_pct": 100 * value}
    pins = [{"cell": comparison.cell, "pin": comparison.pin, "class": comparison.pin_class,
             "finding": comparison.finding, "cause": comparison.cause,
             "errors_pct": {name: 100 * e for name, e in comparison.errors.items()},
             "missing": comparison.missing, "not_compared": comparison.not_compared}
            for comparison in every]
    return {
        "corner":         corner_name,
        "finding_pct":    bound_pct,
        "kit_median_pct": kit_median_pct,
        "median_pct":     median,
        "compared":       count,
        "gate_met":       gate(median, kit_median_pct),
        "bins":           list(BINS),
        "histograms":     by_class,
        "worst":          {name: worst[name] for name in CLASS_ORDER if name in worst},
        "pins":           pins,
        "not_compared":   not_compared(every),
        "findings":       findings,
    }


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def write_text(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    partial.write_text(text)
    partial.replace(path)


def class_file(name):
    return "histogram_" + name.replace(" ", "_").replace("-", "_") + ".png"


def write_plots(summary, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for name, counts in summary["histograms"].items():
        figure, axes = pyplot.subplots(figsize=(7, 3.2))
        axes.bar(range(len(BINS)), [counts[label] for label in BINS], color="#4a6f8a")
        axes.set_xticks(range(len(BINS)), BINS, rotation=35, ha="right", fontsize=8)
        axes.set_ylabel("attributes")
        axes.set_title(f"e = (measured - shipped) / shipped in %, {name} pins "
                       f"at {summary['corner']}", fontsize=9)
        figure.tight_layout()
        path = Path(folder) / class_file(name)
        partial = path.with_name(f".{path.name}.part.png")
        figure.savefig(partial, dpi=100)
        pyplot.close(figure)
        partial.replace(path)
        written.append(str(path))
    return written


def number(value):
    return "absent" if value is None else f"{value:.4g}"


def subset_lines(findings):
    """The subsets behind each state set, and the ends tried for each
    unexplained range end."""
    explained = [finding for finding in findings if finding["cause"] == "state set"]
    unexplained = [finding for finding in findings
                   if finding["cause"] == "unexplained" and finding.get("tried")]
    lines = []
    if explained:
        lines += ["", "A state set is a named subset of the pin's states or slews whose "
                  "measured end reproduces the shipped end within the bound. The "
                  "sensitized states are those in which the pin reaches a storage node "
                  "(`sensitized` in `atterm/families.toml`). Every subset that reproduces "
                  "each missed end is given in the following table, with its measured "
                  "end in fF.", "",
                  "| cell | pin | range end | shipped (fF) | subsets that reproduce it |",
                  "|---|---|---|---|---|"]
        for finding in explained:
            for name, found in finding["subsets"].items():
                listed = ", ".join(f"{item['subset']} {item['measured']:.4g}" for item in found)
                lines.append(f"| {finding['cell']} | {finding['pin']} | {name} "
                             f"| {number(shipped_end(finding, name))} "
                             f"| {listed} |")
    if unexplained:
        lines += ["", "The measured end of every subset tried for each unexplained "
                  "range end is given in the following table in fF.", "",
                  "| cell | pin | range end | shipped (fF) | subsets tried |",
                  "|---|---|---|---|---|"]
        for finding in unexplained:
            for name, tried in finding["tried"].items():
                listed = ", ".join(f"{label} {value:.4g}" for label, value in tried.items())
                lines.append(f"| {finding['cell']} | {finding['pin']} | {name} "
                             f"| {number(shipped_end(finding, name))} | {listed} |")
    return lines


def shipped_end(finding, name):
    return finding["shipped_ends"][name]


def report_text(summary, command, library):
    corner_name = summary["corner"]
    verdict = "met" if summary["gate_met"] else "MISSED"
    classes = list(summary["histograms"])
    lines = [
        f"Generated by `{command}` from `{library}`, the state results under "
        "`build/runs` and the kit's shipped Liberty; do not edit.",
        "",
        f"# Findings at {corner_name}",
        "",
        "## 1 Kit median",
        "",
        "Each input pin of the measured library, which holds every characterized cell, is compared with the shipped library of "
        "its flavour on capacitance, rise_capacitance, fall_capacitance and both ends "
        "of each range, with e = (measured - shipped) / shipped. The median of abs(e) "
        "over every compared attribute is given in the following table.",
        "",
        "| cells | attributes compared | median abs(e) | gate | result |",
        "|---|---|---|---|---|",
        f"| {len({pin['cell'] for pin in summary['pins']})} | {summary['compared']} "
        f"| {summary['median_pct']:.2f}% | {summary['kit_median_pct']:g}% | {verdict} |",
        "",
        receiver_sentence(summary),
        "",
        "## 2 Findings",
        "",
        f"A pin is a finding where abs(e) exceeds {summary['finding_pct']:g}% on any "
        "attribute or an attribute is present in one library only. The attribute with "
        "the largest gap, the state and slew that set its measured value, and the "
        "likely cause of each finding are listed in the following table.",
        "",
    ]
    findings = [finding for finding in summary["findings"] if finding["cause"] != CONVENTION]
    if findings:
        lines += ["| cell | pin | class | attribute | state | slew (ps) | shipped (fF) "
                  "| measured (fF) | e | cause |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for finding in findings:
            e = "n/a" if finding["e_pct"] is None else f"{finding['e_pct']:+.1f}%"
            lines.append(f"| {finding['cell']} | {finding['pin']} | {finding['class']} "
                         f"| {finding['attribute']} | {finding['state']} "
                         f"| {number(finding['slew_ps'])} | {number(finding['shipped'])} "
                         f"| {number(finding['measured'])} | {e} | {finding['cause']} |")
    else:
        lines.append("No pin is a finding.")
    lines += subset_lines(findings)
    breaks = [finding for finding in summary["findings"] if finding["cause"] == CONVENTION]
    lines += ["", "A shipped pin whose capacitance is not the larger of rise and fall, or "
              "whose rise or fall value is not the greatest of its range, is a finding too. "
              + ("Such pins: " + "; ".join(f"{finding['cell']} {finding['detail']}"
                                           for finding in breaks)
                 if breaks else "No shipped pin of these cells breaks that convention") + ".",
              ""]

    lines += [
        "## 3 Worst error per class",
        "",
        "The attribute of largest abs(e) in each pin class is given in the following table.",
        "",
        "| class | cell | pin | attribute | e |",
        "|---|---|---|---|---|",
    ]
    for name, worst in summary["worst"].items():
        lines.append(f"| {name} | {worst['cell']} | {worst['pin']} | {worst['attribute']} "
                     f"| {worst['e_pct']:+.1f}% |")
    lines += [
        "",
        "## 4 Error histograms",
        "",
        "The count of compared attributes per bin of e and pin class is given in the "
        "following table. A bin holds its end nearer zero, so the bins past "
        f"{summary['finding_pct']:g}% hold only attributes that miss. The same "
        f"histograms are drawn in `build/findings/{corner_name}/histogram_*.png`.",
        "",
        "| e (%) | " + " | ".join(classes) + " |",
        "|---|" + "---|" * len(classes),
    ]
    for label in BINS:
        lines.append(f"| {label} | "
                     + " | ".join(str(summary["histograms"][name][label]) for name in classes)
                     + " |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Families, flavours and drive strengths
# ------------------------------------------------------------------------------
FLAVOUR_ORDER = ("R", "L", "SL")        # highest threshold first
DRIVE = re.compile(r"^x(?P<whole>\d+)(?:p(?P<part>\d+))?(?P<kind>[A-Z]*)$")
RECORD_KEYS = ("cell", "pin", "class", "cause")
EVERY = {2: "both", 3: "all three"}


@dataclass(frozen=True)
class Placed:
    cell: str
    pin: str
    pin_class: str
    cause: str | None
    family: str
    flavour: str
    drive: str


@dataclass
class Tally:
    cells: set = field(default_factory=set)
    pins: int = 0
    causes: Counter = field(default_factory=Counter)

    @property
    def findings(self):
        return sum(self.causes.values())


def drive_key(drive):
    match = DRIVE.match(drive)
    return float(f"{match['whole']}.{match['part'] or 0}"), match["kind"]


def place(cell):
    """Family, flavour and drive strength of a cell, from its name."""
    try:
        family, _ = cells.family_of(cell)
        flavour = netlist.flavour(cell)
    except (cells.StateError, netlist.NetlistError) as error:
        raise FindingsError(str(error)) from error
    drive = cell[len(family):].split("_", 1)[0]
    if not DRIVE.match(drive):
        raise FindingsError(f"{cell}: drive strength {drive!r} is not x and a number")
    return family, flavour, drive


def record_name(record, index):
    if isinstance(record, dict) and isinstance(record.get("cell"), str) \
            and isinstance(record.get("pin"), str):
        return f"pin record {record['cell']}/{record['pin']}"
    return f"pin record {index}"


def placed_pins(cell_names, records):
    """The compared pins of the set, in the order of its cells and of their
    families' pins. Each cell must carry one record for every input pin of
    its family."""
    if len(set(cell_names)) != len(cell_names):
        raise FindingsError(f"cells listed twice: {cell_names}")
    places = {cell: place(cell) for cell in cell_names}

    found = {}
    for index, record in enumerate(records):
        name = record_name(record, index)
        if not isinstance(record, dict):
            raise FindingsError(f"{name}: not a table of {', '.join(RECORD_KEYS)}")
        for key in RECORD_KEYS:
            if key not in record:
                raise FindingsError(f"{name}: no {key}")
            if key != "cause" and not isinstance(record[key], str):
                raise FindingsError(f"{name}: {key} {record[key]!r} is not a name")
        cell, pin, cause = record["cell"], record["pin"], record["cause"]
        if cell not in places:
            raise FindingsError(f"{name}: {cell} is not a cell of the set")
        if cause is not None and cause not in CAUSES:
            raise FindingsError(f"{name}: cause {cause!r} is not one of {', '.join(CAUSES)}")
        classes = pin_classes(cell)
        if pin not in classes:
            raise FindingsError(f"{name}: {pin} has no input role in families.toml")
        if record["class"] != classes[pin]:
            raise FindingsError(f"{name}: class {record['class']!r}, families.toml "
                                f"gives {classes[pin]!r}")
        if (cell, pin) in found:
            raise FindingsError(f"{name}: listed twice")
        found[(cell, pin)] = Placed(cell, pin, classes[pin], cause, *places[cell])

    placed = []
    for cell in cell_names:
        classes = pin_classes(cell)
        missing = [pin for pin in classes if (cell, pin) not in found]
        if missing:
            raise FindingsError(f"{cell}: no pin record of {', '.join(missing)}")
        placed += [found[(cell, pin)] for pin in classes]
    return placed


def tally(placed, key, order=None):
    """{value of key: Tally}, in the order given or else as met."""
    rows = {}
    for item in placed:
        row = rows.setdefault(key(item), Tally())
        row.cells.add(item.cell)
        row.pins += 1
        if item.cause is not None:
            row.causes[item.cause] += 1
    if order is None:
        return rows
    return {name: rows[name] for name in order if name in rows}


def most_common(causes):
    """The causes of the greatest count, in the order of CAUSES."""
    if not causes:
        return []
    top = max(causes.values())
    return [cause for cause in CAUSES if causes[cause] == top]


def flavours_of(items):
    return [name for name in FLAVOUR_ORDER if any(item.flavour == name for item in items)]


def drives_of(items):
    return sorted({item.drive for item in items}, key=drive_key)


def families_of(placed):
    return list(dict.fromkeys(item.family for item in placed))


# ------------------------------------------------------------------------------
# Sentences
# ------------------------------------------------------------------------------
def joined(names):
    names = list(names)
    if len(names) < 2:
        return "".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def counted(count, word, plural=None):
    return f"{count} {word if count == 1 else plural or word + 's'}"


def flavour_clause(compared, found):
    if len(compared) == 1:
        return f"in {compared[0]}, the one flavour compared,"
    if found == compared:
        return f"in {EVERY.get(len(compared), 'every')} flavours"
    if len(found) == 1:
        return f"only in the {found[0]} flavour"
    rest = [name for name in compared if name not in found]
    return f"in the {joined(found)} flavours but not in {joined(rest)}"


def drive_clause(compared, found):
    if len(compared) == 1:
        return f"at {compared[0]}, the one drive strength compared"
    if found == compared:
        return "at both drive strengths" if len(compared) == 2 else "at every drive strength"
    return f"only at {joined(found)}"


def repeated(groups, compared):
    """The members of compared whose group holds two entries or more."""
    return [name for name in compared if len(groups.get(name, ())) > 1]


def repeat_sentences(family, items, cause):
    hit = [item for item in items if item.cause == cause]
    flavours, drives = flavours_of(items), drives_of(items)
    cells_hit = list(dict.fromkeys(item.cell for item in hit))
    pins = list(dict.fromkeys(item.pin for item in hit))
    place_text = flavour_clause(flavours, flavours_of(hit))
    place_text += (", and " if " but not " in place_text else " and ") \
        + drive_clause(drives, drives_of(hit))
    text = (f"In {family}, {cause} appears {place_text} "
            f"({len(cells_hit)} of {counted(len({item.cell for item in items}), 'cell')}, "
            f"on {joined(pins)}).")
    if len(flavours) < 2 or len(drives) < 2 or len(cells_hit) < 2:
        return text

    # one cell's neighbours: the other flavours at its drive strength and
    # the other drive strengths of its flavour
    by_drive, by_flavour = {}, {}
    for item in hit:
        by_drive.setdefault(item.drive, set()).add(item.flavour)
        by_flavour.setdefault(item.flavour, set()).add(item.drive)
    across_flavours = repeated(by_drive, drives)
    across_drives = repeated(by_flavour, flavours)
    if across_flavours == drives:
        of_drives = "every drive strength"
    else:
        of_drives = joined(across_flavours) or "no drive strength"
    if across_drives == flavours:
        of_flavours = "every flavour"
    elif across_drives:
        of_flavours = f"the {joined(across_drives)} " \
            + ("flavour" if len(across_drives) == 1 else "flavours")
    else:
        of_flavours = "no flavour"
    return text + (f" It repeats across the flavours of {of_drives}, and across the "
                   f"drive strengths of {of_flavours}.")


def compared_families(placed):
    """Families compared in more than one flavour, and those compared at more
    than one drive strength."""
    by_family = {family: [item for item in placed if item.family == family]
                 for family in families_of(placed)}
    return ([family for family, items in by_family.items() if len(flavours_of(items)) > 1],
            [family for family, items in by_family.items() if len(drives_of(items)) > 1])


def repeats(placed, cause):
    """Families that carry the cause in two flavours or more, and those that
    carry it at two drive strengths or more."""
    hit = [item for item in placed if item.cause == cause]
    by_family = {family: [item for item in hit if item.family == family]
                 for family in families_of(placed)}
    return ([family for family, items in by_family.items() if len(flavours_of(items)) > 1],
            [family for family, items in by_family.items() if len(drives_of(items)) > 1])


# ------------------------------------------------------------------------------
# Families, flavours and drive strengths in the report
# ------------------------------------------------------------------------------
def count_table(heading, rows):
    lines = [f"| {heading} | cells | pins compared | pins with findings | "
             + " | ".join(CAUSES) + " |",
             "|---|---|---|---|" + "---|" * len(CAUSES)]
    for name, row in rows.items():
        lines.append(f"| {name} | {len(row.cells)} | {row.pins} | {row.findings} | "
                     + " | ".join(str(row.causes[cause]) for cause in CAUSES) + " |")
    return lines


def cause_counts(causes):
    return ", ".join(f"{cause} {causes[cause]}" for cause in CAUSES if causes[cause]) or "none"


def cell_entry(items):
    if not items:
        return "not compared"
    text = f"{sum(item.cause is not None for item in items)} of {len(items)}"
    for cause in CAUSES:
        pins = [item.pin for item in items if item.cause == cause]
        if pins:
            text += f", {cause} ({', '.join(pins)})"
    return text


def family_table(items):
    flavours, drives = flavours_of(items), drives_of(items)
    by_cell = {}
    for item in items:
        by_cell.setdefault((item.drive, item.flavour), []).append(item)
    per_flavour = tally(items, lambda item: item.flavour, flavours)
    lines = ["| drive strength | " + " | ".join(flavours) + " |",
             "|---|" + "---|" * len(flavours)]
    for drive in drives:
        lines.append(f"| {drive} | " + " | ".join(cell_entry(by_cell.get((drive, flavour)))
                                                  for flavour in flavours) + " |")
    lines.append("| cells compared | "
                 + " | ".join(str(len(per_flavour[name].cells)) for name in flavours) + " |")
    lines.append("| pins with findings | "
                 + " | ".join(f"{per_flavour[name].findings} of {per_flavour[name].pins}"
                              for name in flavours) + " |")
    lines.append("| causes | "
                 + " | ".join(cause_counts(per_flavour[name].causes) for name in flavours)
                 + " |")
    return lines


def family_lines(family, items, number):
    lines = ["", f"### 5.{number} {family}", "",
             f"The pins with findings of each {family} cell are given in the following "
             "table by drive strength and flavour, as the count of pins with findings "
             "over the pins compared and the pins of each cause.", ""]
    lines += family_table(items)
    causes = [cause for cause in CAUSES if any(item.cause == cause for item in items)]
    lines.append("")
    if not causes:
        lines.append(f"No pin of {family} is a finding in its "
                     f"{counted(len({item.cell for item in items}), 'cell')}.")
        return lines
    lines.append(" ".join(repeat_sentences(family, items, cause) for cause in causes))
    return lines


def neighbour_text(summary):
    """Section 5 of the report, from the pin records of the summary."""
    placed = placed_pins(summary["cells"], summary["pins"])
    every = tally(placed, lambda item: "set").get("set", Tally())
    breaks = sum(finding["cause"] == CONVENTION for finding in summary["findings"])
    lines = [
        "## 5 Families, flavours and drive strengths",
        "",
        "Each compared pin is placed by its cell's name. The family is the part before "
        "the drive strength as matched in `atterm/families.toml`, the drive strength "
        "runs from there to the first underscore (x1, x2p67DC), and the flavour is the "
        "suffix (R, L or SL). A pin with a finding counts once, under its likely cause.",
        "",
        "### 5.1 Counts",
        "",
        "The pins compared and the pins with findings of each likely cause are counted "
        "by family, by flavour and by pin class in the following three tables.",
        "",
    ]
    lines += count_table("family", tally(placed, lambda item: item.family))
    lines.append("")
    lines += count_table("flavour", tally(placed, lambda item: item.flavour, FLAVOUR_ORDER))
    lines.append("")
    lines += count_table("class", tally(placed, lambda item: item.pin_class, CLASS_ORDER))

    top = most_common(every.causes)
    if not top:
        verdict = "No compared pin is a finding, so no cause is counted."
    elif len(top) == 1:
        verdict = (f"The most common cause is {top[0]}, on {every.causes[top[0]]} of the "
                   f"{counted(every.findings, 'pin')} with findings.")
    else:
        verdict = (f"The most common causes are {joined(top)}, on "
                   f"{every.causes[top[0]]} pins each of the "
                   f"{counted(every.findings, 'pin')} with findings.")
    if breaks:
        verdict += (f" The {counted(breaks, 'shipped convention break')} of section 2 "
                    f"{'is' if breaks == 1 else 'are'} not counted here, because they "
                    "come from the shipped pins alone.")
    lines += ["", verdict]

    # families compared in one cell have no neighbour to be set beside
    families = families_of(placed)
    by_family = {family: [item for item in placed if item.family == family]
                 for family in families}
    single = [family for family in families
              if len({item.cell for item in by_family[family]}) == 1]
    several = [family for family in families if family not in single]
    causes = [cause for cause in CAUSES if every.causes[cause]]
    lines += ["", "### 5.2 Repeats", ""]
    if not several:
        lines.append("Every family of the set is compared in one cell, so no cause can "
                     "repeat across flavours or drive strengths.")
    elif not causes:
        lines.append("No compared pin is a finding, so no cause repeats.")
    else:
        flavour_families, drive_families = compared_families(placed)
        lines += ["A cause repeats across flavours where two flavours of one family carry "
                  "it, and across drive strengths where two drive strengths of one family "
                  "do. The families in which each cause repeats are given in the following "
                  f"table, out of the {counted(len(flavour_families), 'family', 'families')} "
                  "compared in more than one flavour and the "
                  f"{counted(len(drive_families), 'family', 'families')} compared at more "
                  "than one drive strength.", "",
                  "| cause | pins | cells | families | across flavours "
                  "| across drive strengths |",
                  "|---|---|---|---|---|---|"]
        for cause in causes:
            hit = [item for item in placed if item.cause == cause]
            across_flavours, across_drives = repeats(placed, cause)
            carried = [family for family in families if family in families_of(hit)]
            lines.append(f"| {cause} | {len(hit)} | {len({item.cell for item in hit})} "
                         f"| {', '.join(carried)} "
                         f"| {', '.join(across_flavours) or 'none'} "
                         f"| {', '.join(across_drives) or 'none'} |")
    if single and several:
        lines.append("")
        if len(single) == 1:
            lines.append(f"{single[0]} is compared in one cell, so it has no table below.")
        else:
            lines.append(f"{joined(single)} are compared in one cell each, so they have "
                         "no table below.")
    for number, family in enumerate(several, start=3):
        lines += family_lines(family, by_family[family], number)
    return "\n".join(lines) + "\n"


def report_document(summary, command, library):
    return report_text(summary, command, library) + "\n" + neighbour_text(summary)


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
def run(corner_name, cell_names, library, runs_folder, out_folder, report,
        limits_path=LIMITS):
    bounds = limits(limits_path)
    bound = bounds["finding_pct"] / 100
    if len(set(cell_names)) != len(cell_names):
        raise FindingsError(f"cells listed twice: {cell_names}")

    compared = []
    shipped_paths = {}
    for cell in cell_names:
        shipped_side = shipped_library(cell, corner_name)
        measured_side = read_library(library, cell)
        try:
            results = liberty.read_results(cell, corner_name, runs_folder)
        except liberty.LibertyError as error:
            raise FindingsError(str(error)) from error
        comparisons, breaks = compare_cell(cell, shipped_side, measured_side, results, bound)
        compared.append((cell, comparisons, breaks))
        shipped_paths[cell] = str(shipped_side.path)

    summary = summarize(corner_name, compared, bounds["finding_pct"], bounds["kit_median_pct"])
    command = f"atterm findings --corner {corner_name}"
    summary = {"generated": f"by {command}", "library": str(library),
               "cells": list(cell_names), "shipped": shipped_paths, **summary}

    folder = Path(out_folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary["plots"] = write_plots(summary, folder)
    write_text(folder / "findings.json", json.dumps(summary, indent=1) + "\n")
    if report:
        write_text(report, report_document(summary, command, library))
    return summary
