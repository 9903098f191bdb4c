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
        "markers", "gate: an accuracy gate of the written library, which the main "
        "job runs on its own set")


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
        for key in keys:
            if key in rows:
                item.add_marker(pytest.mark.xfail(strict=True, reason=f"{key} {rows[key]}"))


@pytest.fixture(scope="session")
def root():
    return ROOT


# ------------------------------------------------------------------------------
# Rows of runs outside CI
# ------------------------------------------------------------------------------
# A row that CI's own run cannot renew names the set, commit and date of the
# run that made it, as "set sample, commit 0123abc, 2026-12-20".
RUN_TAG = re.compile(r"\bset (\w+), commit ([0-9a-f]{7,40}), (\d{4}-\d{2}-\d{2})\b")
SIGNOFF_CONFIGS = ("atterm", "corners", "sample", "drop")


def ci_row(key, ci_cells):
    """Whether CI's own run renews the row; ci_cells is {corner: [cells]}."""
    parts = key.split(":")

    def inside(cell, corner):
        return cell in ci_cells.get(corner, ())

    if parts[0] in SIGNOFF_CONFIGS or parts[0] == "unbuilt":
        return True
    if parts[:2] == ["left_out", "receiver"] or parts[0] != "miss" and parts[0] != "left_out":
        return False
    if parts[0] == "left_out":
        return len(parts) == 3 and inside(parts[1], parts[2])
    kind = parts[1] if len(parts) > 1 else ""
    if kind == "budget":
        return parts[2:] == ["ci"]
    if kind == "playback":
        return len(parts) == 3 and inside(parts[2], "tt")
    if kind == "matrix":
        return len(parts) == 4 and parts[3] == "tt" and inside(parts[2], "tt")
    if kind == "miller_quiet":
        return len(parts) == 4 and inside(parts[2], parts[3])
    # the peer runs are outside CI; any other miss is a test case that CI runs
    return not kind.startswith("peer")
