# ------------------------------------------------------------------------------
# test_synth.py       Yosys mapping and proof on the written library
# ------------------------------------------------------------------------------
import copy
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from atterm import sample, synth
from atterm.synth import SynthError

LIBRARY = str(sample.out() / "measured" / "atterm_tt.lib")
OUT = str(sample.out() / "proof" / "synth")

PASSING_LOG = """\
28. Executing EQUIV_STATUS pass.
Found 15 $equiv cells in equiv:
  Of those cells 15 are proven and 0 are unproven.
  Equivalence successfully proven!

End of script. Logfile hash: 0, time: 1.00s
"""

FAILING_LOG = """\
28. Executing EQUIV_STATUS pass.
Found 15 $equiv cells in equiv:
  Of those cells 14 are proven and 1 are unproven.
  Unproven $equiv \\pos_q: \\pos_q_gold \\pos_q_gate
ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.
"""

MAPPED = {"DFFHQNx2_ASAP7_75t_R": 5, "DHLx1_ASAP7_75t_SL": 1, "DLLx2_ASAP7_75t_R": 1,
          "ICGx3_ASAP7_75t_R": 1, "DFFASRHQNx1_ASAP7_75t_SL": 1,
          "SDFHx2_ASAP7_75t_L": 1, "INVx1_ASAP7_75t_R": 7}


def run_problems(library, out_folder, **options):
    with pytest.raises(SynthError):
        synth.run(library, out_folder, **options)
    return json.loads((out_folder / "result.json").read_text())


# ------------------------------------------------------------------------------
# Result of make proof
# ------------------------------------------------------------------------------
def test_written_library_maps_and_proves(root):
    plan = synth.plan_for_set(sample.set_name())
    out_folder = root / OUT
    result_path = out_folder / "result.json"
    assert result_path.is_file(), f"{result_path} is missing, make proof writes it"
    result = json.loads(result_path.read_text())
    assert result["status"] == "pass", result["problems"]
    assert result["problems"] == []
    assert (root / result["library"]).resolve() == (root / LIBRARY).resolve()

    # the result must be newer than everything it was made from
    made = result_path.stat().st_mtime
    for source in (root / LIBRARY, plan.design, synth.SCRIPT, synth.CLOCK_GATE_MODEL,
                   root / "atterm" / "synth.py"):
        assert source.stat().st_mtime <= made, f"{source} is newer than {result_path}"

    proof = synth.parse_log((out_folder / "yosys.log").read_text())
    assert synth.check_proof(proof) == []
    assert proof["equiv"] > 0
    counts = synth.cell_counts(out_folder / "mapped.json", plan.top)
    assert synth.check_cells(counts, plan.inferred, plan.instanced) == []
    assert counts == result["cells"]
    records, problems = synth.check_elements(out_folder / "mapped.json", plan.top, plan.elements)
    assert problems == []
    assert records == result["elements"]


# ------------------------------------------------------------------------------
# The proof can fail
# ------------------------------------------------------------------------------
def test_inverted_latch_enable_fails_the_proof(root, tmp_path):
    text = synth.DESIGN.read_text()
    positive = "    if (latch_en)\n      pos_q = d[1];"
    assert text.count(positive) == 1
    broken = tmp_path / "design.v"
    broken.write_text(text.replace(positive, "    if (!latch_en)\n      pos_q = d[1];"))

    result = run_problems(root / LIBRARY, tmp_path / "out", design=broken, gold=synth.DESIGN)
    proof = result["proof"]
    assert proof["equiv"] and proof["equiv_unproven"] >= 1
    assert not proof["proven"]
    assert any("unproven" in problem for problem in result["problems"])


def test_library_without_the_clock_gate_fails(root, tmp_path):
    text = (root / LIBRARY).read_text()
    start = text.index("  cell (ICGx3_ASAP7_75t_R) {")
    end = text.find("\n  cell (", start + 1)
    end = text.rindex("\n}") if end < 0 else end
    library = tmp_path / "atterm_tt.lib"
    library.write_text(text[:start] + text[end + 1:])
    assert "ICGx3_ASAP7_75t_R" not in library.read_text()

    result = run_problems(library, tmp_path / "out")
    assert result["problems"] == ["ICGx3_ASAP7_75t_R was not inferred"]


