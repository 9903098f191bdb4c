# ------------------------------------------------------------------------------
# synth.py            Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "synth" / "design.v"
DROP_DESIGN = ROOT / "synth" / "drop.v"
SCRIPT = ROOT / "synth" / "map.tcl"
CLOCK_GATE_MODEL = ROOT / "synth" / "icg.v"
TOP = "seq_sample"

# ABC merges into the first library, which must hold more than INV and BUF
KIT_GROUPS = ("SIMPLE", "INVBUF", "AO", "OA")
KIT_FOLDER = "platforms/asap7/lib/NLDM"

INFERRED = ("DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_SL", "DLLx2_ASAP7_75t_R",
            "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL")
INSTANCED = ("SDFHx2_ASAP7_75t_L",)

PROOF_LINE = "Equivalence successfully proven!"
END_LINE = "End of script."
EQUIV_FOUND = re.compile(r"^Found (\d+) \$equiv cells in equiv:$")
EQUIV_COUNTS = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$")

# family of a kit cell name, the part before the drive strength
FAMILY = re.compile(r"^(?P<family>[A-Z][A-Z0-9]*?)x(?:\d|p\d)")
BUFFERS = ("INV", "CKINVDC", "BUF", "HB1", "HB2", "HB3", "HB4")

# dfflibmap puts an inverter behind the QN of a cell without Q. One further
# buffer is let through, and a longer chain fails the element.
BUFFER_STAGES = 2
CLOCK_PIN = "CLK"


class SynthError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Designs
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Element:
    name: str
    port: str
    families: tuple
    clock: bool = False     # the cell drives the clock pins of the port's flops


@dataclass(frozen=True)
class Plan:
    design: Path
    top: str
    instanced: tuple = ()
    inferred: tuple = ()
    elements: tuple = ()


SAMPLE = Plan(DESIGN, TOP, INSTANCED, INFERRED)
DROP = Plan(DROP_DESIGN, "seq_drop", elements=(
    Element("positive-edge register", "pos_q",   ("DFFHQN", "DFFHQ")),
    Element("negative-edge register", "neg_q",   ("DFFLQN", "DFFLQ")),
    Element("high latch",             "high_q",  ("DHL",)),
    Element("low latch",              "low_q",   ("DLL",)),
    Element("clock gate",             "bank_q",  ("ICG",), clock=True),
    Element("asynchronous register",  "async_q", ("DFFASRHQN",)),
))
PLANS = {"sample": SAMPLE, "drop": DROP}


def plan_for_set(name):
    """The design that the Makefile maps for a set."""
    return DROP if name == "drop" else SAMPLE


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def kit_libraries(flow_home=None):
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not flow_home:
        raise SynthError("FLOW_HOME is not set, so the kit libraries cannot be found")
    folder = Path(flow_home) / KIT_FOLDER
    paths = []
    for kit_group in KIT_GROUPS:
        pattern = f"asap7sc7p5t_{kit_group}_RVT_TT_nldm_*.lib.gz"
        found = sorted(folder.glob(pattern))
        if len(found) != 1:
            raise SynthError(f"{folder}/{pattern} matches {len(found)} files, not 1")
        paths.append(found[0])
    return paths


def yosys_environment(library, kit, design, gold, out_folder, top=TOP, instanced=INSTANCED):
    environment = dict(os.environ)
    # abc hangs under a dumb or missing terminal with a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    environment.update({
        "ATTERM_LIB":       str(library),
        "ATTERM_KIT":       " ".join(str(path) for path in kit),
        "ATTERM_DESIGN":    str(design),
        "ATTERM_GOLD":      str(gold),
        "ATTERM_OUT":       str(out_folder),
        "ATTERM_TOP":       top,
        "ATTERM_INSTANCED": " ".join(instanced),
    })
    return environment


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def parse_log(text):
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("ERROR:")]
    found = proven = unproven = None
    for index, line in enumerate(lines):
        match = EQUIV_FOUND.match(line)
        if match and index + 1 < len(lines):
            counts = EQUIV_COUNTS.match(lines[index + 1])
            if counts is None:
                raise SynthError(f"yosys log: no cell counts after '{line}'")
            found = int(match.group(1))
            proven, unproven = int(counts.group(1)), int(counts.group(2))
    return {
        "errors":         errors,
        "complete":       any(line.startswith(END_LINE) for line in lines),
        "proven":         any(line.strip() == PROOF_LINE for line in lines),
        "equiv":          found,
        "equiv_proven":   proven,
        "equiv_unproven": unproven,
    }


