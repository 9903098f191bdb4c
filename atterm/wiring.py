# ------------------------------------------------------------------------------
# wiring.py           Share of the extracted wiring in pin capacitance
# ------------------------------------------------------------------------------
import re
from pathlib import Path

from . import cells, unseen
from .netlist import (Cell, NetlistError, _ports, _subckt_blocks, extract, netlist_path,
                      rewrite_for_osdi)
from .state import run_state, write_json

SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([0-9.+-]+(?:e[+-]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
REPORT_SLEWS = (40.0, 320.0)     # the Miller reference slew and the slowest


class WiringError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transistor netlist of the .cdl view
# ------------------------------------------------------------------------------
def port_map(cdl_ports, sp_ports):
    """The .sp name of each .cdl port, matched without regard to case."""
    by_lower = {}
    for port in sp_ports:
        if port.lower() in by_lower:
            raise WiringError(f"ports {sp_ports} hold {port} twice without regard to case")
        by_lower[port.lower()] = port
    mapped = []
    for port in cdl_ports:
        if port.lower() not in by_lower:
            raise WiringError(f".cdl port {port} has no match among {', '.join(sp_ports)}")
        mapped.append(by_lower.pop(port.lower()))
    if by_lower:
        raise WiringError(f".sp ports {', '.join(by_lower.values())} are not in the .cdl")
    return mapped


def cdl_cell(cell, path=None, sp_ports=None):
    """The cell from the kit's .cdl, transistors only, with the port names of
    its .sp netlist."""
    path = Path(path) if path else netlist_path(cell, view="cdl")
    if not path.is_file():
        raise NetlistError(f"kit netlist missing: {path}")
    sp_ports = sp_ports or extract(cell).ports
    lines = path.read_text(errors="replace").splitlines()
    for block in _subckt_blocks(lines):
        if block[0].split()[1] != cell:
            continue
        header = 1 + sum(1 for _ in _continuations(block))
        ports = port_map(_ports(block), sp_ports)
        body = [line for line in block[header:] if not line.startswith("*")]
        text = "\n".join(rewrite_for_osdi([f".subckt {cell} {' '.join(ports)}"] + body))
        return Cell(cell, ports, text + "\n", path)
    raise NetlistError(f"cell {cell} not found in {path}")


def _continuations(block):
    for line in block[1:]:
        if not line.startswith("+"):
            return
        yield line


# ------------------------------------------------------------------------------
# Wiring capacitance of a net from its capacitors
# ------------------------------------------------------------------------------
def farads(text):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"capacitance {text!r} is not a SPICE number")
    number, suffix = match.groups()
    scale = SUFFIX.get(suffix[:1].lower(), 1.0) if suffix else 1.0
    if suffix and suffix[:1].lower() not in SUFFIX:
        raise WiringError(f"capacitance {text!r} has an unknown suffix")
    return float(number) * scale


def _joined(block):
    lines = []
    for line in block:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def net_wiring(cell, pin, path=None):
    """Capacitance (fF) of the extracted net of a pin: to the rails inside its
    parasitic subcircuit, and coupled to other nets in the cell's own."""
    path = Path(path) if path else netlist_path(cell)
    blocks = {block[0].split()[1]: _joined(block)
              for block in _subckt_blocks(path.read_text(errors="replace").splitlines())}
    parasitic = f"PM_{cell}%{pin}"
    if cell not in blocks or parasitic not in blocks:
        raise WiringError(f"{path}: no subcircuit {cell if cell not in blocks else parasitic}")
    nodes = None
    for line in blocks[cell][1:]:
        words = line.split()
        if words and words[-1] == parasitic and words[0].lower().startswith("x"):
            nodes = {word.lower() for word in words[2:-1]}
    if not nodes:
        raise WiringError(f"{cell}: no instance of {parasitic}")

    rails = {"vss", "vdd"}
    ground = 0.0
    for line in blocks[parasitic][1:]:
        words = line.split()
        if words and words[0].lower().startswith("c"):
            # a capacitor between two nodes of the net itself holds no charge
            if {words[1].lower(), words[2].lower()} & rails:
                ground += farads(words[3])
    coupling = 0.0
    for line in blocks[cell][1:]:
        words = line.split()
        if words and words[0].lower().startswith("c"):
            ends = [words[1].lower(), words[2].lower()]
            inside = sum(end in nodes for end in ends)
            if inside == 1:
                coupling += farads(words[3])
    return {"ground_ff": ground * 1e15, "coupling_ff": coupling * 1e15}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def pin_states(cell):
    """The first sensitized state of each input pin."""
    _, family = cells.family_of(cell)
    chosen = {}
    for pin in cells.input_pins(family):
        names = cells.sensitized_states(cell, pin)
        if not names:
            raise WiringError(f"{cell}: pin {pin} reaches no storage node in any state")
        chosen[pin] = names[0]
    return chosen


def curves(result, pin, where):
    """The free curve of each edge of the pin that the state measures."""
    found = {item["edge"]: dict(zip(item["slews_ps"], item["c_free_ff"]))
             for item in result["pincap"] if item["pin"] == pin}
    if not found:
        raise WiringError(f"{where}: no {pin} curve")
    return found


def share(extracted_ff, transistors_ff):
    if extracted_ff <= 0:
        raise WiringError(f"extracted value {extracted_ff} fF is not positive")
    return (extracted_ff - transistors_ff) / extracted_ff


def run_cell(cell, corner_name, runs, out):
    """Every input pin of the cell, on the .cdl in its first sensitized state,
    against the same state on the .sp netlist."""
    netlist = cdl_cell(cell)
    chosen = pin_states(cell)
    records = []
    for state_name in dict.fromkeys(chosen.values()):
        path = Path(runs) / corner_name / cell / state_name / "result.json"
        try:
            extracted = unseen.read_result(path, cell, corner_name, state_name)
        except unseen.UnseenError as error:
            raise WiringError(str(error)) from None
        folder = Path(out) / corner_name / cell / state_name
        transistors = run_state(cell, corner_name, state_name, folder, netlist=netlist,
                                storage=False)
        for pin, name in chosen.items():
            if name != state_name:
                continue
            wiring = net_wiring(cell, pin)
            where = f"{corner_name} {cell} {state_name}"
            sp_curves = curves(extracted, pin, f"{where} .sp")
            cdl_curves = curves(transistors, pin, f"{where} .cdl")
            if sorted(sp_curves) != sorted(cdl_curves):
                raise WiringError(f"{where} {pin}: edges differ between views")
            for edge, sp_curve in sorted(sp_curves.items(), reverse=True):
                cdl_curve = cdl_curves[edge]
                if sorted(sp_curve) != sorted(cdl_curve):
                    raise WiringError(f"{where} {pin} {edge}: slews differ between views")
                records.append({"cell": cell, "pin": pin, "edge": edge, "state": state_name,
                                "extracted_ff": sp_curve, "transistors_ff": cdl_curve,
                                "share": {slew: share(sp_curve[slew], cdl_curve[slew])
                                          for slew in sp_curve},
                                "hand": wiring})
    return records


REPORT_HEAD = """Generated by `make wiring` (`atterm wiring`) from a local run of {date}; do not edit.

# Wiring share at {corner}

Each input pin is measured as in the state runs, in the first state in which
it reaches a storage node, once on the kit's `.sp` netlist with its extracted
wiring and once on the `.cdl` netlist, which holds the transistors alone. The
ports of the `.cdl` are matched to those of the `.sp` without regard to case.
The `.cdl` names its storage nets otherwise, so its states are checked on their
outputs, which with the inputs set every storage node of these cells. The share
of the wiring is (C_sp - C_cdl) / C_sp of C_free. The net's own wiring is
the sum of the capacitors to the rails in the pin's parasitic subcircuit and of
those that couple the net to other nets, from the `.sp` netlist.

The shares at {slews} are given in the following table, with the measured
difference at the slowest slew and the net's own wiring in fF.

| cell | pin | edge | state | C_sp {first:g} ps | C_cdl {first:g} ps | share {first:g} ps | share {last:g} ps | C_sp - C_cdl {last:g} ps | to rails | coupled |
|---|---|---|---|---|---|---|---|---|---|---|
"""


def report_text(records, corner_name, date):
    first, last = REPORT_SLEWS
    text = REPORT_HEAD.format(date=date, corner=corner_name, first=first, last=last,
                              slews=" and ".join(f"{slew:g} ps" for slew in REPORT_SLEWS))
    for record in records:
        sp, cdl = record["extracted_ff"], record["transistors_ff"]
        for slew in REPORT_SLEWS:
            if slew not in sp:
                raise WiringError(f"{record['cell']} {record['pin']}: no {slew:g} ps point")
        text += (f"| {record['cell']} | {record['pin']} | {record['edge']} | {record['state']} "
                 f"| {sp[first]:.4f} | {cdl[first]:.4f} | {100 * record['share'][first]:.1f}% "
                 f"| {100 * record['share'][last]:.1f}% | {sp[last] - cdl[last]:.4f} "
                 f"| {record['hand']['ground_ff']:.4f} | {record['hand']['coupling_ff']:.4f} |\n")
    return text


def run(cell_names, corner_name, runs, out, report, date):
    records = []
    for cell in cell_names:
        records += run_cell(cell, corner_name, runs, out)
    write_json(Path(out) / corner_name / "wiring.json", records)
    Path(report).write_text(report_text(records, corner_name, date))
    return records
