# ------------------------------------------------------------------------------
# sample.py           The sample's cell lists from the Makefile
# ------------------------------------------------------------------------------
import re
from pathlib import Path

MAKEFILE = Path(__file__).resolve().parent.parent / "Makefile"


class SampleError(RuntimeError):
    pass


def variable(name, *paths):
    """The words of a make variable set in the given files, references expanded."""
    texts = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise SampleError(f"makefile missing: {path}")
        texts.append(path.read_text().replace("\\\n", " "))
    text = "\n".join(texts)
    where = ", ".join(str(path) for path in paths)

    def expand(name, depth=0):
        match = re.search(rf"^{re.escape(name)}\s*:?=(.*)$", text, re.MULTILINE)
        if not match or depth > 4:
            raise SampleError(f"{where}: no {name}")
        words = []
        for word in match.group(1).split():
            reference = re.fullmatch(r"\$\((\w+)\)", word)
            words += expand(reference.group(1), depth + 1) if reference else [word]
        return words

    found = expand(name)
    if not found or any("$" in word for word in found):
        raise SampleError(f"{where}: {name} is not a plain list")
    return found


def cells(corner_name, path=MAKEFILE):
    """The cell list CELLS_CORNER of the Makefile."""
    return variable(f"CELLS_{corner_name}", path)
