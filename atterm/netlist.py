# ------------------------------------------------------------------------------
# netlist.py          kit cell netlists rewritten for OSDI
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .spice import kit_root

KITS = ("asap7",)

# flavour suffix    netlist, shipped Liberty flavour, threshold model suffix
FLAVOURS = {
    "SL": ("asap7sc7p5t_28_SL", "SLVT"),
    "L":  ("asap7sc7p5t_28_L",  "LVT"),
    "R":  ("asap7sc7p5t_28_R",  "RVT"),
}

INSTANCE = re.compile(r"^M\S*\s", re.IGNORECASE)
WIDTH = re.compile(r"\s+W=\S+", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    text: str
    source: Path


def check_kit(kit):
    if kit not in KITS:
        raise NetlistError(f"unknown kit '{kit}', known kits: {', '.join(KITS)}")


def flavour(cell):
    suffix = cell.rsplit("_", 1)[-1]
    if suffix not in FLAVOURS:
        raise NetlistError(f"{cell}: no flavour suffix among "
                           f"{', '.join('_' + s for s in FLAVOURS)}")
    return suffix


def netlist_path(cell, kit="asap7", view="sp"):
    check_kit(kit)
    stem = FLAVOURS[flavour(cell)][0]
    return kit_root() / kit / "netlist" / f"{stem}.{view}"


def _subckt_blocks(lines):
    block = None
    for line in lines:
        if line[:8].lower() == ".subckt ":
            block = [line]
            continue
        if block is None:
            continue
        block.append(line)
        if line[:5].lower() == ".ends":
            yield block
            block = None


def rewrite_for_osdi(block):
    # BSIM-CMG through OSDI needs N devices and takes nfin, not W
    rewritten = []
    in_device = False
    for line in block:
        if INSTANCE.match(line):
            in_device = True
            line = "N" + WIDTH.sub("", line)
        elif line.startswith("+") and in_device:
            line = WIDTH.sub("", line)
        else:
            in_device = False
        rewritten.append(line)
    return rewritten


def _ports(block):
    header = [block[0]]
    for line in block[1:]:
        if not line.startswith("+"):
            break
        header.append(line[1:])
    return " ".join(header).split()[2:]


def extract(cell, kit="asap7", path=None):
    path = Path(path) if path else netlist_path(cell, kit)
    if not path.is_file():
        raise NetlistError(f"kit netlist missing: {path}")
    lines = path.read_text(errors="replace").splitlines()
    own = []
    parasitic_prefix = f"PM_{cell}%".lower()
    ports = None
    for block in _subckt_blocks(lines):
        name = block[0].split()[1]
        if name == cell:
            ports = _ports(block)
            own.append(block)
        elif name.lower().startswith(parasitic_prefix):
            own.insert(0, block)
    if ports is None:
        raise NetlistError(f"cell {cell} not found in {path}")
    text = "\n".join(line for block in own for line in rewrite_for_osdi(block))
    return Cell(cell, ports, text + "\n", path)


@lru_cache(maxsize=8)
def subckt_names(path):
    """Cell subcircuits of one netlist, in file order, without the PM_ ones."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit netlist missing: {path}")
    names = []
    for line in path.read_text(errors="replace").splitlines():
        if line[:8].lower() == ".subckt " and not line.split()[1].startswith("PM_"):
            names.append(line.split()[1])
    return tuple(names)


def cell_names(kit="asap7"):
    check_kit(kit)
    names = []
    for stem, _ in FLAVOURS.values():
        names += subckt_names(kit_root() / kit / "netlist" / f"{stem}.sp")
    return names


def find(cell, kit="asap7"):
    """The netlist that holds the cell; a missing cell names the netlist searched."""
    path = netlist_path(cell, kit)
    if cell not in subckt_names(path):
        raise NetlistError(f"cell {cell} not found in {path}")
    return path
