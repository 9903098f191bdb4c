# ------------------------------------------------------------------------------
# test_spice.py       Raw file reading and removal
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from atterm import spice
from atterm.spice import SpiceError

VARIABLES = "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
ROWS = [[0.0, 0.0], [1e-12, 0.35], [2e-12, 0.7]]


def raw_text(fields=("No. Variables: 2", "No. Points: 3"), variables=VARIABLES):
    head = ["Title: by hand", "Plotname: Transient Analysis", "Flags: real", *fields]
    return ("\n".join(head) + "\n" + variables + "Binary:\n").encode()


def write_raw(path, head):
    path.write_bytes(head + np.array(ROWS).tobytes())
    return path


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------
def test_well_formed_header_reads(tmp_path):
    [plot] = spice.read_raw(write_raw(tmp_path / "good.raw", raw_text()))
    assert plot["time"].tolist() == [row[0] for row in ROWS]
    assert plot["v(a)"].tolist() == [row[1] for row in ROWS]
    assert plot["__plotname__"] == "Transient Analysis"


@pytest.mark.parametrize("head", [
    b"not a raw file\n",
    raw_text(fields=("No. Points: 3",)),
    raw_text(fields=("No. Variables: two", "No. Points: 3")),
    raw_text(fields=("No. Variables: 2",)),
    raw_text(variables="Variables:\n\t0\ttime\ttime\n\t1\n"),
    raw_text(variables="Variables:\n\t0\ttime\ttime\n"),
], ids=["no header", "no variable count", "count not a number", "no point count",
        "variable without a name", "fewer variables than counted"])
def test_garbled_header_names_the_file(tmp_path, head):
    path = write_raw(tmp_path / "garbled.raw", head)
    with pytest.raises(SpiceError, match=re.escape(f"{path}: garbled raw file header")):
        spice.read_raw(path)