def test_missing_library_fails(tmp_path):
    with pytest.raises(SynthError, match="does not exist"):
        synth.run(tmp_path / "atterm_tt.lib", tmp_path / "out")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SynthError, match="matches 0 files"):
        synth.kit_libraries(tmp_path)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def test_passing_log():
    proof = synth.parse_log(PASSING_LOG)
    assert synth.check_proof(proof) == []
    assert (proof["equiv"], proof["equiv_proven"], proof["equiv_unproven"]) == (15, 15, 0)


def test_failing_log():
    problems = synth.check_proof(synth.parse_log(FAILING_LOG))
    assert any("1 of 15" in problem for problem in problems)
    assert any(problem.startswith("ERROR:") for problem in problems)
    assert any("lacks" in problem for problem in problems)


@pytest.mark.parametrize("log", [
    "",
    PASSING_LOG.replace("End of script.", "End of"),
    PASSING_LOG.replace("Equivalence successfully proven!", "Equivalence proven"),
    PASSING_LOG.replace("Found 15 $equiv cells in equiv:", "Found $equiv cells"),
    PASSING_LOG.replace("Found 15", "Found 16"),
    PASSING_LOG.replace("Found 15", "Found 0").replace("cells 15", "cells 0"),
    PASSING_LOG.replace("0 are unproven", "1 are unproven"),
    PASSING_LOG + "ERROR: TCL interpreter returned an error\n",
])
def test_garbled_or_short_log_fails(log):
    assert synth.check_proof(synth.parse_log(log))


def test_garbled_counts_line_fails():
    with pytest.raises(SynthError, match="no cell counts"):
        synth.parse_log(PASSING_LOG.replace("are proven and 0 are unproven.", "proven"))


# ------------------------------------------------------------------------------
# Mapped cells
# ------------------------------------------------------------------------------
def test_every_cell_mapped():
    assert synth.check_cells(MAPPED) == []


@pytest.mark.parametrize("cell", synth.INFERRED)
def test_missing_inferred_cell_fails(cell):
    counts = {name: count for name, count in MAPPED.items() if name != cell}
    assert synth.check_cells(counts) == [f"{cell} was not inferred"]


@pytest.mark.parametrize("count", [0, 2])
def test_scan_flop_not_once_fails(count):
    counts = dict(MAPPED, SDFHx2_ASAP7_75t_L=count)
    assert synth.check_cells(counts) == [f"SDFHx2_ASAP7_75t_L appears {count} times, not once"]


def test_unmapped_cell_fails():
    counts = dict(MAPPED)
    counts["$_DFF_P_"] = 1
    assert synth.check_cells(counts) == ["$_DFF_P_ is left unmapped"]


def test_netlist_without_top_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps({"modules": {"other": {"cells": {}}}}))
    with pytest.raises(SynthError, match="no module seq_sample"):
        synth.cell_counts(path)


# ------------------------------------------------------------------------------
# Drop design on a stand-in library
# ------------------------------------------------------------------------------
# The drop's measured library exists only once the drop's main job has run, so
# the kit's shipped SEQ library of the R flavour at tt stands in for it. These
# runs exercise drop.v, map.tcl and the element check, not atterm's values.
# The kit's clock gates are a statetable, so the proof takes them from icg.v.
STAND_IN_NAME = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
CASES = Path(__file__).parent / "cases" / "synth"
FAMILIES = {element.port: element.families for element in synth.DROP.elements}
ELEMENTS = [element.name for element in synth.DROP.elements]
PORTS = {element.name: element.port for element in synth.DROP.elements}


@pytest.fixture(scope="module")
def stand_in():
    path = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / synth.KIT_FOLDER / STAND_IN_NAME
    assert path.is_file(), f"stand-in library {path} is missing"
    return path


