# ------------------------------------------------------------------------------
# spec.py             The specification's bounds
# ------------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "spec" / "limits.toml"


def read(section, keys, error, path=LIMITS, positive=False):
    """Numbers of one section of the locked limits file, each checked."""
    path = Path(path)
    if not path.is_file():
        raise error(f"limits file missing: {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: {problem}") from None
    if section not in table:
        raise error(f"{path}: no [{section}] section")
    kind = "positive" if positive else "non-negative"
    values = {}
    for key in keys:
        value = table[section].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0 or (positive and value == 0):
            raise error(f"{path}: [{section}] {key} missing or not a {kind} number")
        values[key] = float(value)
    return values
