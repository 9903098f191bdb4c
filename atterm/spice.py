# ------------------------------------------------------------------------------
# spice.py            ngspice runs and raw file reading
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|"
                           r"could not be simulated|timestep too small|simulation interrupted",
                           re.IGNORECASE | re.MULTILINE)


# ngspice drops a netlist line it cannot read with no more than a warning
DROPPED = re.compile(r"^Warning: .*(not a valid|unknown).*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def write_spiceinit(folder):
    # ngspice reads .spiceinit from the working folder; without the thread
    # setting it runs two OpenMP threads whatever OMP_NUM_THREADS says
    osdi = kit_root() / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SpiceError(f"OSDI model library missing: {osdi}")
    text = f"set num_threads=1\nosdi {osdi}\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck_text, folder, name="deck"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    log.write_text(proc.stdout)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exit {proc.returncode} on {deck}, see {log}")
    for pattern in (NGSPICE_ERROR, DROPPED):
        found = pattern.search(proc.stdout)
        if found:
            raise SpiceError(f"ngspice error on {deck}: {found.group(0).strip()} "
                             f"(see {log})")
    return proc.stdout


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def _header(data, pos):
    """Header fields, vector names and binary flag of the plot at pos, and
    the position of its data."""
    header = {}
    names = []
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            return header, names, line.startswith("Binary:"), pos
        if line.startswith("Variables:"):
            count = int(header["No. Variables"])
            for _ in range(count):
                end = data.index(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()


def read_raw(path):
    """Read an ngspice binary raw file into a list of plots (dicts of arrays)."""
    data = Path(path).read_bytes()
    plots = []
    pos = 0
    while pos < len(data):
        try:
            header, names, binary, pos = _header(data, pos)
            rows = int(header["No. Points"])
        except (ValueError, KeyError, IndexError) as error:
            raise SpiceError(f"{path}: garbled raw file header: "
                             f"{type(error).__name__}: {error}") from None
        if not binary:
            raise SpiceError(f"{path}: ASCII raw files are not read")
        count = len(names)
        complex_data = "complex" in header.get("Flags", "").lower()
        dtype = np.complex128 if complex_data else np.float64
        size = rows * count * np.dtype(dtype).itemsize
        block = np.frombuffer(data[pos:pos + size], dtype=dtype)
        if block.size != rows * count:
            raise SpiceError(f"{path}: raw file cut short")
        pos += size
        block = block.reshape(rows, count)
        plot = {name: block[:, k] for k, name in enumerate(names)}
        plot["__plotname__"] = header.get("Plotname", "")
        plots.append(plot)
    if not plots:
        raise SpiceError(f"{path}: no plot in raw file")
    return plots


def discard(folder, names):
    """Delete the named raw files of one stage from its folder, once their
    figures are stored, unless KEEP_RAW is 1. Returns the names deleted."""
    # A corner leaves about 20,000 receiver waveforms alone, and signoff
    # copies the build once for each fault. Stages of one state share its
    # folder and run at once, so each deletes its own files by name.
    folder = Path(folder)
    for name in names:
        if not isinstance(name, str) or Path(name).name != name or not name.endswith(".raw") \
                or any(mark in name for mark in "*?["):
            raise SpiceError(f"{name!r} is not the name of a raw file in {folder}")
    if os.environ.get("KEEP_RAW") == "1":
        return []
    deleted = []
    for name in dict.fromkeys(names):
        path = folder / name
        if path.is_file():
            path.unlink()
            deleted.append(name)
    return deleted