@pytest.fixture(scope="module")
def drop_run(stand_in, tmp_path_factory):
    out_folder = tmp_path_factory.mktemp("drop")
    return synth.run(stand_in, out_folder, plan=synth.DROP), out_folder


def patched_drop(tmp_path, *replacements):
    text = synth.DROP_DESIGN.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "drop.v"
    path.write_text(text)
    return path


def test_drop_design_maps_and_proves_on_the_stand_in(drop_run):
    result, out_folder = drop_run
    assert result["status"] == "pass", result["problems"]
    assert result["top"] == "seq_drop"
    assert result["proof"]["equiv"] > 0
    assert not any(cell.startswith("$") for cell in result["cells"])

    assert [record["element"] for record in result["elements"]] == ELEMENTS
    for record in result["elements"]:
        assert len(record["cells"]) == 1, record
        assert synth.family(record["cells"][0]) in FAMILIES[record["port"]], record
        assert record["cells"][0].endswith("_ASAP7_75t_R")
    gate = result["elements"][ELEMENTS.index("clock gate")]
    assert len(gate["instances"]) == 1

    report = (out_folder / "report.md").read_text()
    assert "proven equal to drop.v" in report
    for record in result["elements"]:
        assert f"| {record['element']} | {record['port']} | {record['cells'][0]} |" in report
    saved = json.loads((out_folder / "result.json").read_text())
    assert saved["elements"] == result["elements"]


def test_drop_design_instances_no_cell(stand_in, tmp_path):
    design = patched_drop(tmp_path, ("endmodule", "  DHLx1_ASAP7_75t_R extra (.CLK (clk), "
                                                  ".D (d[0]), .Q ());\n\nendmodule"))
    result = run_problems(stand_in, tmp_path / "out", design=design, plan=synth.DROP)
    assert any("asserted 0" in problem for problem in result["problems"])


def test_inverted_bank_enable_fails_the_drop_proof(stand_in, tmp_path):
    design = patched_drop(tmp_path, ("    if (bank_en)\n", "    if (!bank_en)\n"))
    result = run_problems(stand_in, tmp_path / "out", design=design, gold=synth.DROP_DESIGN,
                          plan=synth.DROP)
    assert result["proof"]["equiv_unproven"] >= 1
    assert any("unproven" in problem for problem in result["problems"])


def test_bank_of_three_flops_gets_no_clock_gate(stand_in, tmp_path):
    design = patched_drop(tmp_path, ("output reg  [3:0] bank_q", "output reg  [2:0] bank_q"),
                          ("bank_q <= d[7:4];", "bank_q <= d[6:4];"))
    result = run_problems(stand_in, tmp_path / "out", design=design, plan=synth.DROP)
    assert result["proof"]["proven"]
    assert len(result["problems"]) == 3
    for index, problem in enumerate(result["problems"]):
        assert problem.startswith(f"clock gate bank_q[{index}]: no cell drives the clock of ")
    for record in result["elements"]:
        assert bool(record["cells"]) == (record["element"] != "clock gate")


# the clock gates of the stand-in rewritten as atterm writes them, a latch
# group and a function on GCLK
STATETABLE = re.compile(r'statetable \("CLK ENA SE", "IQ"\) \{[^}]*\}')
INTERNAL_PIN = re.compile(r'pin \(IQ\) \{\s*direction : internal;\s*internal_node : "IQ";\s*\}')
GATED_CLOCK = 'state_function : "CLK & IQ";'


def latch_clock_gates(stand_in, tmp_path, function):
    text = stand_in.read_text()
    count = len(STATETABLE.findall(text))
    assert count == len(INTERNAL_PIN.findall(text)) == text.count(GATED_CLOCK) == 10
    text = STATETABLE.sub('latch (IQ,IQN) {\n      enable : "!CLK";\n'
                          '      data_in : "(ENA + SE)";\n    }', text)
    text = INTERNAL_PIN.sub("", text).replace(GATED_CLOCK, f'function : "{function}";')
    path = tmp_path / "latch_gates.lib"
    path.write_text(text)
    return path


