# ------------------------------------------------------------------------------
# synth.py            Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "synth" / "design.v"
SCRIPT = ROOT / "synth" / "map.tcl"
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


class SynthError(RuntimeError):
    pass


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


def yosys_environment(library, kit, design, gold, out_folder):
    environment = dict(os.environ)
    # abc hangs under a dumb or missing terminal with a long TMPDIR
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    environment.update({
        "ATTERM_LIB":    str(library),
        "ATTERM_KIT":    " ".join(str(path) for path in kit),
        "ATTERM_DESIGN": str(design),
        "ATTERM_GOLD":   str(gold),
        "ATTERM_OUT":    str(out_folder),
    })
    return environment


# ------------------------------------------------------------------------------
# Log and netlist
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


def cell_counts(netlist_path, top=TOP):
    netlist = json.loads(Path(netlist_path).read_text())
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise SynthError(f"{netlist_path}: no module {top}")
    counts = {}
    for cell in module.get("cells", {}).values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def check_cells(counts):
    problems = [f"{cell} was not inferred" for cell in INFERRED if counts.get(cell, 0) < 1]
    problems += [f"{cell} appears {counts.get(cell, 0)} times, not once"
                 for cell in INSTANCED if counts.get(cell, 0) != 1]
    problems += [f"{cell} is left unmapped" for cell in counts if cell.startswith("$")]
    return problems


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(library, out_folder, design=DESIGN, gold=DESIGN, kit=None, yosys="yosys"):
    library, out_folder = Path(library), Path(out_folder)
    if not library.is_file():
        raise SynthError(f"written library {library} does not exist")
    if shutil.which(yosys) is None:
        raise SynthError(f"{yosys} is not on the PATH")
    kit = kit if kit is not None else kit_libraries()
    out_folder.mkdir(parents=True, exist_ok=True)
    for name in ("yosys.log", "mapped.v", "mapped.json", "result.json"):
        (out_folder / name).unlink(missing_ok=True)

    environment = yosys_environment(library.resolve(), kit, Path(design).resolve(),
                                    Path(gold).resolve(), out_folder.resolve())
    log_path = out_folder / "yosys.log"
    with open(log_path, "w") as log:
        status = subprocess.run([yosys, "-c", str(SCRIPT)], stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode

    proof = parse_log(log_path.read_text(errors="replace"))
    problems = [f"yosys exited with status {status}"] if status != 0 else []
    problems += check_proof(proof)
    netlist_path = out_folder / "mapped.json"
    counts = {}
    if netlist_path.is_file():
        counts = cell_counts(netlist_path)
        problems += check_cells(counts)
    else:
        problems.append("yosys wrote no mapped netlist")

    result = {
        "library":  str(library),
        "design":   str(design),
        "gold":     str(gold),
        "kit":      [str(path) for path in kit],
        "status":   "pass" if not problems else "fail",
        "problems": problems,
        "cells":    counts,
        "proof":    proof,
        "log":      str(log_path),
    }
    (out_folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    if problems:
        raise SynthError(f"mapping of {design} on {library} failed, see {log_path}: "
                         + "; ".join(problems))
    return result
