# ------------------------------------------------------------------------------
# sample.py           Committed cell lists of the sets
# ------------------------------------------------------------------------------
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SETS = ROOT / "sets"
CORNERS = ("tt", "ff", "ss")

# the set that pytest judges unless ATTERM_SET names another
DEFAULT_SET = "ci"


class SampleError(RuntimeError):
    pass


def set_name():
    return os.environ.get("ATTERM_SET") or DEFAULT_SET


def set_path(name=None, folder=SETS):
    return Path(folder) / f"{name or set_name()}.txt"


def set_cells(name=None, folder=SETS):
    """{corner: [cells]} of a set's cell list, corners in the order listed.
    A line holds a corner and cells; a corner may take several lines."""
    path = set_path(name, folder)
    if not path.is_file():
        raise SampleError(f"cell list missing: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        corner, cells = words[0], words[1:]
        if corner not in CORNERS:
            raise SampleError(f"{path}:{number}: {corner!r} is not one of "
                              f"{', '.join(CORNERS)}")
        if not cells:
            raise SampleError(f"{path}:{number}: corner {corner} without a cell")
        listed = found.setdefault(corner, [])
        twice = [cell for cell in cells if cell in listed or cells.count(cell) > 1]
        if twice:
            raise SampleError(f"{path}:{number}: {twice[0]} listed twice at {corner}")
        listed += cells
    return found


def cells(corner_name, name=None, folder=SETS):
    """The cells of a set at one corner."""
    found = set_cells(name, folder)
    if corner_name not in found:
        raise SampleError(f"set {name or set_name()} lists no cell at {corner_name}")
    return found[corner_name]


def out(name=None):
    """build/SET, where the set's merged outputs lie."""
    return Path("build") / (name or set_name())


def reports(name=None):
    return Path("reports") / (name or set_name())