def test_clock_gate_of_the_library_is_proven(stand_in, tmp_path):
    library = latch_clock_gates(stand_in, tmp_path, "(CLK * IQ)")
    result = synth.run(library, tmp_path / "out", plan=synth.DROP)
    assert result["status"] == "pass"
    log = (tmp_path / "out" / "yosys.log").read_text()
    assert "Ignoring re-definition of module `\\ICGx1_ASAP7_75t_R'" in log


def test_wrong_clock_gate_of_the_library_fails_the_proof(stand_in, tmp_path):
    library = latch_clock_gates(stand_in, tmp_path, "(CLK + IQ)")
    result = run_problems(library, tmp_path / "out", plan=synth.DROP)
    assert result["proof"]["equiv_unproven"] >= 1
    assert [record["cells"] for record in result["elements"]][ELEMENTS.index("clock gate")] \
        == ["ICGx1_ASAP7_75t_R"]


# ------------------------------------------------------------------------------
# Element check
# ------------------------------------------------------------------------------
def netlist_case(name="drop_mapped.json"):
    return json.loads((CASES / name).read_text())


def elements_of(netlist, tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps(netlist))
    return synth.check_elements(path, "seq_drop", synth.DROP.elements)


def drop_cells(netlist):
    return netlist["modules"]["seq_drop"]["cells"]


def drop_ports(netlist):
    return netlist["modules"]["seq_drop"]["ports"]


def records_passing():
    records, _ = synth.check_elements(CASES / "drop_mapped.json", "seq_drop",
                                      synth.DROP.elements)
    return {record["element"]: record["cells"] for record in records}


def test_drop_case_passes():
    records, problems = synth.check_elements(CASES / "drop_mapped.json", "seq_drop",
                                             synth.DROP.elements)
    assert problems == []
    chosen = {record["element"]: record["cells"] for record in records}
    assert chosen == {
        "positive-edge register": ["DFFHQNx1_ASAP7_75t_R"],
        "negative-edge register": ["DFFLQNx1_ASAP7_75t_R"],
        "high latch":             ["DHLx1_ASAP7_75t_R"],
        "low latch":              ["DLLx1_ASAP7_75t_R"],
        "clock gate":             ["ICGx1_ASAP7_75t_R"],
        "asynchronous register":  ["DFFASRHQNx1_ASAP7_75t_R"],
    }
    assert records[ELEMENTS.index("clock gate")]["instances"] == ["bank_gate"]


@pytest.mark.parametrize("case, element, cell_type", [
    ("positive_on_negative.json",  "positive-edge register", "DFFLQNx1_ASAP7_75t_R"),
    ("negative_on_positive.json",  "negative-edge register", "DFFHQNx1_ASAP7_75t_R"),
    ("high_on_low.json",           "high latch",             "DLLx1_ASAP7_75t_R"),
    ("low_on_high.json",           "low latch",              "DHLx1_ASAP7_75t_R"),
    ("gate_on_and.json",           "clock gate",             "AND2x2_ASAP7_75t_R"),
    ("asynchronous_on_plain.json", "asynchronous register",  "DFFHQNx1_ASAP7_75t_R"),
])
def test_cell_of_a_wrong_family_fails(case, element, cell_type):
    records, problems = synth.check_elements(CASES / case, "seq_drop", synth.DROP.elements)
    assert problems
    families = " or ".join(synth.DROP.elements[ELEMENTS.index(element)].families)
    for problem in problems:
        assert problem.startswith(f"{element} {PORTS[element]}")
        assert problem.endswith(f": {cell_type} is not of family {families}")
    for record in records:
        assert record["cells"] == ([cell_type] if record["element"] == element
                                   else records_passing()[record["element"]])


@pytest.mark.parametrize("element", ELEMENTS)
def test_missing_element_fails(element, tmp_path):
    netlist = netlist_case()
    del drop_ports(netlist)[PORTS[element]]
    _, problems = elements_of(netlist, tmp_path)
    assert problems == [f"{element}: the mapped netlist has no port {PORTS[element]}"]


