# ------------------------------------------------------------------------------
# test_netlist.py     Kit netlist extraction and OSDI rewrite
# ------------------------------------------------------------------------------
import pytest

from atterm.netlist import NetlistError, extract, netlist_path, rewrite_for_osdi
from atterm.cli import main


def test_ports_in_netlist_order():
    assert extract("DFFHQNx2_ASAP7_75t_R").ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert extract("DHLx1_ASAP7_75t_SL").ports == ["VSS", "VDD", "CLK", "D", "Q"]


def test_only_device_lines_change():
    cell = extract("DFFHQNx2_ASAP7_75t_R")
    source = netlist_path("DFFHQNx2_ASAP7_75t_R").read_text().splitlines()
    source_lines = set(source)
    changed = [line for line in cell.text.splitlines() if line not in source_lines]
    assert changed
    for line in changed:
        assert line.startswith("NM") or line.startswith("+")
        assert "W=" not in line
    devices = [line for line in cell.text.splitlines() if line.startswith("NM")]
    assert len(devices) == 26
    assert all("nfin=" in line for line in devices)


def test_parasitic_subcircuits_come_along():
    text = extract("DFFHQNx2_ASAP7_75t_R").text
    assert ".subckt PM_DFFHQNx2_ASAP7_75t_R%CLK " in text
    assert "PM_DFFHQNx1_ASAP7_75t_R" not in text


def test_rewrite_drops_width_on_continuation():
    block = ["M1 d g s b pmos_rvt L=2e-08", "+ W=8.1e-08 nfin=3", "c1 a b 1f"]
    assert rewrite_for_osdi(block) == ["NM1 d g s b pmos_rvt L=2e-08", "+ nfin=3", "c1 a b 1f"]


def test_missing_cell_names_cell_and_netlist():
    with pytest.raises(NetlistError) as error:
        extract("ASYNC_DFFHx1_ASAP7_75t_SL")
    assert "ASYNC_DFFHx1_ASAP7_75t_SL" in str(error.value)
    assert "asap7sc7p5t_28_SL.sp" in str(error.value)


def test_sample_names_fail_on_the_missing_cell(capsys):
    names = ["DFFHQNx2_ASAP7_75t_R", "SDFHx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL",
             "DLLx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "ASYNC_DFFHx1_ASAP7_75t_SL"]
    with pytest.raises(SystemExit) as stop:
        main(["check", *names])
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert "ASYNC_DFFHx1_ASAP7_75t_SL" in message and "asap7sc7p5t_28_SL.sp" in message


def test_unknown_kit_fails():
    with pytest.raises(NetlistError, match="nokit"):
        extract("DFFHQNx2_ASAP7_75t_R", kit="nokit")


def test_unknown_flavour_fails():
    with pytest.raises(NetlistError, match="flavour"):
        extract("DFFHQNx2_ASAP7_75t_X")


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt DFFHQNx2_ASAP7_75t_R VSS VDD CLK D QN\nM0 a b c d nmos_rvt\n")
    with pytest.raises(NetlistError, match="not found"):
        extract("DFFHQNx2_ASAP7_75t_R", path=broken)
