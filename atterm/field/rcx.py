# ------------------------------------------------------------------------------
# rcx.py              OpenRCX runs on M2 line layouts, SPEF against rules
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import rules
from .rules import RulesError

DBU = 1000                      # DEF units per um, as the tech LEF
LENGTH = 100.0                  # um of every line
START = 5.0                     # um, x of the line starts
BASE = 1.0                      # um, y of the first line
ISOLATED = 10.0                 # um, y of the line without neighbours
WIDTH = 0.018                   # um, drawn M2 width
SPACING = 0.018                 # um, edge to edge
TOLERANCE = 1e-4                # relative, SPEF against the rows
LAYOUTS = {"substrate": "OVER 0", "m1_plane": "OVER 1"}


class RcxError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def lines():
    """Name and centre y (um) of every M2 line: three at the spacing, one
    far from them."""
    pitch = WIDTH + SPACING
    return [("a", BASE), ("b", BASE + pitch), ("c", BASE + 2 * pitch), ("d", ISOLATED)]


def _dbu(value):
    return int(round(value * DBU))


def def_text(layout):
    if layout not in LAYOUTS:
        raise RcxError(f"layout {layout} is not one of {', '.join(LAYOUTS)}")
    placed = lines()
    half = _dbu(WIDTH / 2)
    start, end = _dbu(START), _dbu(START + LENGTH)
    text = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;',
            f"DESIGN m2_{layout} ;", f"UNITS DISTANCE MICRONS {DBU} ;",
            f"DIEAREA ( 0 0 ) ( {_dbu(2 * START + LENGTH)} {_dbu(2 * ISOLATED)} ) ;",
            f"PINS {len(placed)} ;"]
    for name, y in placed:
        text += [f"- {name} + NET {name} + DIRECTION INPUT + USE SIGNAL",
                 f"  + LAYER M2 ( -{half} -{half} ) ( {half} {half} ) "
                 f"+ FIXED ( {start} {_dbu(y)} ) N ;"]
    text += ["END PINS", f"NETS {len(placed)} ;"]
    for name, y in placed:
        text.append(f"- {name} ( PIN {name} ) + ROUTED M2 ( {start} {_dbu(y)} 0 ) "
                    f"( {end} * 0 ) ;")
    text.append("END NETS")
    if layout == "m1_plane":
        # one M1 stripe under every line, a grounded net that OpenRCX does not extract
        middle, span = _dbu(START + LENGTH / 2), _dbu(LENGTH + 2 * START)
        text += ["SPECIALNETS 1 ;", "- VSS ( * VSS ) + USE GROUND",
                 f"  + ROUTED M1 {span} + SHAPE STRIPE ( {middle} 0 ) "
                 f"( {middle} {_dbu(2 * ISOLATED)} ) ;", "END SPECIALNETS"]
    text.append("END DESIGN")
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# OpenRCX
# ------------------------------------------------------------------------------
def extract(def_path, folder, kit="asap7", rules_file=None):
    """SPEF of one DEF by OpenRCX with the flow's rules and tech LEF."""
    binary = shutil.which("openroad")
    if binary is None:
        raise RcxError("openroad is not on the PATH")
    def_path = Path(def_path).resolve()
    if not def_path.is_file():
        raise RcxError(f"layout missing: {def_path}")
    lef = rules.tech_lef(kit)
    rules_file = Path(rules_file) if rules_file else rules.rules_path(kit)
    for path in (lef, rules_file):
        if not path.is_file():
            raise RcxError(f"kit file missing: {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / (def_path.stem + ".spef")
    script = folder / (def_path.stem + ".tcl")
    script.write_text(f"read_lef {lef}\nread_def {def_path}\n"
                      "define_process_corner -ext_model_index 0 X\n"
                      f"extract_parasitics -ext_model_file {rules_file.resolve()}\n"
                      f"write_spef {spef}\n")
    proc = subprocess.run([binary, "-threads", "1", "-no_init", "-no_splash", "-exit",
                           str(script)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, env=dict(os.environ))
    log = folder / (def_path.stem + ".log")
    log.write_text(proc.stdout)
    errors = [line for line in proc.stdout.splitlines() if re.match(r"\[ERROR", line)]
    if proc.returncode != 0 or errors or not spef.is_file():
        raise RcxError(f"openroad exit {proc.returncode} on {def_path.name}"
                       f"{': ' + errors[0] if errors else ''}, see {log}")
    return spef


def read_spef(path):
    """Ground capacitance, coupling to each other net (pF) and resistance (Ohm)
    of every net of a SPEF."""
    text = Path(path).read_text()
    for key, unit in (("C_UNIT", "1 PF"), ("R_UNIT", "1 OHM")):
        match = re.search(rf"^\*{key} (.+)$", text, re.M)
        if not match or match.group(1).strip() != unit:
            raise RcxError(f"{path}: *{key} is not {unit}")
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text.split("*PORTS")[0], re.M))

    def net(node):
        base = node.split(":")[0]
        return names.get(base.lstrip("*"), base) if base.startswith("*") else base

    nets = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END", text, re.M | re.S):
        name = net(block.split()[0])
        found = {"ground": 0.0, "coupling": {}, "resistance": 0.0}
        section = None
        for line in block.splitlines()[1:]:
            fields = line.split()
            if not fields:
                continue
            if fields[0].startswith("*"):
                section = fields[0]
                continue
            if section == "*CAP" and len(fields) == 3:
                found["ground"] += float(fields[2])
            elif section == "*CAP" and len(fields) == 4:
                other = [net(node) for node in fields[1:3] if net(node) != name]
                if len(other) != 1:
                    raise RcxError(f"{path}: coupling line '{line.strip()}' of net {name}")
                found["coupling"][other[0]] = found["coupling"].get(other[0], 0.0) \
                    + float(fields[3])
            elif section == "*RES" and len(fields) == 4:
                found["resistance"] += float(fields[3])
            elif section in ("*CAP", "*RES"):
                raise RcxError(f"{path}: garbled line '{line.strip()}' of net {name}")
        nets[name] = found
    if not nets:
        raise RcxError(f"{path}: no *D_NET")
    return nets