@pytest.mark.parametrize("element", ELEMENTS)
def test_element_wired_to_an_input_fails(element, tmp_path):
    netlist = netlist_case()
    port = drop_ports(netlist)[PORTS[element]]
    port["bits"] = [7] * (len(port["bits"]) - 1) + ["0"]
    _, problems = elements_of(netlist, tmp_path)
    assert problems
    assert all(problem.startswith(f"{element} {PORTS[element]}") for problem in problems)
    assert all(problem.endswith(": no cell drives it") for problem in problems)


def test_unmapped_cell_fails_the_element(tmp_path):
    netlist = netlist_case()
    drop_cells(netlist)["neg_flop"]["type"] = "$_DFF_N_"
    _, problems = elements_of(netlist, tmp_path)
    assert problems == ["negative-edge register neg_q: $_DFF_N_ is not of family DFFLQN or DFFLQ"]
    counts = synth.cell_counts(CASES / "drop_mapped.json", "seq_drop")
    assert synth.check_cells(dict(counts, **{"$_DFF_N_": 1}), (), ()) == \
        ["$_DFF_N_ is left unmapped"]
    assert synth.check_cells(counts, (), ()) == []


def buffered(netlist, stages):
    """pos_q behind more buffers, after the inverter of its QN."""
    cells = drop_cells(netlist)
    net = 100
    cells["pos_q"]["connections"]["Y"] = [net]
    for stage in range(stages):
        cells[f"pos_buffer_{stage}"] = {
            "type": "BUFx2_ASAP7_75t_R" if stage % 2 else "HB1xp67_ASAP7_75t_R",
            "port_directions": {"A": "input", "Y": "output"},
            "connections": {"A": [net + stage], "Y": [net + stage + 1]}}
    cells[f"pos_buffer_{stages - 1}"]["connections"]["Y"] = [16]
    return netlist


def test_two_stages_after_the_flop_pass(tmp_path):
    _, problems = elements_of(buffered(netlist_case(), 1), tmp_path)
    assert problems == []


def test_three_stages_after_the_flop_fail(tmp_path):
    _, problems = elements_of(buffered(netlist_case(), 2), tmp_path)
    assert problems == ["positive-edge register pos_q: more than 2 inverters and buffers "
                        "(pos_buffer_1, pos_buffer_0, pos_q)"]


def test_inverter_loop_fails(tmp_path):
    netlist = netlist_case()
    drop_cells(netlist)["pos_q"]["connections"]["A"] = [16]
    _, problems = elements_of(netlist, tmp_path)
    assert problems == ["positive-edge register pos_q: more than 2 inverters and buffers "
                        "(pos_q, pos_q, pos_q)"]


def test_buffered_gated_clock_passes(tmp_path):
    netlist = netlist_case()
    cells = drop_cells(netlist)
    cells["bank_gate"]["connections"]["GCLK"] = [40]
    cells["clock_buffer"] = {"type": "BUFx2_ASAP7_75t_R",
                             "port_directions": {"A": "input", "Y": "output"},
                             "connections": {"A": [40], "Y": [28]}}
    records, problems = elements_of(netlist, tmp_path)
    assert problems == []
    assert records[ELEMENTS.index("clock gate")]["instances"] == ["bank_gate"]


@pytest.mark.parametrize("first, second", [("ICGx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"),
                                           ("ICGx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_R")])
def test_bank_on_two_gates_fails(first, second, tmp_path):
    netlist = netlist_case()
    cells = drop_cells(netlist)
    cells["bank_gate"]["type"] = first
    cells["other_gate"] = copy.deepcopy(cells["bank_gate"])
    cells["other_gate"]["type"] = second
    cells["other_gate"]["connections"]["GCLK"] = [41]
    for flop in ("bank_2", "bank_3"):
        cells[flop]["connections"]["CLK"] = [41]
    records, problems = elements_of(netlist, tmp_path)
    assert problems == ["clock gate bank_q: 2 gates clock the bank (bank_gate, other_gate)"]
    assert records[ELEMENTS.index("clock gate")]["cells"] == \
        ["ICGx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R"]