def check_proof(proof):
    problems = list(proof["errors"])
    if proof["equiv"] is None:
        problems.append("yosys log holds no equiv_status result")
    elif proof["equiv"] == 0:
        problems.append("equiv_status found no $equiv cells")
    elif proof["equiv_unproven"] != 0 or proof["equiv_proven"] != proof["equiv"]:
        problems.append(f"{proof['equiv_unproven']} of {proof['equiv']} $equiv cells unproven")
    if not proof["proven"]:
        problems.append(f"yosys log lacks '{PROOF_LINE}'")
    if not proof["complete"]:
        problems.append("yosys log ends before the end of the script")
    return problems


# ------------------------------------------------------------------------------
# Mapped cells
# ------------------------------------------------------------------------------
def top_module(netlist_path, top=TOP):
    try:
        netlist = json.loads(Path(netlist_path).read_text())
    except OSError as error:
        raise SynthError(f"{netlist_path}: cannot be read ({error.strerror})") from error
    except ValueError as error:
        raise SynthError(f"{netlist_path}: not a JSON netlist ({error})") from error
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    module = modules.get(top) if isinstance(modules, dict) else None
    if not isinstance(module, dict):
        raise SynthError(f"{netlist_path}: no module {top}")
    return module


def cell_counts(netlist_path, top=TOP):
    counts = {}
    try:
        for cell in top_module(netlist_path, top).get("cells", {}).values():
            counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    except (KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"{netlist_path}: garbled cells ({error!r})") from error
    return counts


def check_cells(counts, inferred=INFERRED, instanced=INSTANCED):
    problems = [f"{cell} was not inferred" for cell in inferred if counts.get(cell, 0) < 1]
    problems += [f"{cell} appears {counts.get(cell, 0)} times, not once"
                 for cell in instanced if counts.get(cell, 0) != 1]
    problems += [f"{cell} is left unmapped" for cell in counts if cell.startswith("$")]
    return problems


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------
def family(cell_type):
    match = FAMILY.match(cell_type)
    return match.group("family") if match else None


class Netlist:
    """Ports, cells and the driver of every net of the top module."""

    def __init__(self, module, source="mapped netlist"):
        try:
            self.ports = {name: list(port["bits"]) for name, port in module["ports"].items()}
            self.cells = module["cells"]
            self.drivers = {}
            for name, cell in self.cells.items():
                if not isinstance(cell["type"], str):
                    raise SynthError(f"{source}: cell {name} has no type")
                directions = cell.get("port_directions")
                if not directions:
                    raise SynthError(f"{source}: cell {name} ({cell['type']}) has no pin directions")
                for pin, bits in cell["connections"].items():
                    if pin not in directions:
                        raise SynthError(f"{source}: pin {pin} of cell {name} has no direction")
                    if directions[pin] == "input":
                        continue
                    for bit in bits:
                        if not isinstance(bit, int):
                            continue
                        if bit in self.drivers:
                            raise SynthError(f"{source}: net {bit} is driven by "
                                             f"{self.drivers[bit]} and {name}")
                        self.drivers[bit] = name
        except (KeyError, TypeError, AttributeError) as error:
            raise SynthError(f"{source}: garbled module ({error!r})") from error

    def type_of(self, name):
        return self.cells[name]["type"]

    def pins(self, name, direction):
        cell = self.cells[name]
        return {pin: bits for pin, bits in cell["connections"].items()
                if cell["port_directions"][pin] == direction}

    def source(self, bit):
        """The cell behind a net past its inverters and buffers, or None where
        no cell drives it."""
        passed = []
        while True:
            name = self.drivers.get(bit) if isinstance(bit, int) else None
            if name is None or family(self.type_of(name)) not in BUFFERS:
                return name
            if len(passed) == BUFFER_STAGES:
                raise SynthError(f"more than {BUFFER_STAGES} inverters and buffers "
                                 f"({', '.join(passed + [name])})")
            inputs = list(self.pins(name, "input").values())
            if len(inputs) != 1 or len(inputs[0]) != 1:
                raise SynthError(f"buffer {name} ({self.type_of(name)}) has "
                                 f"{sum(map(len, inputs))} input nets, not 1")
            passed.append(name)
            bit = inputs[0][0]


def trace_bit(netlist, element, bit):
    """The cell chosen for one bit of an element, of any family."""
    name = netlist.source(bit)
    if name is None:
        raise SynthError("no cell drives it")
    if element.clock:
        clock = netlist.pins(name, "input").get(CLOCK_PIN)
        if not clock or len(clock) != 1:
            raise SynthError(f"{name} ({netlist.type_of(name)}) has no {CLOCK_PIN} pin")
        flop = name
        name = netlist.source(clock[0])
        if name is None:
            raise SynthError(f"no cell drives the clock of {flop}")
    return name


