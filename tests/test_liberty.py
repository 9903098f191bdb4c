# ------------------------------------------------------------------------------
# test_liberty.py     Liberty writer and library merge
# ------------------------------------------------------------------------------
import copy
import json
import math

import pytest
from liberty.parser import parse_liberty

from atterm import cells, cli, liberty, pincap, sample, shipped
from atterm.liberty import LibertyError
from atterm.netlist import extract

FLOP  = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DHLx1_ASAP7_75t_SL"
SCAN  = "SDFHx2_ASAP7_75t_L"
LOW   = "DLLx2_ASAP7_75t_R"
GATE  = "ICGx3_ASAP7_75t_R"
ASYNC = "DFFASRHQNx1_ASAP7_75t_SL"
SAMPLE = (FLOP, SCAN, LATCH, LOW, GATE, ASYNC)
SLEWS = [5.0, 10.0, 20.0, 40.0, 56.6, 80.0, 113.1, 160.0, 320.0]
BASE  = 0.4
PEAK  = 0.6

HEADER = {
    "delay_model": "table_lookup",
    "capacitive_load_unit": (1.0, "ff"),
    "time_unit": "1ps",
    "voltage_unit": "1V",
    "current_unit": "1mA",
    "pulling_resistance_unit": "1kohm",
    "leakage_power_unit": "1pW",
    "voltage_map": {"VDD": 0.7, "VSS": 0.0},
    "input_threshold_pct_rise": "50",
    "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50",
    "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "10",
    "slew_upper_threshold_pct_rise": "90",
    "slew_lower_threshold_pct_fall": "10",
    "slew_upper_threshold_pct_fall": "90",
    "slew_derate_from_library": "1",
    "nom_process": "1",
    "nom_temperature": "25",
    "nom_voltage": "0.7",
    "operating_conditions": {"name": "PVT_0P7V_25C", "process": 1.0,
                             "temperature": 25.0, "voltage": 0.7},
    "default_operating_conditions": "PVT_0P7V_25C",
}


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------
@pytest.fixture
def fake_kit(monkeypatch):
    """Header and area stand-ins, so the tests need no shipped Liberty."""
    headers = {suffix: copy.deepcopy(HEADER) for suffix in ("R", "L", "SL")}
    monkeypatch.setattr(shipped, "header", lambda flavour, corner: copy.deepcopy(headers[flavour]))
    monkeypatch.setattr(shipped, "area", lambda cell, corner: 0.3)
    return headers


def result_of(state, value, slews=SLEWS):
    curves = []
    for pin, level in state.levels.items():
        edge = "rise" if level == 0 else "fall"
        free = [value(state.name, pin, edge, slew) for slew in slews]
        curves.append({"pin": pin, "edge": edge, "slews_ps": list(slews), "c_free_ff": free,
                       "c1_ff": [0.9 * item for item in free],
                       "c2_ff": [1.1 * item for item in free]})
    return {"cell": state.cell, "corner": "tt", "state": state.name,
            "levels": state.levels, "variables": state.variables,
            "outputs": state.outputs, "vdd": 0.7, "temp": 25.0, "load_ff": 1.44,
            "slews_ps": list(slews), "output_levels_v": {},
            "pincap": curves, "run": {}}


def write_runs(root, cell, value=lambda *_: BASE, slews=SLEWS):
    for state in cells.states(cell):
        path = liberty.result_path(root, "tt", cell, state.name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result_of(state, value, slews)))
    return root


def pin_values(path, cell, pin):
    parsed = parse_liberty(path.read_text())
    group = parsed.get_groups("cell", cell)[0].get_groups("pin", pin)[0]
    return {name: float(group[name]) for name in
            ("capacitance", "rise_capacitance", "fall_capacitance")}


def states_with(cell, pin, level):
    return [state.name for state in cells.states(cell) if state.levels[pin] == level]


def built_cell(tmp_path, cell):
    runs = write_runs(tmp_path / "runs", cell)
    out = tmp_path / f"{cell}.lib"
    liberty.write_cell(cell, "tt", runs, out)
    return parse_liberty(out.read_text()).get_groups("cell", cell)[0]


def text_of(group, name):
    value = group[name]
    return None if value is None else str(value).strip('"')


def family_changed(monkeypatch, name, **changes):
    table = cells.families()
    table[name].update(changes)
    monkeypatch.setattr(cells, "families", lambda: copy.deepcopy(table))