def test_bank_flop_without_clock_fails(tmp_path):
    netlist = netlist_case()
    drop_cells(netlist)["bank_1"] = {
        "type": "NAND2xp33_ASAP7_75t_R",
        "port_directions": {"A": "input", "B": "input", "Y": "output"},
        "connections": {"A": [12], "B": [28], "Y": [21]}}
    _, problems = elements_of(netlist, tmp_path)
    assert problems == ["clock gate bank_q[1]: bank_1 (NAND2xp33_ASAP7_75t_R) has no CLK pin"]


def test_bank_clocked_straight_from_the_port_fails(tmp_path):
    netlist = netlist_case()
    drop_cells(netlist)["bank_3"]["connections"]["CLK"] = [2]
    _, problems = elements_of(netlist, tmp_path)
    assert problems == ["clock gate bank_q[3]: no cell drives the clock of bank_3"]


@pytest.mark.parametrize("name, expected", [
    ("DFFHQNx1_ASAP7_75t_R",    "DFFHQN"),
    ("DFFASRHQNx1_ASAP7_75t_SL", "DFFASRHQN"),
    ("ICGx2p67DC_ASAP7_75t_L",  "ICG"),
    ("INVxp33_ASAP7_75t_R",     "INV"),
    ("HB1xp67_ASAP7_75t_R",     "HB1"),
    ("$_DFF_P_",                None),
    ("DFFHQN_ASAP7_75t_R",      None),
])
def test_family(name, expected):
    assert synth.family(name) == expected


# ------------------------------------------------------------------------------
# Missing or garbled netlist and log
# ------------------------------------------------------------------------------
def garble_directions(netlist):
    del drop_cells(netlist)["bank_gate"]["port_directions"]


def garble_pin(netlist):
    del drop_cells(netlist)["bank_gate"]["port_directions"]["GCLK"]


def garble_driver(netlist):
    drop_cells(netlist)["high_latch"]["connections"]["Q"] = [19]


def garble_type(netlist):
    del drop_cells(netlist)["low_latch"]["type"]


def garble_bits(netlist):
    drop_ports(netlist)["pos_q"]["bits"] = 16


def garble_top(netlist):
    netlist["modules"] = {"seq_sample": netlist["modules"]["seq_drop"]}


@pytest.mark.parametrize("garble, message", [
    (garble_directions, r"cell bank_gate \(ICGx1_ASAP7_75t_R\) has no pin directions"),
    (garble_pin,        "pin GCLK of cell bank_gate has no direction"),
    (garble_driver,     "net 19 is driven by"),
    (garble_type,       "garbled module .*'type'"),
    (garble_bits,       "garbled module"),
    (garble_top,        "no module seq_drop"),
])
def test_garbled_netlist_fails(garble, message, tmp_path):
    netlist = netlist_case()
    garble(netlist)
    with pytest.raises(SynthError, match=message):
        elements_of(netlist, tmp_path)


@pytest.mark.parametrize("text, message", [
    (None,                  "cannot be read"),
    ("",                    "not a JSON netlist"),
    ('{"modules": {"seq_', "not a JSON netlist"),
    ("[1, 2]",              "no module seq_drop"),
])
def test_missing_or_unreadable_netlist_fails(text, message, tmp_path):
    path = tmp_path / "mapped.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SynthError, match=message):
        synth.check_elements(path, "seq_drop", synth.DROP.elements)


def fake_yosys(tmp_path, log_text, netlist_text):
    """An executable that prints a log and copies a netlist where map.tcl
    would write mapped.json."""
    (tmp_path / "log.txt").write_text(log_text)
    script = tmp_path / "yosys"
    lines = ["#!/bin/sh", f"cat '{tmp_path / 'log.txt'}'"]
    if netlist_text is not None:
        (tmp_path / "netlist.json").write_text(netlist_text)
        lines.append(f"cp '{tmp_path / 'netlist.json'}' \"$ATTERM_OUT/mapped.json\"")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    return str(script)