def check_element(netlist, element):
    record = {"element": element.name, "port": element.port, "cells": [], "instances": []}
    if element.port not in netlist.ports:
        return record, [f"{element.name}: the mapped netlist has no port {element.port}"]
    bits = netlist.ports[element.port]
    problems, found = [], []
    for index, bit in enumerate(bits):
        label = element.port if len(bits) == 1 else f"{element.port}[{index}]"
        try:
            name = trace_bit(netlist, element, bit)
        except SynthError as error:
            problems.append(f"{element.name} {label}: {error}")
            continue
        found.append(name)
        cell_type = netlist.type_of(name)
        if family(cell_type) not in element.families:
            problems.append(f"{element.name} {label}: {cell_type} is not of family "
                            f"{' or '.join(element.families)}")

    # the bank is meant to share a single clock gate
    instances = sorted(set(found))
    if element.clock and len(instances) > 1:
        problems.append(f"{element.name} {element.port}: {len(instances)} gates clock the "
                        f"bank ({', '.join(instances)})")
    record["instances"] = instances
    record["cells"] = sorted({netlist.type_of(name) for name in instances})
    return record, problems


def check_elements(netlist_path, top, elements):
    netlist = Netlist(top_module(netlist_path, top), str(netlist_path))
    records, problems = [], []
    for element in elements:
        record, found = check_element(netlist, element)
        records.append(record)
        problems += found
    return records, problems


def report(result, top):
    if result["problems"]:
        outcome = f"The mapping of {top} on {result['library']} failed."
    else:
        outcome = (f"{top} was mapped on {result['library']} and proven equal to "
                   f"{Path(result['gold']).name} ({result['proof']['equiv']} $equiv cells).")
    lines = [f"# Mapping of {top}", "", outcome, "",
             "The elements of the design are mapped to the cells below.", "",
             "| Element | Output | Cell |",
             "|---|---|---|"]
    for record in result["elements"]:
        cells = ", ".join(record["cells"]) or "none"
        lines.append(f"| {record['element']} | {record['port']} | {cells} |")
    if result["problems"]:
        lines += ["", "The run failed on these problems:", ""]
        lines += [f"- {problem}" for problem in result["problems"]]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(library, out_folder, design=None, gold=None, kit=None, yosys="yosys", plan=SAMPLE):
    design = Path(design or plan.design)
    gold = Path(gold or design)
    library, out_folder = Path(library), Path(out_folder)
    if not library.is_file():
        raise SynthError(f"written library {library} does not exist")
    if shutil.which(yosys) is None:
        raise SynthError(f"{yosys} is not on the PATH")
    kit = kit if kit is not None else kit_libraries()
    out_folder.mkdir(parents=True, exist_ok=True)
    for name in ("yosys.log", "mapped.v", "mapped.json", "result.json", "report.md"):
        (out_folder / name).unlink(missing_ok=True)

    environment = yosys_environment(library.resolve(), kit, design.resolve(), gold.resolve(),
                                    out_folder.resolve(), plan.top, plan.instanced)
    log_path = out_folder / "yosys.log"
    with open(log_path, "w") as log:
        status = subprocess.run([yosys, "-c", str(SCRIPT)], stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode

    proof = parse_log(log_path.read_text(errors="replace"))
    problems = [f"yosys exited with status {status}"] if status != 0 else []
    problems += check_proof(proof)
    netlist_path = out_folder / "mapped.json"
    counts, elements = {}, []
    if netlist_path.is_file():
        try:
            counts = cell_counts(netlist_path, plan.top)
            problems += check_cells(counts, plan.inferred, plan.instanced)
            elements, found = check_elements(netlist_path, plan.top, plan.elements)
            problems += found
        except SynthError as error:
            problems.append(str(error))
    else:
        problems.append("yosys wrote no mapped netlist")

    result = {
        "library":  str(library),
        "design":   str(design),
        "gold":     str(gold),
        "top":      plan.top,
        "kit":      [str(path) for path in kit],
        "status":   "pass" if not problems else "fail",
        "problems": problems,
        "cells":    counts,
        "elements": elements,
        "proof":    proof,
        "log":      str(log_path),
    }
    (out_folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    if plan.elements:
        (out_folder / "report.md").write_text(report(result, plan.top))
    if problems:
        raise SynthError(f"mapping of {design} on {library} failed, see {log_path}: "
                         + "; ".join(problems))
    return result
