# ------------------------------------------------------------------------------
# test_wiring.py      Wiring share, .sp against .cdl
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from atterm import cells, wiring
from atterm.wiring import WiringError

ROOT = Path(__file__).resolve().parent.parent
TWO = ROOT / "tests" / "cases" / "wiring" / "two_nets.sp"
REPORT = ROOT / "reports" / "wiring_tt.md"


# ------------------------------------------------------------------------------
# Port map
# ------------------------------------------------------------------------------
def test_ports_match_without_regard_to_case():
    # the .cdl of DFFASRHQNx1_ASAP7_75t_SL writes RESETn and SETn
    cdl = ["CLK", "D", "QN", "RESETn", "SETn", "VDD", "VSS"]
    sp = ["VSS", "VDD", "CLK", "D", "QN", "RESETN", "SETN"]
    assert wiring.port_map(cdl, sp) == ["CLK", "D", "QN", "RESETN", "SETN", "VDD", "VSS"]


@pytest.mark.parametrize("cdl, sp, message", [
    (["A", "B", "C"], ["A", "B"], "port C has no match"),
    (["A"], ["A", "B"], "ports B are not in the .cdl"),
    (["A", "b"], ["A", "B", "b"], "twice without regard to case"),
])
def test_port_map_refuses_what_does_not_pair(cdl, sp, message):
    with pytest.raises(WiringError, match=message):
        wiring.port_map(cdl, sp)


def test_cdl_cell_carries_the_sp_port_names():
    cell = wiring.cdl_cell("DFFASRHQNx1_ASAP7_75t_SL")
    assert cell.ports == ["CLK", "D", "QN", "RESETN", "SETN", "VDD", "VSS"]
    assert cell.text.startswith(".subckt DFFASRHQNx1_ASAP7_75t_SL CLK D QN RESETN SETN VDD VSS\n")
    devices = [line for line in cell.text.splitlines() if line.startswith("N")]
    assert devices and not any(re.search(r"\sw=", line, re.IGNORECASE) for line in devices)
    assert not any(line.startswith("PM_") or line.lower().startswith("c")
                   for line in cell.text.splitlines())


def test_cdl_cell_of_an_unknown_cell_fails():
    with pytest.raises(Exception, match="nokit_cell not found"):
        wiring.cdl_cell("nokit_cell", path=wiring.netlist_path("DHLx1_ASAP7_75t_SL", view="cdl"),
                        sp_ports=["A"])


# ------------------------------------------------------------------------------
# Wiring of a net by hand
# ------------------------------------------------------------------------------
def test_net_wiring_sums_by_hand():
    # A: 1.0 + 0.5 fF to the rails, 0.2 + 0.04 fF coupled to B; the 0.3 fF
    # between its own nodes and the 0.9 fF between two nodes of B do not count
    found = wiring.net_wiring("TWO", "A", path=TWO)
    assert found == pytest.approx({"ground_ff": 1.5, "coupling_ff": 0.24})
    found = wiring.net_wiring("TWO", "B", path=TWO)
    assert found == pytest.approx({"ground_ff": 0.7, "coupling_ff": 0.24})


def test_net_wiring_of_a_net_without_parasitics_fails():
    with pytest.raises(WiringError, match="no subcircuit PM_TWO%C"):
        wiring.net_wiring("TWO", "C", path=TWO)


@pytest.mark.parametrize("text, value", [("0.0346448f", 3.46448e-17), ("9.69334e-20", 9.69334e-20),
                                         ("2a", 2e-18), ("1.5P", 1.5e-12)])
def test_spice_numbers(text, value):
    assert wiring.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.3xf", "f", "3q"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(WiringError):
        wiring.farads(text)


# ------------------------------------------------------------------------------
# Share and states
# ------------------------------------------------------------------------------
def test_share_by_hand():
    assert wiring.share(0.5, 0.3) == pytest.approx(0.4)
    assert wiring.share(0.3, 0.5) == pytest.approx(-2 / 3)
    with pytest.raises(WiringError, match="not positive"):
        wiring.share(0.0, 0.1)


def test_each_pin_runs_in_a_state_where_it_reaches_storage():
    for cell in ("SDFHx2_ASAP7_75t_L", "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL"):
        for pin, state in wiring.pin_states(cell).items():
            assert state in cells.sensitized_states(cell, pin)


def test_missing_or_garbled_result_fails_before_any_run(tmp_path):
    cell = "DHLx1_ASAP7_75t_SL"
    name = next(iter(wiring.pin_states(cell).values()))
    path = tmp_path / "runs" / "tt" / cell / name / "result.json"
    with pytest.raises(WiringError, match=re.escape(f"state result missing: {path}")):
        wiring.run_cell(cell, "tt", tmp_path / "runs", tmp_path / "out")
    path.parent.mkdir(parents=True)
    path.write_text("{")
    with pytest.raises(WiringError, match=re.escape(f"{path}: garbled state result")):
        wiring.run_cell(cell, "tt", tmp_path / "runs", tmp_path / "out")
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# One pin against its wiring by hand
# ------------------------------------------------------------------------------
def test_d_of_the_scan_flop_against_its_wiring_by_hand():
    # At 320 ps the extracted net adds its capacitance to the rails, and its
    # coupling to other nets from nil (in step) to twice (in opposition). For D
    # of SDFHx2_ASAP7_75t_L that band is narrower than a factor of 2.
    rows = [line.split("|")[1:-1] for line in REPORT.read_text().splitlines()
            if line.startswith("| SDFHx2_ASAP7_75t_L | D |")]
    assert len(rows) == 1, f"{REPORT}: one row of SDFHx2_ASAP7_75t_L D wanted"
    measured = float(rows[0][8])
    hand = wiring.net_wiring("SDFHx2_ASAP7_75t_L", "D")
    low, high = hand["ground_ff"], hand["ground_ff"] + 2 * hand["coupling_ff"]
    assert high < 2 * low
    assert low <= measured <= high
