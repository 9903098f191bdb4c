# ------------------------------------------------------------------------------
# conftest.py         Listed misses and shared fixtures
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def pending_rows():
    path = Path(os.environ.get("ATTERM_PENDING", ROOT / "signoff" / "pending"))
    rows = {}
    if not path.is_file():
        return rows
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, _, reason = text.partition(" ")
        rows[key] = reason.strip()
    return rows


# A left_out:CELL:CORNER row names the gates that the cell misses there, as
# "missed gates: A and B; figures", so that a gate it passes runs as usual.
GATES = ("points between the index", "timed paths")
MISSED = re.compile(r"^missed gates?: ([^;]+);")


def missed_gates(reason):
    """The gates that a left_out:CELL:CORNER reason names, or None."""
    match = MISSED.match(reason)
    if not match:
        return None
    named = [name.strip() for name in match.group(1).split(" and ")]
    if not named or any(name not in GATES for name in named):
        return None
    return set(named)


def pytest_configure(config):
    config.addinivalue_line(
        "markers", "miss(case): a case that runs as a strict expected failure "
        "while signoff/pending lists miss:CASE")
    config.addinivalue_line(
        "markers", "left_out(cell, corner, gate): a gate on one cell that runs as a "
        "strict expected failure while signoff/pending lists left_out:CELL:CORNER "
        "with that gate among its missed gates")
    config.addinivalue_line(
        "markers", "left_out_receiver(cell, pin, edge, corner): a receiver playback "
        "gate that runs as a strict expected failure while signoff/pending lists "
        "left_out:receiver:CELL:PIN:EDGE:CORNER")


def pytest_collection_modifyitems(config, items):
    # a listed miss must still fail; once it passes while listed, the strict
    # mark turns it into a failure, so the row has to come off the list
    rows = pending_rows()
    for item in items:
        keys = [f"miss:{mark.args[0]}" for mark in item.iter_markers("miss")]
        for mark in item.iter_markers("left_out"):
            key = f"left_out:{mark.args[0]}:{mark.args[1]}"
            if key in rows and mark.args[2] in (missed_gates(rows[key]) or ()):
                keys.append(key)
        keys += ["left_out:receiver:{}:{}:{}:{}".format(*mark.args[:4])
                 for mark in item.iter_markers("left_out_receiver")]
        for key in keys:
            if key in rows:
                item.add_marker(pytest.mark.xfail(strict=True, reason=f"{key} {rows[key]}"))


@pytest.fixture(scope="session")
def root():
    return ROOT
