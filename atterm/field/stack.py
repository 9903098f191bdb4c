# ------------------------------------------------------------------------------
# stack.py            Fitted M2 stack against the flow's OpenRCX rules
# ------------------------------------------------------------------------------
import functools
import hashlib
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import rules
from .mesh import Conductor, Geometry
from .rules import RulesError
from .solver import solve

PICO = 1e12                     # F/m to pF/m, which is aF/um

# mesh and domain, chosen by the convergence tables of the report
SIZE = 0.2                      # element size on the line sides, share of the line width
DOMAIN = 10.0                   # open edge radius, in distances to the farthest line corner
SIZES = (0.4, 0.2, 0.1, 0.05)
DOMAINS = (5.0, 10.0, 20.0, 40.0, 80.0)

# fit
GAPS = (0.005, 0.2)             # um, range searched for the M1-to-M2 gap
HEIGHTS = (0.01, 1.0)           # um, range searched for the M2 height over the substrate
LOG_TOLERANCE = 1e-4            # on the log of the fitted gap and height

PLANE_SETS = ["permittivity", "m1_gap"]
SUBSTRATE_SETS = ["substrate_height"]
HELD_QUANTITIES = ("coupling", "total")


class StackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    size: float = SIZE
    domain: float = DOMAIN


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def _positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise StackError(f"{where}: {key} missing or not a positive number")
    return float(value)


def _section(table, key, path, kind):
    if key not in table or not isinstance(table[key], kind):
        raise StackError(f"{path}: no [{key}] section" if kind is dict
                         else f"{path}: no [[{key}]] entries")
    return table[key]