def fake_run(stand_in, tmp_path, log_text, netlist_text):
    yosys = fake_yosys(tmp_path, log_text, netlist_text)
    return synth.run(stand_in, tmp_path / "out", kit=[], yosys=yosys, plan=synth.DROP)


def test_fake_run_of_the_drop_case_passes(stand_in, tmp_path):
    result = fake_run(stand_in, tmp_path, PASSING_LOG, (CASES / "drop_mapped.json").read_text())
    assert result["status"] == "pass"
    report = (tmp_path / "out" / "report.md").read_text()
    assert "| clock gate | bank_q | ICGx1_ASAP7_75t_R |" in report


def test_fake_run_of_a_wrong_family_fails(stand_in, tmp_path):
    with pytest.raises(SynthError, match="negative-edge register neg_q"):
        fake_run(stand_in, tmp_path, PASSING_LOG,
                 (CASES / "negative_on_positive.json").read_text())
    result = json.loads((tmp_path / "out" / "result.json").read_text())
    assert result["status"] == "fail"
    report = (tmp_path / "out" / "report.md").read_text()
    assert "| negative-edge register | neg_q | DFFHQNx1_ASAP7_75t_R |" in report
    assert "- negative-edge register neg_q: DFFHQNx1_ASAP7_75t_R is not of family" in report


def test_empty_log_and_no_netlist_fail(stand_in, tmp_path):
    with pytest.raises(SynthError):
        fake_run(stand_in, tmp_path, "", None)
    result = json.loads((tmp_path / "out" / "result.json").read_text())
    assert result["problems"] == [
        "yosys log holds no equiv_status result",
        f"yosys log lacks '{synth.PROOF_LINE}'",
        "yosys log ends before the end of the script",
        "yosys wrote no mapped netlist",
    ]
    assert result["elements"] == []
    assert "The mapping of seq_drop" in (tmp_path / "out" / "report.md").read_text()


def test_garbled_netlist_fails_the_run(stand_in, tmp_path):
    with pytest.raises(SynthError, match="not a JSON netlist"):
        fake_run(stand_in, tmp_path, PASSING_LOG, '{"modules": ')
    result = json.loads((tmp_path / "out" / "result.json").read_text())
    assert len(result["problems"]) == 1


def test_garbled_log_fails_the_run(stand_in, tmp_path):
    log = PASSING_LOG.replace("Equivalence successfully proven!", "Equivalence proven")
    with pytest.raises(SynthError, match="lacks"):
        fake_run(stand_in, tmp_path, log, (CASES / "drop_mapped.json").read_text())


# ------------------------------------------------------------------------------
# Makefile
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("set_name, design, source", [
    ("drop",   "drop",   "synth/drop.v"),
    ("sample", "sample", "synth/design.v"),
    ("ci",     "sample", "synth/design.v"),
])
def test_synth_target_picks_the_design_of_the_set(set_name, design, source, root, tmp_path):
    build = tmp_path / "build"
    target = build / set_name / "proof" / "synth" / "result.json"
    library = build / set_name / "measured" / "atterm_tt.lib"
    command = ["make", "-n", "--no-print-directory", f"SET={set_name}", f"BUILD={build}",
               "PYTHON=/nonexistent", "-o", str(library),
               "--eval", "synth-sources: ; @echo sources $(SYNTH_SOURCES)",
               "synth-sources", str(target)]
    made = subprocess.run(command, cwd=root, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    lines = made.stdout.splitlines()
    assert f"echo sources {source} synth/map.tcl synth/icg.v atterm/synth.py" in lines
    assert (f"/nonexistent -m atterm.cli synth --design {design} --lib {library} "
            f"--out {target.parent}") in lines
    assert synth.plan_for_set(set_name) is synth.PLANS[design]
