# ------------------------------------------------------------------------------
# test_netlist.py     Kit netlist extraction and OSDI rewrite
# ------------------------------------------------------------------------------
import pytest

from atterm.netlist import (NetlistError, cell_names, extract, find, netlist_path,
                            rewrite_for_osdi, subckt_names)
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


def test_find_names_the_cell_and_the_netlist_searched():
    assert find("ICGx4DC_ASAP7_75t_L").name == "asap7sc7p5t_28_L.sp"
    with pytest.raises(NetlistError) as error:
        find("ASYNC_DFFHx1_ASAP7_75t_SL")
    assert str(error.value) == ("cell ASYNC_DFFHx1_ASAP7_75t_SL not found in "
                                f"{netlist_path('ASYNC_DFFHx1_ASAP7_75t_SL')}")
    with pytest.raises(NetlistError, match="unknown kit 'nokit'"):
        find("DFFHQNx2_ASAP7_75t_R", kit="nokit")


def test_cell_names_of_every_flavour():
    names = cell_names()
    assert len(names) == len(set(names)) == 3 * len(subckt_names(netlist_path("DFFHQNx2_ASAP7_75t_R")))
    assert "ICGx8DC_ASAP7_75t_SL" in names and not any(name.startswith("PM_") for name in names)


def test_subckt_names_leave_out_parasitics(tmp_path):
    path = tmp_path / "two.sp"
    path.write_text(".subckt PM_A_x1%D a b\n.ends\n.SUBCKT A_x1 VSS VDD D\n.ends\n")
    assert subckt_names(path) == ("A_x1",)
    with pytest.raises(NetlistError, match=f"kit netlist missing: {tmp_path / 'none.sp'}"):
        subckt_names(tmp_path / "none.sp")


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