def read_case(path, rules_file=None):
    """The case file, checked against the rules that it names."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"case file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise StackError(f"{path}: {problem}") from None
    source = _section(table, "rules", path, dict)
    stack = _section(table, "stack", path, dict)
    judge = _section(table, "judge", path, dict)
    fits = _section(table, "fit", path, list)
    held = _section(table, "held_out", path, list)
    excluded = _section(table, "excluded", path, list)

    kit = str(source.get("kit"))
    rules.check_kit(kit)
    rules_file = Path(rules_file) if rules_file else rules.rules_path(kit)
    if not rules_file.is_file():
        raise StackError(f"extraction rules missing: {rules_file}")
    digest = hashlib.sha256(rules_file.read_bytes()).hexdigest()
    if digest != source.get("sha256"):
        raise StackError(f"{rules_file} is not the file that {path.name} was fixed on "
                         f"(sha256 {digest[:12]} against {str(source.get('sha256'))[:12]})")
    metal = source.get("metal")
    if isinstance(metal, bool) or not isinstance(metal, int):
        raise StackError(f"{path} [rules]: metal missing or not a whole number")
    read_rules = rules.read(rules_file)

    where = f"{path} [stack]"
    thickness = _positive(stack, "thickness", where)
    drawn = _positive(stack, "drawn_width", where)
    widths = stack.get("widths")
    if not isinstance(widths, list) or not widths:
        raise StackError(f"{where}: widths missing")
    widths = [_positive({"width": value}, "width", where) for value in widths]
    if max(widths) > drawn:
        raise StackError(f"{where}: a width of {max(widths):g} um is wider than the drawing")
    where = f"{path} [judge]"
    bound = _positive(judge, "bound_pct", where)
    least = _positive(judge, "least_permittivity", where)

    fit = _read_fits(fits, read_rules, metal, path)
    held_out = _read_held(held, read_rules, metal, path, fit)
    for number, item in enumerate(excluded):
        if not str(item.get("reason", "")).strip():
            raise StackError(f"{path} excluded {number + 1}: no reason")
        for name in item.get("tables", []):
            read_rules.table(metal, name)
    return {"path": path, "rules": read_rules, "rules_file": rules_file, "sha256": digest,
            "metal": metal, "thickness": thickness, "drawn_width": drawn, "widths": widths,
            "bound_pct": bound, "least_permittivity": least, "fit": fit,
            "held_out": held_out, "excluded": excluded}


def _read_fits(fits, read_rules, metal, path):
    found = {}
    for number, item in enumerate(fits):
        where = f"{path} fit {number + 1}"
        table = read_rules.table(metal, str(item.get("table")))
        quantity = item.get("quantity")
        if quantity == "coupling":
            spacing = _positive(item, "spacing", where)
            rule = table.coupling_af(spacing)
        elif quantity == "isolated":
            spacing = None
            rule = table.isolated_af()
        else:
            raise StackError(f"{where}: quantity {quantity} is not coupling or isolated")
        sets = item.get("sets")
        if sets not in (PLANE_SETS, SUBSTRATE_SETS):
            raise StackError(f"{where}: sets {sets} is neither {PLANE_SETS} nor {SUBSTRATE_SETS}")
        key = ("plane" if sets == PLANE_SETS else "substrate", quantity)
        if key in found:
            raise StackError(f"{where}: a second {quantity} value for {sets}")
        found[key] = {"name": str(item.get("name", quantity)), "table": table,
                      "quantity": quantity, "spacing": spacing, "rules": rule}
    wanted = {("plane", "coupling"), ("plane", "isolated"), ("substrate", "isolated")}
    if set(found) != wanted:
        raise StackError(f"{path}: the fit needs the coupling and the isolated line for "
                         f"{PLANE_SETS} and the isolated line for {SUBSTRATE_SETS}")
    if found[("plane", "coupling")]["table"] is not found[("plane", "isolated")]["table"]:
        raise StackError(f"{path}: the two values of {PLANE_SETS} come from two tables")
    if found[("plane", "isolated")]["table"] is found[("substrate", "isolated")]["table"]:
        raise StackError(f"{path}: the M1 plane and the substrate name one table")
    return found


def _read_held(held, read_rules, metal, path, fit):
    below = {id(fit[("plane", "isolated")]["table"]): "plane",
             id(fit[("substrate", "isolated")]["table"]): "substrate"}
    fitted = fit[("plane", "coupling")]
    groups = []
    for number, item in enumerate(held):
        where = f"{path} held_out {number + 1}"
        table = read_rules.table(metal, str(item.get("table")))
        if id(table) not in below:
            raise StackError(f"{where}: table {table.name} is not under a fitted plane")
        quantities = item.get("quantities")
        if not isinstance(quantities, list) or not quantities \
                or any(name not in HELD_QUANTITIES for name in quantities):
            raise StackError(f"{where}: quantities {quantities} are not among "
                             f"{', '.join(HELD_QUANTITIES)}")
        spacings = item.get("spacings")
        if not isinstance(spacings, list) or not spacings:
            raise StackError(f"{where}: spacings missing")
        spacings = [_positive({"spacing": value}, "spacing", where) for value in spacings]
        for spacing in spacings:
            table.row(spacing)
        switch = table.switch()
        every = [value for value in sorted(table.spacings()) if min(spacings) <= value < switch]
        if spacings != every:
            raise StackError(f"{where}: spacings {spacings} are not every spacing of "
                             f"{table.name} from {min(spacings):g} um up to the switch at "
                             f"{switch:g} um, {every}")
        if table is fitted["table"] and "coupling" in quantities \
                and fitted["spacing"] in spacings:
            raise StackError(f"{where}: the coupling at {fitted['spacing']:g} um is a fit value")
        groups.append({"name": str(item.get("name", table.family)), "table": table,
                       "below": below[id(table)], "quantities": quantities,
                       "spacings": spacings, "switch": switch})
    return groups


# ------------------------------------------------------------------------------
# Cross-sections
# ------------------------------------------------------------------------------
def geometry(width, gap, thickness, drawn_width, spacing=None, domain=DOMAIN, eps_r=None):
    """One line, or three at the spacing, over a grounded plane at y = 0 with
    an open edge. The line centres keep the drawn pitch."""
    if spacing is None:
        placed = [("line", 0.0)]
    else:
        pitch = drawn_width + spacing
        placed = [("left", -pitch), ("middle", 0.0), ("right", pitch)]
    conductors = [Conductor(name, "rect", center=(x, gap + thickness / 2), width=width,
                            height=thickness) for name, x in placed]
    conductors.append(Conductor("plane", "plane", level=0.0, port=False))
    farthest = math.hypot(max(x for _, x in placed) + width / 2, gap + thickness)
    radius = domain * farthest
    layers = [(0.0, 2 * radius, eps_r)] if eps_r is not None else []
    return Geometry(outer="halfdisk", boundary="open", radius=radius,
                    conductors=conductors, layers=layers)


@functools.lru_cache(maxsize=None)
def solved(width, gap, thickness, drawn_width, spacing, size, domain, eps_r=None):
    """aF/um by the flux form: the isolated line's C, or the middle line's
    C_ii and its coupling to one neighbour."""
    result = solve(geometry(width, gap, thickness, drawn_width, spacing, domain, eps_r), size)
    flux = result["flux"] * PICO
    if spacing is None:
        return {"isolated": float(flux[0, 0]), "nodes": result["nodes"]}
    # charges on the neighbours with the middle line at 1 V
    return {"total": float(flux[1, 1]), "coupling": float(-(flux[0, 1] + flux[2, 1]) / 2),
            "nodes": result["nodes"]}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def _root(function, span, what):
    from scipy.optimize import brentq

    low, high = math.log(span[0]), math.log(span[1])
    at_low, at_high = function(low), function(high)
    if at_low * at_high > 0:
        raise StackError(f"no {what} from {span[0]:g} to {span[1]:g} um reproduces the rules "
                         f"(misfit {at_low:+.4g} and {at_high:+.4g} at the ends)")
    return math.exp(brentq(function, low, high, xtol=LOG_TOLERANCE))


def fit(targets, width, thickness, drawn_width, settings=Settings()):
    """Permittivity and M1-to-M2 gap from the coupling and the isolated line
    over the M1 plane, then the M2 height over the substrate from its isolated
    line. targets holds the three values in aF/um and the coupling spacing.
    There is one dielectric, so every C is eps_r times its value at eps_r 1,
    and each solve runs at eps_r 1."""
    def one(gap, spacing=None):
        return solved(width, gap, thickness, drawn_width, spacing, settings.size,
                      settings.domain)

    ratio = targets["plane_coupling"] / targets["plane_isolated"]

    def misfit(log_gap):
        gap = math.exp(log_gap)
        return math.log(one(gap, targets["spacing"])["coupling"] / one(gap)["isolated"] / ratio)

    gap = _root(misfit, GAPS, "M1-to-M2 gap")
    permittivity = targets["plane_coupling"] / one(gap, targets["spacing"])["coupling"]
    wanted = targets["substrate_isolated"] / permittivity

    def misfit_height(log_height):
        return math.log(one(math.exp(log_height))["isolated"] / wanted)

    height = _root(misfit_height, HEIGHTS, "M2 height over the substrate")
    reproduced = {"plane_coupling": permittivity * one(gap, targets["spacing"])["coupling"],
                  "plane_isolated": permittivity * one(gap)["isolated"],
                  "substrate_isolated": permittivity * one(height)["isolated"]}
    return {"permittivity": permittivity, "m1_gap": gap, "substrate_height": height,
            "reproduced": reproduced}


def targets(case):
    plane = case["fit"][("plane", "coupling")]
    return {"plane_coupling": plane["rules"], "spacing": plane["spacing"],
            "plane_isolated": case["fit"][("plane", "isolated")]["rules"],
            "substrate_isolated": case["fit"][("substrate", "isolated")]["rules"]}


# ------------------------------------------------------------------------------
# Held-out values
# ------------------------------------------------------------------------------
def judge(solver, rule, bound_pct):
    error = (solver - rule) / rule
    return error, abs(error) <= bound_pct / 100


def permittivity_passes(permittivity, least):
    return permittivity >= least


def held_out(case, width, fitted, settings=Settings()):
    distances = {"plane": fitted["m1_gap"], "substrate": fitted["substrate_height"]}
    rows = []
    for group in case["held_out"]:
        for spacing in group["spacings"]:
            found = solved(width, distances[group["below"]], case["thickness"],
                           case["drawn_width"], spacing, settings.size, settings.domain)
            for quantity in group["quantities"]:
                rule = (group["table"].coupling_af(spacing) if quantity == "coupling"
                        else group["table"].middle_total_af(spacing))
                solver = fitted["permittivity"] * found[quantity]
                error, passed = judge(solver, rule, case["bound_pct"])
                rows.append({"group": group["name"], "table": group["table"].name,
                             "spacing": spacing, "quantity": quantity, "rules": rule,
                             "solver": solver, "error": error, "passed": passed})
    return rows


def worst(rows):
    """The row of the largest error magnitude; the first of equals."""
    if not rows:
        raise StackError("no held-out value to judge")
    best = rows[0]
    for row in rows[1:]:
        if abs(row["error"]) > abs(best["error"]):
            best = row
    return best


def run(case, width, settings=Settings()):
    fitted = fit(targets(case), width, case["thickness"], case["drawn_width"], settings)
    rows = held_out(case, width, fitted, settings)
    valid = permittivity_passes(fitted["permittivity"], case["least_permittivity"])
    return dict(fitted, width=width, held_out=rows, permittivity_passed=valid,
                passed=valid and all(row["passed"] for row in rows))


def key(width, row):
    """Name of one held-out value in a miss:field_kit row."""
    return (f"field_kit:{round(width * 1000)}nm:{row['group']}:"
            f"{round(row['spacing'] * 1000)}nm:{row['quantity']}")


# ------------------------------------------------------------------------------
# Convergence of the fitted cases
# ------------------------------------------------------------------------------
def fitted_cases(case, fitted):
    spacing = case["fit"][("plane", "coupling")]["spacing"]
    return [("M1 plane, three lines", fitted["m1_gap"], spacing, "coupling"),
            ("M1 plane, isolated line", fitted["m1_gap"], None, "isolated"),
            ("substrate, isolated line", fitted["substrate_height"], None, "isolated")]


def convergence(case, width, fitted, sizes=SIZES, domains=DOMAINS, settings=Settings()):
    """Each fitted case at every element size and every domain size, with its
    change against the finest element and the largest domain."""
    tables = []
    for name, gap, spacing, quantity in fitted_cases(case, fitted):
        def value(size, domain):
            found = solved(width, gap, case["thickness"], case["drawn_width"], spacing,
                           size, domain)
            return fitted["permittivity"] * found[quantity], found["nodes"]

        by_size = [(size, *value(size, settings.domain)) for size in sizes]
        by_domain = [(domain, *value(settings.size, domain)) for domain in domains]
        finest, largest = by_size[-1][1], by_domain[-1][1]
        tables.append({"case": name, "quantity": quantity,
                       "sizes": [(size, found, nodes, found / finest - 1)
                                 for size, found, nodes in by_size],
                       "domains": [(domain, found, nodes, found / largest - 1)
                                   for domain, found, nodes in by_domain]})
    return tables


# ------------------------------------------------------------------------------
# setRC.tcl
# ------------------------------------------------------------------------------
SET_LAYER = re.compile(r"^set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)"
                       r"\s+-capacitance\s+(\S+)\s*$")


def read_setrc(path=None):
    """Per-layer resistance and capacitance of the flow's setRC.tcl, in the
    Liberty units of the kit (kOhm and fF) per um."""
    path = Path(path) if path is not None else rules.setrc_path()
    if not path.is_file():
        raise StackError(f"setRC file missing: {path}")
    layers = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.startswith("set_layer_rc -layer"):
            continue
        match = SET_LAYER.match(text)
        if not match:
            raise StackError(f"{path}:{number}: garbled line '{text}'")
        try:
            layers[match.group(1)] = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise StackError(f"{path}:{number}: garbled line '{text}'") from None
    if not layers:
        raise StackError(f"{path}: no set_layer_rc -layer line")
    return layers


__all__ = ["RulesError", "Settings", "StackError", "convergence", "fit", "geometry",
           "held_out", "judge", "key", "read_case", "read_setrc", "run", "solved",
           "targets", "worst"]