# ------------------------------------------------------------------------------
# Greatest over states and slews
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("state_at", [0, -1])
@pytest.mark.parametrize("slew_at", [0, -1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_greatest_over_states_and_slews(tmp_path, fake_kit, state_at, slew_at, edge):
    level = 0 if edge == "rise" else 1
    where = states_with(FLOP, "CLK", level)[state_at]
    slew = SLEWS[slew_at]

    def value(state, pin, this_edge, this_slew):
        if (state, pin, this_slew) == (where, "CLK", slew):
            return PEAK
        return BASE + 0.001 * SLEWS.index(this_slew)

    runs = write_runs(tmp_path / "runs", FLOP, value)
    out = tmp_path / "cell.lib"
    liberty.write_cell(FLOP, "tt", runs, out)

    found = pin_values(out, FLOP, "CLK")
    other = "fall" if edge == "rise" else "rise"
    assert found[f"{edge}_capacitance"] == pytest.approx(PEAK)
    last = BASE + 0.001 * (len(SLEWS) - 1)
    assert found[f"{other}_capacitance"] == pytest.approx(last)
    assert found["capacitance"] == pytest.approx(PEAK)
    assert pin_values(out, FLOP, "D")["capacitance"] == pytest.approx(last)


def test_greatest_reports_its_state_and_slew(tmp_path):
    where = states_with(FLOP, "D", 1)[-1]

    def value(state, pin, edge, slew):
        return 0.9 if (state, pin, slew) == (where, "D", SLEWS[2]) else BASE

    results = liberty.read_results(FLOP, "tt", write_runs(tmp_path, FLOP, value))
    edges = liberty.pin_edges(results, ["CLK", "D"])
    assert edges["D"]["fall"].greatest == liberty.Sample(where, SLEWS[2], 0.9)
    assert edges["D"]["rise"].greatest.value_ff == BASE


def pin_range(path, cell, pin, edge):
    group = parse_liberty(path.read_text()).get_groups("cell", cell)[0].get_groups("pin", pin)[0]
    found = [attribute.value for attribute in group.attributes
             if attribute.name == f"{edge}_capacitance_range"]
    assert len(found) == 1, f"{pin} has {len(found)} {edge} ranges"
    return tuple(float(value) for value in found[0])


# ------------------------------------------------------------------------------
# Ranges over states and slews
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["least first", "greatest first"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_range_over_states_and_slews(tmp_path, fake_kit, order, edge):
    level = 0 if edge == "rise" else 1
    names = states_with(FLOP, "CLK", level)
    low_state, high_state = (names[0], names[-1]) if order == "least first" else (names[-1], names[0])
    low_slew, high_slew = (SLEWS[0], SLEWS[-1]) if order == "least first" else (SLEWS[-1], SLEWS[0])

    def value(state, pin, this_edge, slew):
        if (state, pin, slew) == (low_state, "CLK", low_slew):
            return 0.21
        if (state, pin, slew) == (high_state, "CLK", high_slew):
            return 0.83
        return 0.5

    runs = write_runs(tmp_path / "runs", FLOP, value)
    out = tmp_path / "cell.lib"
    liberty.write_cell(FLOP, "tt", runs, out)
    assert pin_range(out, FLOP, "CLK", edge) == pytest.approx((0.21, 0.83))
    other = "fall" if edge == "rise" else "rise"
    assert pin_range(out, FLOP, "CLK", other) == pytest.approx((0.5, 0.5))
    # the shipped convention: the scalar is the greatest of its range
    assert pin_values(out, FLOP, "CLK")[f"{edge}_capacitance"] == pytest.approx(0.83)


def test_single_value_range(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", LATCH, lambda *_: 0.37)
    out = tmp_path / "cell.lib"
    liberty.write_cell(LATCH, "tt", runs, out)
    for pin in ("CLK", "D"):
        for edge in ("rise", "fall"):
            assert pin_range(out, LATCH, pin, edge) == pytest.approx((0.37, 0.37))


def test_empty_state_set_fails():
    with pytest.raises(LibertyError, match="no rise edge"):
        liberty.pin_edges([], ["CLK"])


def test_values_keep_six_digits(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", LATCH, lambda *_: 0.123456789)
    out = tmp_path / "cell.lib"
    liberty.write_cell(LATCH, "tt", runs, out)
    assert "rise_capacitance : 0.123457;" in out.read_text()


# ------------------------------------------------------------------------------
# Cell contents
# ------------------------------------------------------------------------------
def test_latch_group_and_outputs(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", LATCH)
    out = tmp_path / "cell.lib"
    liberty.write_cell(LATCH, "tt", runs, out)

    cell = parse_liberty(out.read_text()).get_groups("cell", LATCH)[0]
    latch = cell.get_groups("latch")[0]
    assert [str(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert str(latch["enable"]).strip('"') == "CLK"
    assert str(latch["data_in"]).strip('"') == "D"
    output = cell.get_groups("pin", "Q")[0]
    assert str(output["function"]).strip('"') == "IQ"
    assert output["capacitance"] is None
    assert str(cell.get_groups("pin", "CLK")[0]["clock"]) == "true"
    assert not any(group.group_name in ("timing", "internal_power", "leakage_power")
                   for pin in cell.get_groups("pin") for group in pin.groups)


@pytest.mark.parametrize("cell", SAMPLE)
def test_pins_in_netlist_order(tmp_path, fake_kit, cell):
    written = [str(pin.args[0]) for pin in built_cell(tmp_path, cell).get_groups("pin")]
    ports = extract(cell).ports
    assert written == [port for port in ports if port not in ("VDD", "VSS")]


@pytest.mark.parametrize("cell", SAMPLE)
def test_pin_attributes_by_role(tmp_path, fake_kit, cell):
    _, family = cells.family_of(cell)
    written = built_cell(tmp_path, cell)
    for pin, role in family["pins"].items():
        group = written.get_groups("pin", pin)[0]
        assert text_of(group, "clock") == ("true" if role == "clock" else None)
        if role == "output":
            assert text_of(group, "direction") == "output"
            assert text_of(group, "function") == family["functions"][pin]
            assert group["capacitance"] is None
        else:
            assert text_of(group, "direction") == "input"
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert float(group[name]) == pytest.approx(BASE)


def test_scan_flop_group(tmp_path, fake_kit):
    written = built_cell(tmp_path, SCAN)
    flop = written.get_groups("ff")[0]
    assert [str(arg) for arg in flop.args] == ["IQN", "IQNN"]
    assert text_of(flop, "clocked_on") == "CLK"
    assert text_of(flop, "next_state") == "!((SE * SI) + (!SE * D))"
    assert written.get_groups("latch") == []
    assert text_of(written.get_groups("pin", "QN")[0], "function") == "IQN"


def test_low_latch_group(tmp_path, fake_kit):
    written = built_cell(tmp_path, LOW)
    latch = written.get_groups("latch")[0]
    assert [str(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert text_of(latch, "enable") == "!CLK"
    assert text_of(latch, "data_in") == "D"
    assert text_of(written.get_groups("pin", "Q")[0], "function") == "IQ"


def test_clock_gate_attributes(tmp_path, fake_kit):
    written = built_cell(tmp_path, GATE)
    assert text_of(written, "clock_gating_integrated_cell") == "latch_posedge_precontrol"
    latch = written.get_groups("latch")[0]
    assert [str(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert text_of(latch, "enable") == "!CLK"
    assert text_of(latch, "data_in") == "ENA + SE"

    expected = {"CLK": "clock_gate_clock_pin", "ENA": "clock_gate_enable_pin",
                "SE": "clock_gate_test_pin", "GCLK": "clock_gate_out_pin"}
    for pin, attribute in expected.items():
        group = written.get_groups("pin", pin)[0]
        for other in expected.values():
            assert text_of(group, other) == ("true" if other == attribute else None)
    output = written.get_groups("pin", "GCLK")[0]
    assert text_of(output, "function") == "CLK * IQ"
    assert output["state_function"] is None


def test_no_gating_attributes_elsewhere(tmp_path, fake_kit):
    for cell in (FLOP, SCAN, LATCH, LOW, ASYNC):
        built_cell(tmp_path, cell)
        assert "clock_gat" not in (tmp_path / f"{cell}.lib").read_text()


def test_asynchronous_flop_group(tmp_path, fake_kit):
    written = built_cell(tmp_path, ASYNC)
    flop = written.get_groups("ff")[0]
    assert [str(arg) for arg in flop.args] == ["IQN", "IQNN"]
    assert text_of(flop, "clocked_on") == "CLK"
    assert text_of(flop, "next_state") == "!D"
    assert text_of(flop, "clear") == "!SETN"
    assert text_of(flop, "preset") == "!RESETN"
    assert text_of(flop, "clear_preset_var1") == "L"
    assert text_of(flop, "clear_preset_var2") == "L"
    text = (tmp_path / f"{ASYNC}.lib").read_text()
    assert "clear_preset_var1 : L;" in text and "clear_preset_var2 : L;" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, changes, message", [
    ("DFFASRHQN", {"clear_preset_var2": "Q"}, "clear_preset_var2 'Q' is not one of"),
    ("DFFHQN", {"enable": "CLK"}, "family keys enable are not written in a ff group"),
    ("DHL", {"clocked_on_also": "CLK"}, "family keys clocked_on_also"),
    ("DHL", {"pins": {"CLK": "clock", "D": "reset", "Q": "output"}}, "unknown pin roles"),
    ("DHL", {"pins": {"CLK": "data", "D": "data", "Q": "output"}}, "exactly one clock pin"),
    ("DHL", {"functions": {}}, "outputs Q have no function"),
    ("ICG", {"clock_gating": "latch_sideways"}, "clock_gating latch_sideways is not one of"),
    ("ICG", {"pins": {"ENA": "data", "SE": "test", "CLK": "clock", "GCLK": "output"}},
     "exactly one enable pin"),
])
def test_bad_family_fails(tmp_path, fake_kit, monkeypatch, name, changes, message):
    cell = {"DFFASRHQN": ASYNC, "DFFHQN": FLOP, "DHL": LATCH, "ICG": GATE}[name]
    # results are read first, as the states of a broken family may not exist
    results = liberty.read_results(cell, "tt", write_runs(tmp_path / "runs", cell))
    family_changed(monkeypatch, name, **changes)
    with pytest.raises(LibertyError, match=message):
        liberty.cell_lines(cell, "tt", results)


def test_missing_state_fails(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", FLOP)
    lost = cells.states(FLOP)[3].name
    liberty.result_path(runs, "tt", FLOP, lost).unlink()
    out = tmp_path / "cell.lib"
    with pytest.raises(LibertyError, match=f"{lost}.*result missing"):
        liberty.write_cell(FLOP, "tt", runs, out)
    assert not out.exists()


def test_garbled_result_fails(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", FLOP)
    path = liberty.result_path(runs, "tt", FLOP, cells.states(FLOP)[-1].name)
    path.write_text(path.read_text()[:200])
    out = tmp_path / "cell.lib"
    with pytest.raises(LibertyError, match="garbled result"):
        liberty.write_cell(FLOP, "tt", runs, out)
    assert not out.exists()


def test_empty_pincap_fails(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", FLOP)
    path = liberty.result_path(runs, "tt", FLOP, cells.states(FLOP)[0].name)
    result = json.loads(path.read_text())
    result["pincap"] = []
    path.write_text(json.dumps(result))
    with pytest.raises(LibertyError, match="pincap is empty"):
        liberty.write_cell(FLOP, "tt", runs, tmp_path / "cell.lib")


@pytest.mark.parametrize("damage, message", [
    (lambda result: result["pincap"].pop(), "no curve for D"),
    (lambda result: result["pincap"][0]["c_free_ff"].pop(), f"{len(SLEWS) - 1} c_free_ff values for {len(SLEWS)} slews"),
    (lambda result: result["pincap"][0]["c_free_ff"].__setitem__(2, 0.0), "not a positive"),
    (lambda result: result["pincap"][0]["c_free_ff"].__setitem__(2, None), "not a positive"),
    (lambda result: result["pincap"][0].pop("c1_ff"), "malformed result: KeyError: 'c1_ff'"),
    (lambda result: result["pincap"][1].pop("c2_ff"), "malformed result: KeyError: 'c2_ff'"),
    (lambda result: result["pincap"][0]["c1_ff"].pop(), f"{len(SLEWS) - 1} c1_ff values for {len(SLEWS)} slews"),
    (lambda result: result["pincap"][1]["c2_ff"].pop(0), f"{len(SLEWS) - 1} c2_ff values for {len(SLEWS)} slews"),
    (lambda result: result["pincap"][0]["c1_ff"].append(0.4), f"{len(SLEWS) + 1} c1_ff values for {len(SLEWS)} slews"),
    (lambda result: result["pincap"][0]["c1_ff"].__setitem__(6, 0.0), "c1_ff values that are not a positive"),
    (lambda result: result["pincap"][1]["c2_ff"].__setitem__(0, -0.2), "c2_ff values that are not a positive"),
    (lambda result: result["pincap"][0]["c2_ff"].__setitem__(3, None), "c2_ff values that are not a positive"),
    (lambda result: result["pincap"][1]["c1_ff"].__setitem__(3, math.nan), "c1_ff values that are not a positive"),
    (lambda result: result["pincap"][0].__setitem__("edge", "fall"), "expected 'rise'"),
    (lambda result: result.__setitem__("state", "CLK1_D1_IQN1"), "state is"),
    (lambda result: result.__setitem__("vdd", 0.77), "vdd"),
    (lambda result: result.pop("levels"), "malformed result"),
])
def test_damaged_result_fails(tmp_path, damage, message):
    runs = write_runs(tmp_path, FLOP)
    path = liberty.result_path(runs, "tt", FLOP, cells.states(FLOP)[0].name)
    result = json.loads(path.read_text())
    damage(result)
    path.write_text(json.dumps(result))
    with pytest.raises(LibertyError, match=message):
        liberty.read_results(FLOP, "tt", runs)


def test_unequal_slew_indices_fail(tmp_path):
    runs = write_runs(tmp_path, FLOP)
    path = liberty.result_path(runs, "tt", FLOP, cells.states(FLOP)[0].name)
    result = json.loads(path.read_text())
    result["slews_ps"] = SLEWS[:-1]
    for curve in result["pincap"]:
        curve["slews_ps"] = SLEWS[:-1]
        for key in ("c_free_ff", "c1_ff", "c2_ff"):
            curve[key] = curve[key][:-1]
    path.write_text(json.dumps(result))
    with pytest.raises(LibertyError, match="different slew indices"):
        liberty.read_results(FLOP, "tt", runs)


# ------------------------------------------------------------------------------
# Shipped header
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_header_disagreement_fails(tmp_path, fake_kit, flavour):
    fake_kit[flavour]["slew_upper_threshold_pct_fall"] = "80"
    with pytest.raises(LibertyError, match=r"differ between _\w+ and _\w+ in slew_upper_threshold_pct_fall$"):
        liberty.corner_header("tt")
    out = tmp_path / "cell.lib"
    with pytest.raises(LibertyError):
        liberty.write_cell(FLOP, "tt", write_runs(tmp_path / "runs", FLOP), out)
    assert not out.exists()


def test_header_against_corner_table_fails(fake_kit):
    for header in fake_kit.values():
        header["nom_voltage"] = "0.77"
    with pytest.raises(LibertyError, match="nom_voltage"):
        liberty.corner_header("tt")


def test_shipped_headers_agree_at_tt():
    header = liberty.corner_header("tt")
    assert header["capacitive_load_unit"] == (1.0, "ff")


# ------------------------------------------------------------------------------
# Atomic write
# ------------------------------------------------------------------------------
def broken_lines():
    yield "library (x) {"
    raise RuntimeError("stopped while writing")


def test_interrupted_write_leaves_no_file(tmp_path):
    out = tmp_path / "lib" / "atterm_tt.lib"
    with pytest.raises(RuntimeError, match="stopped while writing"):
        liberty.write_atomic(out, broken_lines())
    assert list(out.parent.iterdir()) == []


def test_interrupted_write_keeps_the_old_file(tmp_path):
    out = tmp_path / "atterm_tt.lib"
    out.write_text("old\n")
    with pytest.raises(RuntimeError):
        liberty.write_atomic(out, broken_lines())
    with pytest.raises(LibertyError, match="cannot parse"):
        liberty.write_atomic(out, ["library (x) {", "  cell (y) {"])
    assert out.read_text() == "old\n"
    assert list(tmp_path.iterdir()) == [out]


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------
def build_cells(root):
    for cell in (FLOP, LATCH):
        write_runs(root / "runs", cell)
        liberty.write_cell(cell, "tt", root / "runs", root / "cells" / "tt" / f"{cell}.lib")


def test_merge_holds_every_cell(tmp_path, fake_kit):
    build_cells(tmp_path)
    out = tmp_path / "lib" / "atterm_tt.lib"
    liberty.merge("tt", [FLOP, LATCH], out, tmp_path / "cells" / "tt")

    text = out.read_text()
    assert "Generated by make lib from atterm" in "".join(text.splitlines()[:3])
    parsed = parse_liberty(text)
    assert str(parsed.args[0]) == "atterm_tt"
    assert [str(cell.args[0]) for cell in parsed.get_groups("cell")] == [FLOP, LATCH]
    assert pin_values(out, LATCH, "D")["capacitance"] == pytest.approx(BASE)


def test_merge_missing_cell_fails(tmp_path, fake_kit):
    build_cells(tmp_path)
    (tmp_path / "cells" / "tt" / f"{LATCH}.lib").unlink()
    out = tmp_path / "lib" / "atterm_tt.lib"
    with pytest.raises(LibertyError, match=f"{LATCH}: cell library missing"):
        liberty.merge("tt", [FLOP, LATCH], out, tmp_path / "cells" / "tt")
    assert not out.exists()


def test_merge_stale_header_fails(tmp_path, fake_kit):
    build_cells(tmp_path)
    for header in fake_kit.values():
        header["time_unit"] = "1ns"
    with pytest.raises(LibertyError, match="header is not the shipped header"):
        liberty.merge("tt", [FLOP, LATCH], tmp_path / "lib" / "atterm_tt.lib",
                      tmp_path / "cells" / "tt")


def test_merge_reads_the_named_folder(tmp_path, fake_kit):
    build_cells(tmp_path)
    (tmp_path / "cells" / "tt").rename(tmp_path / "elsewhere")
    out = tmp_path / "lib" / "atterm_tt.lib"
    cli.main(["merge", FLOP, LATCH, "--corner", "tt", "--out", str(out),
              "--cells", str(tmp_path / "elsewhere")])
    parsed = parse_liberty(out.read_text())
    assert [str(cell.args[0]) for cell in parsed.get_groups("cell")] == [FLOP, LATCH]


def test_merge_defaults_to_the_build_folder(tmp_path, fake_kit, monkeypatch):
    build_cells(tmp_path / "build")
    monkeypatch.chdir(tmp_path)
    cli.main(["merge", FLOP, LATCH, "--corner", "tt", "--out", "somewhere/atterm_tt.lib"])
    parsed = parse_liberty((tmp_path / "somewhere" / "atterm_tt.lib").read_text())
    assert [str(cell.args[0]) for cell in parsed.get_groups("cell")] == [FLOP, LATCH]


def test_merge_missing_folder_fails(tmp_path, fake_kit, capsys):
    build_cells(tmp_path)
    out = tmp_path / "lib" / "atterm_tt.lib"
    with pytest.raises(SystemExit) as stop:
        cli.main(["merge", FLOP, "--out", str(out), "--cells", str(tmp_path / "nowhere")])
    assert stop.value.code == 1
    assert "cell folder missing" in capsys.readouterr().err
    assert not out.exists()


def test_merge_of_no_cell_writes_the_header_alone(tmp_path, fake_kit):
    out = tmp_path / "lib" / "atterm_tt.lib"
    liberty.merge("tt", [], out, tmp_path / "nowhere")
    parsed = parse_liberty(out.read_text())
    assert parsed.get_groups("cell") == []
    assert str(parsed.args[0]) == "atterm_tt"


# ------------------------------------------------------------------------------
# Receiver tables
# ------------------------------------------------------------------------------
RECEIVER_SLEWS = [5.0, 40.0, 320.0]


def receiver_curve(edge, c1, c2):
    return {"pin": "CLK", "edge": edge, "slews_ps": list(RECEIVER_SLEWS),
            "c_free_ff": [0.5] * 3, "c1_ff": c1, "c2_ff": c2}


# state A wins C1 at 40 ps and C2 at 5 ps, state B C1 at 5 ps and C2 at 40 ps;
# both tie at 320 ps
RISING_A = {"state": "A", "pincap": [receiver_curve("rise", [0.30, 0.50, 0.40], [0.60, 0.20, 0.70])]}
RISING_B = {"state": "B", "pincap": [receiver_curve("rise", [0.35, 0.45, 0.40], [0.50, 0.25, 0.70])]}
FALLING = {"state": "C", "pincap": [receiver_curve("fall", [0.31, 0.32, 0.33], [0.41, 0.42, 0.43])]}


@pytest.mark.parametrize("order, tie", [("AB", "A"), ("BA", "B")])
def test_receiver_tables_take_the_greatest_state_at_each_slew(order, tie):
    rising = {"A": RISING_A, "B": RISING_B}
    results = [rising[name] for name in order] + [FALLING]
    tables = liberty.receiver_tables(copy.deepcopy(results), ["CLK"])
    rise = tables["CLK"]["rise"]
    assert rise["slews_ps"] == RECEIVER_SLEWS
    assert rise["c1_ff"] == [0.35, 0.50, 0.40]
    assert rise["c1_states"] == ["B", "A", tie]
    assert rise["c2_ff"] == [0.60, 0.25, 0.70]
    assert rise["c2_states"] == ["A", "B", tie]
    fall = tables["CLK"]["fall"]
    assert fall["c1_ff"] == [0.31, 0.32, 0.33] and fall["c1_states"] == ["C"] * 3
    assert fall["c2_ff"] == [0.41, 0.42, 0.43] and fall["c2_states"] == ["C"] * 3


def test_receiver_tables_need_both_edges():
    with pytest.raises(LibertyError, match="CLK has no fall edge"):
        liberty.receiver_tables([copy.deepcopy(RISING_A)], ["CLK"])


def test_receiver_tables_refuse_unequal_slews():
    other = copy.deepcopy(RISING_B)
    other["pincap"][0]["slews_ps"] = [5.0, 40.0, 160.0]
    with pytest.raises(LibertyError, match="state B has slews"):
        liberty.receiver_tables([copy.deepcopy(RISING_A), other, FALLING], ["CLK"])


def receiver_names(cell_group, pin):
    groups = cell_group.get_groups("pin", pin)[0].get_groups("receiver_capacitance")
    assert len(groups) <= 1
    return [table.group_name for group in groups for table in group.groups]


def written_with(tmp_path, passed, cell=FLOP, corner_name="tt", driven=None):
    """The written library of one cell, with an outcome file that passes the
    (pin, edge) pairs given, or with none where passed is None; driven gives
    the driven tables of the pairs that it passes with them."""
    driven = driven or {}
    runs = write_runs(tmp_path / "runs", cell)
    liberty.write_cell(cell, "tt", runs, tmp_path / "cells" / f"{cell}.lib")
    outcome = None
    if passed is not None:
        outcome = tmp_path / "outcome_tt.json"
        pins = [{"cell": cell, "pin": pin, "edge": edge, "pass": (pin, edge) in passed,
                 "model": ("driven" if (pin, edge) in driven else "ideal")
                 if (pin, edge) in passed else None}
                for pin in ("CLK", "D") for edge in liberty.EDGES]
        for entry in pins:
            if entry["model"] == "driven":
                entry["tables"] = driven[(entry["pin"], entry["edge"])]
        outcome.write_text(json.dumps({"corner": corner_name, "pins": pins}))
    out = tmp_path / "lib" / "atterm_tt.lib"
    liberty.merge("tt", [cell], out, tmp_path / "cells", written=True, receiver=outcome)
    return parse_liberty(out.read_text()).get_groups("cell", cell)[0]


ALL_TABLES = ["receiver_capacitance1_rise", "receiver_capacitance1_fall",
              "receiver_capacitance2_rise", "receiver_capacitance2_fall"]
EVERY_EDGE = {(pin, edge) for pin in ("CLK", "D") for edge in ("rise", "fall")}


def test_every_input_carries_four_receiver_tables(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", FLOP)
    out = tmp_path / f"{FLOP}.lib"
    liberty.write_cell(FLOP, "tt", runs, out)
    measured = parse_liberty(out.read_text()).get_groups("cell", FLOP)[0]
    for pin in ("CLK", "D"):
        assert receiver_names(measured, pin) == ALL_TABLES
    assert receiver_names(measured, "QN") == []
    assert receiver_names(written_with(tmp_path, EVERY_EDGE), "D") == ALL_TABLES


def test_receiver_values_are_the_greatest_pieces(tmp_path, fake_kit):
    where = states_with(FLOP, "D", 1)[-1]

    def value(state, pin, edge, slew):
        return PEAK if (state, pin, slew) == (where, "D", SLEWS[4]) else BASE

    runs = write_runs(tmp_path / "runs", FLOP, value)
    out = tmp_path / "cell.lib"
    liberty.write_cell(FLOP, "tt", runs, out)
    pin = parse_liberty(out.read_text()).get_groups("cell", FLOP)[0].get_groups("pin", "D")[0]
    receiver = pin.get_groups("receiver_capacitance")[0]
    for piece, share in ((1, 0.9), (2, 1.1)):
        fall = list(receiver.get_groups(f"receiver_capacitance{piece}_fall")[0]
                    .get_array("values").ravel())
        rise = list(receiver.get_groups(f"receiver_capacitance{piece}_rise")[0]
                    .get_array("values").ravel())
        assert fall == pytest.approx([share * (PEAK if slew == SLEWS[4] else BASE)
                                      for slew in SLEWS])
        assert rise == pytest.approx([share * BASE] * len(SLEWS))


def test_written_library_without_an_outcome_has_no_receiver_group(tmp_path, fake_kit):
    written = written_with(tmp_path, None)
    for pin in ("CLK", "D"):
        assert written.get_groups("pin", pin)[0].get_groups("receiver_capacitance") == []
        assert float(written.get_groups("pin", pin)[0]["capacitance"]) == pytest.approx(BASE)


def test_pin_with_neither_edge_passed_has_no_receiver_group(tmp_path, fake_kit):
    written = written_with(tmp_path, {("D", "rise"), ("D", "fall")})
    assert written.get_groups("pin", "CLK")[0].get_groups("receiver_capacitance") == []
    assert receiver_names(written, "D") == ALL_TABLES
    assert float(written.get_groups("pin", "CLK")[0]["capacitance"]) == pytest.approx(BASE)


def values_of(cell_group, pin, name):
    receiver = cell_group.get_groups("pin", pin)[0].get_groups("receiver_capacitance")[0]
    return list(receiver.get_groups(name)[0].get_array("values").ravel())


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_driven_model_writes_its_own_tables(tmp_path, fake_kit, edge):
    # the driven tables of one edge differ at every slew from the ideal ones
    tables = {"slews_ps": list(SLEWS), "c1_ff": [0.1 + 0.01 * k for k in range(len(SLEWS))],
              "c2_ff": [0.2 + 0.01 * k for k in range(len(SLEWS))]}
    ideal = written_with(tmp_path / "ideal", EVERY_EDGE)
    written = written_with(tmp_path / "driven", EVERY_EDGE, driven={("D", edge): tables})
    other = "fall" if edge == "rise" else "rise"
    for piece in (1, 2):
        assert values_of(written, "D", f"receiver_capacitance{piece}_{edge}") == \
            pytest.approx(tables[f"c{piece}_ff"])
        for pin, side in (("D", other), ("CLK", edge), ("CLK", other)):
            name = f"receiver_capacitance{piece}_{side}"
            assert values_of(written, pin, name) == values_of(ideal, pin, name)
    assert receiver_names(written, "D") == ALL_TABLES


def test_driven_table_of_another_length_fails(tmp_path, fake_kit):
    tables = {"slews_ps": [10.0, 20.0], "c1_ff": [0.1, 0.2], "c2_ff": [0.2, 0.3]}
    with pytest.raises(LibertyError, match="driven table of 2 values for"):
        written_with(tmp_path, EVERY_EDGE, driven={("D", "rise"): tables})


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_with_one_edge_passed_keeps_that_one(tmp_path, fake_kit, edge):
    written = written_with(tmp_path, EVERY_EDGE - {("D", edge)})
    other = "fall" if edge == "rise" else "rise"
    assert receiver_names(written, "D") == [f"receiver_capacitance1_{other}",
                                            f"receiver_capacitance2_{other}"]
    assert receiver_names(written, "CLK") == ALL_TABLES


def test_outcome_passing_no_input_fails(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", FLOP)
    liberty.write_cell(FLOP, "tt", runs, tmp_path / "cells" / f"{FLOP}.lib")
    outcome = tmp_path / "outcome_tt.json"
    outcome.write_text(json.dumps({"corner": "tt", "pins": [
        {"cell": FLOP, "pin": "QN", "edge": "rise", "pass": True, "model": "ideal"}]}))
    out = tmp_path / "lib" / "atterm_tt.lib"
    with pytest.raises(LibertyError, match=r"passes \[\('QN', 'rise'\)\]"):
        liberty.merge("tt", [FLOP], out, tmp_path / "cells", written=True, receiver=outcome)
    assert not out.exists()


@pytest.mark.parametrize("text, match", [
    (None, "receiver outcome missing"),
    ("", "garbled receiver outcome"),
    ('{"corner": "tt"}', "garbled receiver outcome"),
    ('{"corner": "tt", "pins": [{"cell": "X", "pin": "D", "edge": "rising", "pass": true}]}',
     "garbled entry"),
    ('{"corner": "tt", "pins": [{"cell": "X", "pin": "D", "edge": "rise", "pass": 1}]}',
     "garbled entry"),
    ('{"corner": "ff", "pins": []}', "outcome of ff, not tt"),
])
def test_missing_or_garbled_outcome_fails(tmp_path, fake_kit, text, match):
    runs = write_runs(tmp_path / "runs", FLOP)
    liberty.write_cell(FLOP, "tt", runs, tmp_path / "cells" / f"{FLOP}.lib")
    outcome = tmp_path / "outcome_tt.json"
    if text is not None:
        outcome.write_text(text)
    out = tmp_path / "lib" / "atterm_tt.lib"
    with pytest.raises(LibertyError, match=match):
        liberty.merge("tt", [FLOP], out, tmp_path / "cells", written=True, receiver=outcome)
    assert not out.exists()


# ------------------------------------------------------------------------------
# Receiver template
# ------------------------------------------------------------------------------
def templates(parsed):
    return parsed.get_groups("lu_table_template")


def test_header_holds_the_template_with_the_cells_index(tmp_path, fake_kit):
    runs = write_runs(tmp_path / "runs", FLOP)
    out = tmp_path / "cell.lib"
    liberty.write_cell(FLOP, "tt", runs, out)
    parsed = parse_liberty(out.read_text())
    [template] = templates(parsed)
    assert str(template.args[0]) == liberty.RECEIVER_TEMPLATE
    assert text_of(template, "variable_1") == "input_net_transition"
    index = list(template.get_array("index_1").ravel())
    assert index == pincap.index_slews(FLOP, "tt") == SLEWS


def test_template_follows_another_cell_index(tmp_path, fake_kit, monkeypatch):
    other = [7.0, 14.0, 28.0, 56.0, 112.0]
    monkeypatch.setattr(pincap, "index_slews", lambda cell, corner: list(other))
    runs = write_runs(tmp_path / "runs", LATCH, slews=other)
    out = tmp_path / "cell.lib"
    liberty.write_cell(LATCH, "tt", runs, out)
    parsed = parse_liberty(out.read_text())
    [template] = templates(parsed)
    assert list(template.get_array("index_1").ravel()) == other
    receiver = parsed.get_groups("cell", LATCH)[0].get_groups("pin", "D")[0] \
        .get_groups("receiver_capacitance")[0]
    for table in receiver.groups:
        assert [str(arg) for arg in table.args] == [liberty.RECEIVER_TEMPLATE]
        assert table.get_array("values").size == len(other)


def test_results_at_another_index_than_the_template_fail(tmp_path, fake_kit, monkeypatch):
    runs = write_runs(tmp_path / "runs", FLOP)
    monkeypatch.setattr(pincap, "index_slews", lambda cell, corner: SLEWS[:-1] + [300.0])
    out = tmp_path / "cell.lib"
    with pytest.raises(LibertyError, match="states were measured at .* the cell's index is"):
        liberty.write_cell(FLOP, "tt", runs, out)
    assert not out.exists()


def test_merge_holds_one_template(tmp_path, fake_kit):
    build_cells(tmp_path)
    out = tmp_path / "lib" / "atterm_tt.lib"
    liberty.merge("tt", [FLOP, LATCH], out, tmp_path / "cells" / "tt")
    parsed = parse_liberty(out.read_text())
    [template] = templates(parsed)
    assert list(template.get_array("index_1").ravel()) == SLEWS
    for cell in (FLOP, LATCH):
        assert receiver_names(parsed.get_groups("cell", cell)[0], "D") == ALL_TABLES


def test_merge_of_two_slew_indices_fails(tmp_path, fake_kit, monkeypatch):
    build_cells(tmp_path)
    monkeypatch.setattr(pincap, "index_slews",
                        lambda cell, corner: SLEWS if cell == FLOP else SLEWS[:-1])
    out = tmp_path / "lib" / "atterm_tt.lib"
    with pytest.raises(LibertyError, match="cells at tt have 2 slew indices"):
        liberty.merge("tt", [FLOP, LATCH], out, tmp_path / "cells" / "tt")
    assert not out.exists()


# ------------------------------------------------------------------------------
# Built libraries
# ------------------------------------------------------------------------------
BUILT = ("measured", "lib")


def receiver_rows(path, corner):
    rows = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if parts[:2] == ["left_out", "receiver"]:
            assert len(parts) == 6, key
            if parts[5] == corner:
                rows.add(tuple(parts[2:5]))
    return rows


def input_groups(cell_group):
    return {str(pin.args[0]): pin for pin in cell_group.get_groups("pin")
            if str(pin["direction"]) == "input"}


def outcome_passes(root, corner_name):
    """(cell, pin, edge) that the set's receiver outcome passes, none without one."""
    path = root / sample.out() / "receiver" / f"outcome_{corner_name}.json"
    if not path.is_file():
        return set()
    from atterm import receiver
    return {(cell, pin, edge) for cell, pairs in receiver.passed_pins(path, corner_name).items()
            for pin, edge in pairs}


@pytest.mark.parametrize("kind", BUILT)
def test_built_library_carries_the_receiver_tables(root, kind):
    library = sample.out() / kind / "atterm_tt.lib"
    rows = receiver_rows(root / "signoff" / "pending", "tt")
    parsed = shipped.read_liberty(root / library, LibertyError, "built library")
    written = {str(cell.args[0]): cell for cell in parsed.get_groups("cell")}
    passed = outcome_passes(root, "tt")
    assert not passed & rows, f"the outcome passes listed pins {sorted(passed & rows)}"
    if kind == "measured":
        assert written, f"{library} holds no cell"
        for cell, pin, edge in rows:
            assert cell in written, f"pending names {cell}, which {library} lacks"
            assert pin in input_groups(written[cell]), f"pending names {cell} {pin}"

    # the measured library carries every table, the written one those that the
    # receiver outcome passes
    listed = set()
    if kind == "lib":
        listed = {(cell, pin, edge) for cell, group in written.items()
                  for pin in input_groups(group) for edge in liberty.EDGES} - passed
    for cell, group in written.items():
        count = len(pincap.index_slews(cell, "tt"))
        assert count == len(shipped.input_slews(cell, "tt")) + \
            len(cells.method()["pincap"]["added_slews_ps"])
        for pin, pin_group in input_groups(group).items():
            receivers = pin_group.get_groups("receiver_capacitance")
            assert len(receivers) <= 1, f"{cell} {pin}"
            tables = {}
            for table in (receivers[0].groups if receivers else []):
                assert table.group_name not in tables, f"{cell} {pin} {table.group_name}"
                tables[table.group_name] = table
            for edge in liberty.EDGES:
                names = [f"receiver_capacitance{piece}_{edge}" for piece in (1, 2)]
                if (cell, pin, edge) in listed:
                    assert not set(names) & tables.keys(), f"{cell} {pin} {edge} is listed"
                    continue
                for name in names:
                    assert name in tables, f"{cell} {pin} has no {name}"
                    values = tables[name].get_array("values").ravel()
                    assert len(values) == count, f"{cell} {pin} {name}"
                    assert all(math.isfinite(value) and value > 0 for value in values)
            if all((cell, pin, edge) in listed for edge in liberty.EDGES):
                assert receivers == [], f"{cell} {pin}"
