# ------------------------------------------------------------------------------
# rules.py            Reader of the flow's OpenRCX pattern rules
# ------------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = ("asap7",)
HEADING = re.compile(r"^Metal (\d+) ([A-Z]+(?: \d+)?(?: [A-Z]+ \d+)?)\s*$")
DIST = re.compile(r"^DIST count (\d+) width (\S+)\s*$")
AF_PER_PF = 1e6                 # pF/um to aF/um
TOLERANCE = 1e-9                # um, on spacings read back from the file


class RulesError(RuntimeError):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise RulesError(f"unknown kit '{kit}', known kits: {', '.join(KITS)}")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RulesError("FLOW_HOME is not set, so the flow's extraction rules cannot be found")
    return Path(home)


def platform(kit="asap7"):
    check_kit(kit)
    return flow_home() / "platforms" / kit


def rules_path(kit="asap7"):
    return platform(kit) / "rcx_patterns.rules"


def setrc_path(kit="asap7"):
    return platform(kit) / "setRC.tcl"


def tech_lef(kit="asap7"):
    return platform(kit) / "lef" / "asap7_tech_1x_201209.lef"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
@dataclass
class Row:
    spacing: float              # um, edge to edge
    coupling: float             # pF/um, to one neighbour
    ground: float               # pF/um, one side
    resistance: float           # kOhm/um
    line: int


@dataclass
class Table:
    metal: int
    family: str                 # OVER 1, UNDER 3, OVER 1 UNDER 3, RESOVER 0
    width: float
    rows: list
    where: str

    @property
    def name(self):
        return f"Metal {self.metal} {self.family}"

    def spacings(self):
        return [row.spacing for row in self.rows]

    def row(self, spacing):
        found = [row for row in self.rows if abs(row.spacing - spacing) < TOLERANCE]
        if not found:
            listed = ", ".join(f"{value:g}" for value in self.spacings())
            raise RulesError(f"spacing {spacing:g} um is not on the table {self.name} "
                             f"({self.where}), whose spacings are {listed}")
        if len(found) > 1:
            raise RulesError(f"spacing {spacing:g} um stands on {len(found)} rows of "
                             f"{self.name} (lines {', '.join(str(row.line) for row in found)})")
        return found[0]

    def switch(self):
        """Least spacing whose coupling is folded into the ground term. Every
        row beyond it must carry no coupling, and some row before it must."""
        ordered = sorted(self.rows, key=lambda row: row.spacing)
        folded = [row for row in ordered if row.coupling == 0]
        if not folded:
            raise RulesError(f"{self.name}: no row folds the coupling into the ground term")
        first = folded[0]
        if first is ordered[0]:
            raise RulesError(f"{self.name}: the first row already carries no coupling")
        back = [row for row in ordered if row.spacing > first.spacing and row.coupling != 0]
        if back:
            raise RulesError(f"{self.name}: coupling {back[0].coupling:g} at "
                             f"{back[0].spacing:g} um after the switch at {first.spacing:g} um "
                             f"(line {back[0].line})")
        return first.spacing

    def last(self):
        return max(self.rows, key=lambda row: row.spacing)

    def coupling_af(self, spacing):
        return self.row(spacing).coupling * AF_PER_PF

    def middle_total_af(self, spacing):
        """C_ii of the middle of three lines: a coupling and a ground term on
        each side."""
        row = self.row(spacing)
        return 2 * (row.coupling + row.ground) * AF_PER_PF

    def isolated_af(self):
        """A line with no neighbour takes the ground term of the last row on
        both sides."""
        return 2 * self.last().ground * AF_PER_PF


class Rules:
    def __init__(self, path, tables):
        self.path = path
        self.tables = tables

    def table(self, metal, family):
        key = (int(metal), " ".join(str(family).split()))
        if key not in self.tables:
            raise RulesError(f"{self.path}: no table Metal {key[0]} {key[1]}")
        return self.tables[key]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RulesError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RulesError(f"{where}: '{text}' is not a finite number")
    return value


def read(path=None):
    path = Path(path) if path is not None else rules_path()
    if not path.is_file():
        raise RulesError(f"extraction rules missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("Extraction Rules for OpenRCX"):
        raise RulesError(f"{path}: not an OpenRCX rules file (first line "
                         f"'{lines[0] if lines else ''}')")
    tables = {}
    heading = None
    number = 0
    while number < len(lines):
        text = lines[number].strip()
        number += 1
        match = HEADING.match(text)
        if match:
            heading = (int(match.group(1)), match.group(2))
            continue
        match = DIST.match(text)
        if not match:
            if text.startswith("DIST") or text.startswith("END DIST"):
                raise RulesError(f"{path}:{number}: garbled table line '{text}'")
            continue
        if heading is None:
            raise RulesError(f"{path}:{number}: DIST table before any Metal heading")
        count = int(match.group(1))
        where = f"{path}:{number}"
        width = _number(match.group(2), where)
        rows = []
        while True:
            if number >= len(lines):
                raise RulesError(f"{where}: table {heading} ends without END DIST")
            text = lines[number].strip()
            number += 1
            if text == "END DIST":
                break
            columns = text.split()
            if len(columns) != 4:
                raise RulesError(f"{path}:{number}: a DIST row holds 4 numbers, found "
                                 f"'{text}'")
            values = [_number(column, f"{path}:{number}") for column in columns]
            if min(values) < 0:
                raise RulesError(f"{path}:{number}: negative value in '{text}'")
            rows.append(Row(*values, line=number))
        if len(rows) != count:
            raise RulesError(f"{where}: DIST count {count} but {len(rows)} rows")
        if heading in tables:
            raise RulesError(f"{where}: second table Metal {heading[0]} {heading[1]}")
        tables[heading] = Table(heading[0], heading[1], width, rows, where)
    if not tables:
        raise RulesError(f"{path}: no DIST table")
    return Rules(path, tables)