# ------------------------------------------------------------------------------
# SPEF against the rows
# ------------------------------------------------------------------------------
def _one_resistance(table):
    values = {row.resistance for row in table.rows}
    if len(values) != 1:
        raise RulesError(f"{table.name}: the resistance column is not one value")
    return values.pop()


def expected(table, resistance_table):
    """What the reading of the rule columns predicts for each line, per um:
    aF of ground and of coupling, and kOhm of resistance both by the DIST
    table's fourth column and by the RESOVER table of the layer."""
    near, far = table.row(SPACING), table.last()
    ohms = {"resistance (DIST column)": _one_resistance(table),
            "resistance (RESOVER table)": _one_resistance(resistance_table)}
    af = rules.AF_PER_PF
    outer = dict(ohms, ground=(near.ground + far.ground) * af)
    return {"a": dict(outer, coupling={"b": near.coupling * af}),
            "b": dict(ohms, ground=2 * near.ground * af,
                      coupling={"a": near.coupling * af, "c": near.coupling * af}),
            "c": dict(outer, coupling={"b": near.coupling * af}),
            "d": dict(ohms, ground=2 * far.ground * af, coupling={})}


def compare(nets, predicted, length=LENGTH):
    """Rows of quantity, predicted and extracted per um and relative error."""
    rows = []
    for name, want in predicted.items():
        if name not in nets:
            raise RcxError(f"net {name} is not in the SPEF")
        got = nets[name]
        if set(got["coupling"]) != set(want["coupling"]):
            raise RcxError(f"net {name}: couples to {sorted(got['coupling'])}, the rows "
                           f"predict {sorted(want['coupling'])}")
        pairs = [("ground", want["ground"], got["ground"] * 1e6 / length)]
        pairs += [(f"coupling to {other}", value, got["coupling"][other] * 1e6 / length)
                  for other, value in sorted(want["coupling"].items())]
        pairs += [(key, want[key], got["resistance"] / 1e3 / length)
                  for key in sorted(want) if key.startswith("resistance")]
        for quantity, value, measured in pairs:
            error = (measured - value) / value
            rows.append({"net": name, "quantity": quantity, "rules": value,
                         "spef": measured, "error": error,
                         "passed": abs(error) <= TOLERANCE})
    return rows


def confirm(folder, layouts_folder, kit="asap7", rules_file=None):
    """Every layout extracted and compared; a list of rows per layout."""
    table_source = rules.read(rules_file or rules.rules_path(kit))
    resistance = table_source.table(2, "RESOVER 0")
    found = {}
    for layout, family in LAYOUTS.items():
        spef = extract(Path(layouts_folder) / f"m2_{layout}.def", folder, kit, rules_file)
        found[layout] = compare(read_spef(spef),
                                expected(table_source.table(2, family), resistance))
    return found
