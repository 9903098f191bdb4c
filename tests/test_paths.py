# ------------------------------------------------------------------------------
# test_paths.py       Timed paths, OpenSTA reports and their gates
# ------------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from atterm import cells, liberty, paths, sample, sta
from atterm.spice import read_raw, run

BOUNDS = {"stage_pct": 5.0, "stage_ps": 2.0, "path_pct": 10.0}
CELL = "DFFHQNx2_ASAP7_75t_R"
DRIVERS = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R")


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
def test_rc_step_analytic():
    # a step into R C reaches half swing at ln 2 R C = 0.69 R C
    tau = 10e-12
    time = np.linspace(0, 100e-12, 20001)
    step = np.where(time >= 10e-12, 0.7, 0.0)
    out = np.where(time >= 10e-12, 0.7 * (1 - np.exp(-(time - 10e-12) / tau)), 0.0)
    delays = paths.stage_delays(time, [step, out], [0.35, 0.35], ["rise", "rise"])
    assert delays["path_ps"] == pytest.approx(math.log(2) * 10, rel=2e-3)
    assert delays["path_ps"] == pytest.approx(0.69 * 10, rel=5e-3)


def test_rc_step_in_ngspice(tmp_path):
    # 10 kOhm and 1 fF: 0.69 R C = 6.9 ps, so a factor of 2 either way fails
    deck = "\n".join([
        "* atterm hand calculation RC step",
        "VIN in 0 PWL(0 0 10p 0 10.01p 0.7)",
        "R1 in out 10k",
        "C1 out 0 1f",
        ".control",
        "tran 0.01p 100p 0 0.01p",
        "write rc.raw v(in) v(out)",
        ".endc",
        ".end", ""])
    run(deck, tmp_path, "rc")
    plot = read_raw(tmp_path / "rc.raw")[0]
    delays = paths.stage_delays(plot["time"], [plot["v(in)"], plot["v(out)"]],
                                [0.35, 0.35], ["rise", "rise"])
    assert delays["path_ps"] == pytest.approx(0.69 * 10.0, rel=0.01)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
def test_falling_crossing():
    time = np.linspace(0, 10e-12, 11)
    volts = np.linspace(0.7, 0.0, 11)
    assert paths.crossing(time, volts, 0.35, rising=False) == pytest.approx(5e-12)


def test_no_crossing_fails():
    time = np.linspace(0, 10e-12, 11)
    with pytest.raises(paths.PathError, match="never crosses 0.35 V"):
        paths.crossing(time, np.full(11, 0.2), 0.35, rising=True)


@pytest.mark.parametrize("rising, start", [(True, 0.35), (True, 0.7), (False, 0.35),
                                           (False, 0.0)])
def test_waveform_past_the_level_at_start_fails(rising, start):
    time = np.linspace(0, 10e-12, 11)
    with pytest.raises(paths.PathError, match="starts past the level 0.35 V"):
        paths.crossing(time, np.full(11, start), 0.35, rising=rising)


@pytest.mark.parametrize("rising", [True, False])
def test_waveform_just_short_of_the_level_at_start_crosses(rising):
    time = np.linspace(0, 10e-12, 11)
    volts = np.linspace(0.35 - 1e-9, 0.7, 11) if rising else np.linspace(0.35 + 1e-9, 0.0, 11)
    assert paths.crossing(time, volts, 0.35, rising) == pytest.approx(0.0, abs=1e-19)


def test_empty_waveform_fails():
    with pytest.raises(paths.PathError):
        paths.crossing(np.array([]), np.array([]), 0.35, rising=True)


def test_crossings_out_of_order_fail():
    time = np.linspace(0, 10e-12, 11)
    early = np.linspace(0.0, 0.7, 11)
    late = np.clip(np.linspace(-0.7, 1.4, 11), 0, 0.7)
    with pytest.raises(paths.PathError):
        paths.stage_delays(time, [late, early], [0.35, 0.35], ["rise", "rise"])


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("reference, bound", [(100.0, 5.0), (10.0, 2.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_stage_bound_edges(reference, bound, sign):
    assert paths.stage_bound(reference, BOUNDS) == pytest.approx(bound)
    inside = paths.compare("stage2", reference, reference + sign * 0.999 * bound, bound)
    past = paths.compare("stage2", reference, reference + sign * 1.001 * bound, bound)
    assert inside["pass"] and not past["pass"]


@pytest.mark.parametrize("sign", [1, -1])
def test_path_bound_edges(sign):
    bound = paths.path_bound(20.0, BOUNDS)
    assert bound == pytest.approx(2.0)
    assert paths.compare("path", 20.0, 20.0 + sign * 1.999, bound)["pass"]
    assert not paths.compare("path", 20.0, 20.0 + sign * 2.001, bound)["pass"]


def test_comparisons_use_their_own_bounds():
    transistor = {"stage1_ps": 11.0, "stage2_ps": 5.0, "path_ps": 16.0}
    linear = {"stage1_ps": 11.0, "stage2_ps": 6.9, "path_ps": 17.9}
    found = {item["quantity"]: item for item in paths.comparisons(transistor, linear, BOUNDS)}
    # 1.9 ps is inside the 2 ps floor of a stage and past 10% of the path
    assert found["stage2"]["pass"] and found["stage2"]["bound_ps"] == 2.0
    assert not found["path"]["pass"]
    assert found["path"]["bound_ps"] == pytest.approx(1.6)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, 0.0, -3.0])
def test_compare_refuses_a_bad_delay(value):
    with pytest.raises(paths.PathError):
        paths.compare("path", 10.0, value, 1.0)


def test_worst_in_both_orders():
    small = paths.compare("stage1", 10.0, 10.5, 2.0)
    large = paths.compare("path", 20.0, 21.5, 2.0)
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large
    with pytest.raises(paths.PathError):
        paths.worst([])


def test_limits_read_and_refused(tmp_path):
    assert paths.limits() == BOUNDS
    with pytest.raises(paths.PathError):
        paths.limits(tmp_path / "none.toml")
    broken = tmp_path / "limits.toml"
    broken.write_text("[playback]\nstage_pct = 5.0\nstage_ps = 2.0\n")
    with pytest.raises(paths.PathError):
        paths.limits(broken)


# ------------------------------------------------------------------------------
# Written library and the gated state
# ------------------------------------------------------------------------------
def write_results(runs, cell, value):
    """result.json of every state, with C_free from value(state, pin, slew)."""
    slews = [5.0, 10.0, 20.0]
    _, family = cells.family_of(cell)
    for state in cells.states(cell):
        curves = []
        for pin in cells.input_pins(family):
            free = [value(state.name, pin, slew) for slew in slews]
            curves.append({"pin": pin, "edge": "rise" if state.levels[pin] == 0 else "fall",
                           "slews_ps": slews, "c_free_ff": free,
                           "c1_ff": [0.9 * c for c in free], "c2_ff": [1.1 * c for c in free]})
        result = {"cell": cell, "corner": "tt", "state": state.name,
                  "levels": state.levels, "variables": state.variables,
                  "vdd": 0.7, "temp": 25.0, "slews_ps": slews, "pincap": curves,
                  "load_ff": 1.44}
        folder = runs / "tt" / cell / state.name
        folder.mkdir(parents=True)
        (folder / "result.json").write_text(json.dumps(result))


def written_of(runs, cell):
    """Both range ends as the library prints them, six digits."""
    results = liberty.read_results(cell, "tt", runs)
    _, family = cells.family_of(cell)
    edges = liberty.pin_edges(results, cells.input_pins(family))
    written = {}
    for pin, both in edges.items():
        entry = written[pin] = {}
        for edge, found in both.items():
            least = float(f"{found.least.value_ff:.6g}")
            greatest = float(f"{found.greatest.value_ff:.6g}")
            entry[edge], entry[f"{edge}_range"] = greatest, (least, greatest)
    return written


# rising CLK of DFFHQNx2_ASAP7_75t_R leaves these four states
RISING_CLK = ("CLK0_D0_IQN0", "CLK0_D0_IQN1", "CLK0_D1_IQN0", "CLK0_D1_IQN1")


@pytest.mark.parametrize("order", [("CLK0_D0_IQN0", "CLK0_D1_IQN1"),
                                   ("CLK0_D1_IQN1", "CLK0_D0_IQN0")])
def test_gated_state_is_the_greatest(tmp_path, order):
    high, low = order

    def value(state, pin, slew):
        return {high: 0.60, low: 0.55}.get(state, 0.40) + slew * 1e-4

    write_results(tmp_path, CELL, value)
    gated = paths.gated_states(CELL, "tt", tmp_path, written_of(tmp_path, CELL))
    assert gated[("CLK", "rise")]["greatest"]["state"] == high
    assert gated[("CLK", "rise")]["greatest"]["slew_ps"] == 20.0
    assert gated[("CLK", "rise")]["greatest"]["written_ff"] == pytest.approx(0.602)


@pytest.mark.parametrize("order", [("CLK0_D0_IQN1", "CLK0_D1_IQN0"),
                                   ("CLK0_D1_IQN0", "CLK0_D0_IQN1")])
def test_gated_state_of_the_least(tmp_path, order):
    low, higher = order

    def value(state, pin, slew):
        return {low: 0.30, higher: 0.32}.get(state, 0.40) + slew * 1e-4

    write_results(tmp_path, CELL, value)
    gated = paths.gated_states(CELL, "tt", tmp_path, written_of(tmp_path, CELL))
    least = gated[("CLK", "rise")]["least"]
    assert (least["state"], least["slew_ps"]) == (low, 5.0)
    assert least["written_ff"] == pytest.approx(0.3005)
    assert gated[("CLK", "rise")]["greatest"]["state"] not in order


def test_least_tie_goes_to_the_first_state(tmp_path):
    write_results(tmp_path, CELL, lambda state, pin, slew: 0.5)
    gated = paths.gated_states(CELL, "tt", tmp_path, written_of(tmp_path, CELL))
    ends = gated[("CLK", "rise")]
    assert ends["least"]["state"] == ends["greatest"]["state"] == RISING_CLK[0]
    assert ends["least"]["slew_ps"] == 5.0


def test_played_ends():
    ends = {"greatest": {"state": "A"}, "least": {"state": "B"}}
    assert paths.played(ends, "A") == ["greatest"]
    assert paths.played(ends, "B") == ["greatest", "least"]
    assert paths.played(ends, "C") == ["greatest"]
    both = {"greatest": {"state": "A"}, "least": {"state": "A"}}
    assert paths.played(both, "A") == ["greatest", "least"]


def test_stale_library_fails(tmp_path):
    write_results(tmp_path, CELL, lambda state, pin, slew: 0.5)
    written = written_of(tmp_path, CELL)
    written["D"]["fall"] *= 1.001
    with pytest.raises(paths.PathError, match="greatest .* older than"):
        paths.gated_states(CELL, "tt", tmp_path, written)


@pytest.mark.parametrize("factor", [1.0001, 0.9999])
def test_stale_least_end_fails(tmp_path, factor):
    write_results(tmp_path, CELL, lambda state, pin, slew: 0.4 + slew * 1e-3)
    written = written_of(tmp_path, CELL)
    least, greatest = written["CLK"]["rise_range"]
    written["CLK"]["rise_range"] = (least * factor, greatest)
    with pytest.raises(paths.PathError, match="CLK rise: written least .* older than"):
        paths.gated_states(CELL, "tt", tmp_path, written)


def test_least_end_within_the_printed_digits_holds(tmp_path):
    write_results(tmp_path, CELL, lambda state, pin, slew: 0.4 + slew * 1e-3)
    written = written_of(tmp_path, CELL)
    least, greatest = written["CLK"]["rise_range"]
    written["CLK"]["rise_range"] = (least * (1 + 4e-6), greatest)
    paths.gated_states(CELL, "tt", tmp_path, written)


def test_missing_result_fails(tmp_path):
    write_results(tmp_path, CELL, lambda state, pin, slew: 0.5)
    written = written_of(tmp_path, CELL)
    (tmp_path / "tt" / CELL / "CLK1_D1_IQN0" / "result.json").unlink()
    with pytest.raises(liberty.LibertyError, match="result missing"):
        paths.gated_states(CELL, "tt", tmp_path, written)


LIBRARY = """library (atterm_tt) {
  capacitive_load_unit (1, ff);
  cell (DFFHQNx2_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      rise_capacitance_range (0.3, 0.5);
      fall_capacitance : 0.45;
      fall_capacitance_range (0.25, 0.45);
    }
    pin (QN) {
      direction : output;
    }
  }
}
"""


def test_written_capacitance_and_units(tmp_path):
    path = tmp_path / "lib.lib"
    path.write_text(LIBRARY)
    values = paths.written_capacitance(paths.read_library(path), CELL)
    assert values == {"CLK": {"rise": 0.5, "rise_range": (0.3, 0.5),
                              "fall": 0.45, "fall_range": (0.25, 0.45)}}
    path.write_text(LIBRARY.replace("(1, ff)", "(1, pf)"))
    values = paths.written_capacitance(paths.read_library(path), CELL)
    assert values["CLK"]["fall"] == pytest.approx(450.0)
    assert values["CLK"]["fall_range"] == pytest.approx((250.0, 450.0))


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace("      fall_capacitance : 0.45;\n", ""), "fall_capacitance"),
    (LIBRARY.replace("      fall_capacitance_range (0.25, 0.45);\n", ""),
     "CLK has no fall_capacitance_range"),
    (LIBRARY.replace("      rise_capacitance_range (0.3, 0.5);\n", ""),
     "CLK has no rise_capacitance_range"),
    (LIBRARY.replace("(0.25, 0.45)", "(0.45, 0.25)"), "runs backwards"),
    (LIBRARY.replace("DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_SL"), "cell groups"),
    (LIBRARY.replace("(1, ff)", "(1, nf)"), "is not one of"),
    (LIBRARY.replace("  capacitive_load_unit (1, ff);\n", ""), "capacitive_load_unit"),
])
def test_written_capacitance_refuses(tmp_path, text, message):
    path = tmp_path / "lib.lib"
    path.write_text(text)
    with pytest.raises(paths.PathError, match=message):
        paths.written_capacitance(paths.read_library(path), CELL)


def test_missing_or_garbled_library(tmp_path):
    with pytest.raises(paths.PathError, match="missing"):
        paths.read_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY[:120])
    with pytest.raises(paths.PathError, match="cannot parse"):
        paths.read_library(garbled)


def test_state_without_its_run_folder_fails(tmp_path):
    with pytest.raises(paths.PathError, match="must run first"):
        paths.run_state(CELL, "tt", "CLK0_D0_IQN0", tmp_path, tmp_path / "lib.lib", tmp_path)


def test_deck_holds_every_other_pin():
    deck = cells.render(
        "paths.sp", cell=CELL, state="CLK0_D1_IQN0", pin="CLK", edge="rise",
        corner="tt", model="model.pm", temp=25, options="", ground="VSS",
        supply="VDD", vdd="0.7", holds=[{"port": "D", "volts": "0.7"}],
        loads=[{"port": "QN", "farads": "1.44f"}], ports=["VSS", "VDD", "CLK", "D", "QN"],
        before="0", after="0.7", start="20p", end="45p", first=DRIVERS[0],
        second=DRIVERS[1], linear="0.5f", step="0.25p", stop="125p", raw="p.raw",
        watch=["qn"])
    lines = deck.splitlines()
    assert "VD D 0 0.7" in lines
    assert not any(line.startswith("VCLK") for line in lines)
    assert f"XT2 VSS VDD first_t CLK {DRIVERS[1]}" in lines
    assert "CLIN pin_l 0 0.5f" in lines
    assert ".include \"nodeset.inc\"" in lines


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------
UNITS = """ time 1ps
 capacitance 1fF
"""
PATH = """path DFFHQNx2_ASAP7_75t_R/CLK {edge} {delay}
Startpoint: in_DFFHQNx2_ASAP7_75t_R_CLK (input port)
Endpoint: DFFHQNx2_ASAP7_75t_R/CLK (internal pin)
Path Group: unconstrained
Path Type: {delay}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 {same} input external delay
   0.6199   20.0000    0.0000    0.0000 {same} in_DFFHQNx2_ASAP7_75t_R_CLK (in)
   1.1916   13.0592   12.2468   12.2468 {other} first_DFFHQNx2_ASAP7_75t_R_CLK/Y (INVx1_ASAP7_75t_R)
 {cap:8.6f}    6.2993    7.0677   19.3145 {same} second_DFFHQNx2_ASAP7_75t_R_CLK/Y (INVx2_ASAP7_75t_R)
             6.2993    0.0000   19.3145 {same} DFFHQNx2_ASAP7_75t_R/CLK (DFFHQNx2_ASAP7_75t_R)
                                19.3145   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)

"""
NET = """load DFFHQNx2_ASAP7_75t_R/CLK
Net drive_DFFHQNx2_ASAP7_75t_R_CLK
 Pin capacitance: 0.332974-0.500251
 Wire capacitance: 0.000000
 Total capacitance: 0.332974-0.500251
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 second_DFFHQNx2_ASAP7_75t_R_CLK/Y output (INVx2_ASAP7_75t_R)

Load pins
 DFFHQNx2_ASAP7_75t_R/CLK input (DFFHQNx2_ASAP7_75t_R) 0.332974-0.500251

"""
WRITTEN = {CELL: {"CLK": {"rise": 0.500251, "rise_range": (0.332974, 0.500251),
                          "fall": 0.499564, "fall_range": (0.332974, 0.499564)}}}


def path_block(edge="rise", delay="max", cap=0.5003):
    same, other = ("^", "v") if edge == "rise" else ("v", "^")
    return PATH.format(edge=edge, delay=delay, same=same, other=other, cap=cap)


def test_path_report_parsed():
    reports, _ = sta.parse(UNITS + path_block())
    delays = sta.path_delays(reports[(CELL, "CLK", "rise", "max")], CELL, "CLK", "rise", DRIVERS)
    assert delays["stage1_ps"] == pytest.approx(12.2468)
    assert delays["stage2_ps"] == pytest.approx(7.0677)
    assert delays["path_ps"] == pytest.approx(19.3145)
    assert delays["load_ff"] == pytest.approx(0.5003)


@pytest.mark.parametrize("text", [
    UNITS + path_block() + "Warning: library cell not found\n",
    UNITS + path_block().replace("data arrival time", "data arrival"),
    UNITS + path_block().replace("Path Type: max", "Path Type: typical"),
])
def test_unparsed_sta_line_fails(text):
    with pytest.raises(sta.StaError, match="unparsed"):
        sta.parse(text)


@pytest.mark.parametrize("text", [path_block(), UNITS.replace("1fF", "1pF") + path_block()])
def test_sta_units_must_be_read(text):
    with pytest.raises(sta.StaError, match="unit"):
        sta.parse(text)


def test_sta_path_type_must_match():
    with pytest.raises(sta.StaError, match="reported as"):
        sta.parse(UNITS + path_block().replace("Path Type: max", "Path Type: min"))


def test_sta_row_edges_are_checked():
    text = UNITS + path_block().replace("^ DFFHQNx2_ASAP7_75t_R/CLK (", "v DFFHQNx2_ASAP7_75t_R/CLK (")
    reports, _ = sta.parse(text)
    with pytest.raises(sta.StaError, match="moves"):
        sta.path_delays(reports[(CELL, "CLK", "rise", "max")], CELL, "CLK", "rise", DRIVERS)


def test_sta_report_without_arrival_fails():
    reports, _ = sta.parse(UNITS + path_block().replace(
        "                                19.3145   data arrival time\n", ""))
    with pytest.raises(sta.StaError, match="arrival"):
        sta.path_delays(reports[(CELL, "CLK", "rise", "max")], CELL, "CLK", "rise", DRIVERS)


def test_path_line_outside_a_report_fails():
    with pytest.raises(sta.StaError, match="outside"):
        sta.parse(UNITS + path_block().split("\n", 1)[1])


def load_reports(rise_max=0.500251):
    caps = {("rise", "max"): rise_max, ("fall", "max"): 0.499564,
            ("rise", "min"): 0.332974, ("fall", "min"): 0.332974}
    text = UNITS + NET + "".join(path_block(edge, delay, cap)
                                 for (edge, delay), cap in caps.items())
    return sta.parse(text)


def test_load_rows_agree():
    reports, nets = load_reports()
    rows = sta.load_rows(CELL, "CLK", WRITTEN, reports, nets, DRIVERS)
    assert len(rows) == 10 and all(row["pass"] for row in rows)


@pytest.mark.parametrize("sign", [1, -1])
def test_load_tolerance_edges(sign):
    bound = sta.tolerance(0.500251)
    assert 0.5e-6 < bound < 0.6e-6
    inside = sta._load_row(CELL, "CLK", "path rise max", 0.500251, 0.500251 + sign * 0.99 * bound)
    past = sta._load_row(CELL, "CLK", "path rise max", 0.500251, 0.500251 + sign * 1.01 * bound)
    assert inside["pass"] and not past["pass"]


def test_load_mismatch_in_a_report_is_found():
    reports, nets = load_reports(rise_max=0.500252)
    rows = sta.load_rows(CELL, "CLK", WRITTEN, reports, nets, DRIVERS)
    assert [row["quantity"] for row in rows if not row["pass"]] == ["path rise max"]


def test_load_check_needs_every_report():
    reports, nets = load_reports()
    del reports[(CELL, "CLK", "fall", "min")]
    with pytest.raises(sta.StaError, match="no path report"):
        sta.load_rows(CELL, "CLK", WRITTEN, reports, nets, DRIVERS)
    with pytest.raises(sta.StaError, match="no net report"):
        sta.load_rows(CELL, "CLK", WRITTEN, reports, {}, DRIVERS)


def test_load_check_fails_on_a_warning(root, tmp_path, monkeypatch):
    text = "Warning 1240: atterm_tt.lib line 3, unknown port direction.\n"
    assert sta.warnings(text) == [text.strip()]
    assert sta.warnings("load atterm_load_tt/second_0/Y\n") == []
    monkeypatch.setattr(sta, "run", lambda *args: text)
    with pytest.raises(sta.StaError, match="warned 1 times reading .*unknown port direction"):
        sta.load_check([CELL], "tt", root / "lib" / "measured" / "atterm_tt.lib",
                       tmp_path / "load.json")


def test_verilog_drives_every_input():
    text = sta.verilog([CELL], "top", DRIVERS)
    for pin in ("CLK", "D"):
        assert f"{DRIVERS[1]} second_{CELL}_{pin} (.A(middle_{CELL}_{pin}), " \
               f".Y(drive_{CELL}_{pin}));" in text
    assert f".QN(out_{CELL}_QN)" in text


def write_paths(runs, gated_in):
    """paths.json of every state; gated_in maps (pin, edge, end) to the gated state."""
    for state in cells.states(CELL):
        records = []
        for pin, level in state.levels.items():
            edge = "rise" if level == 0 else "fall"
            for end in paths.ENDS:
                if end == "least" and gated_in.get((pin, edge, end)) != state.name:
                    continue
                records.append({"pin": pin, "edge": edge, "end": end, "c_linear_ff": 0.5,
                                "gated": gated_in.get((pin, edge, end)) == state.name,
                                "transistor": {"path_ps": 20.0}})
        folder = runs / "tt" / CELL / state.name
        folder.mkdir(parents=True)
        (folder / "paths.json").write_text(json.dumps({"paths": records}))


def test_gated_paths_keep_both_ends(tmp_path):
    gated_in = {("CLK", "rise", "greatest"): "CLK0_D1_IQN1",
                ("CLK", "rise", "least"): "CLK0_D0_IQN0",
                ("D", "fall", "greatest"): "CLK1_D1_IQN0",
                ("D", "fall", "least"): "CLK1_D1_IQN0"}
    write_paths(tmp_path, gated_in)
    found = sta.gated_paths(CELL, "tt", tmp_path)
    assert {key: record["state"] for key, record in found.items()} == gated_in


def test_gated_paths_refuse_an_end_gated_twice(tmp_path):
    write_paths(tmp_path, {})
    path = tmp_path / "tt" / CELL / "CLK0_D0_IQN0" / "paths.json"
    record = {"pin": "CLK", "edge": "rise", "end": "least", "gated": True}
    path.write_text(json.dumps({"paths": [record, record]}))
    with pytest.raises(sta.StaError, match="CLK rise least is gated in CLK0_D0_IQN0 and"):
        sta.gated_paths(CELL, "tt", tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "missing or garbled"),
    ('{"paths": [{"pin": "CLK"', "missing or garbled"),
    ('{"paths": [{"pin": "CLK", "edge": "rise", "gated": true}]}', "malformed"),
])
def test_gated_paths_refuse_a_bad_file(tmp_path, text, message):
    write_paths(tmp_path, {})
    path = tmp_path / "tt" / CELL / "CLK1_D0_IQN0" / "paths.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(sta.StaError, match=message) as caught:
        sta.gated_paths(CELL, "tt", tmp_path)
    assert "CLK1_D0_IQN0/paths.json" in str(caught.value)


def test_expected_loads_take_both_ends():
    loads = sta.expected_loads(WRITTEN[CELL]["CLK"])
    assert loads == {("rise", "max"): 0.500251, ("rise", "min"): 0.332974,
                     ("fall", "max"): 0.499564, ("fall", "min"): 0.332974}


# ------------------------------------------------------------------------------
# Gates on the built sample
# ------------------------------------------------------------------------------
def gate_params():
    return [pytest.param(corner_name, cell, id=f"{corner_name}-{cell}",
                         marks=pytest.mark.left_out(cell, corner_name, "timed paths"))
            for corner_name, names in sample.set_cells().items() for cell in names]


def corner_params():
    return list(sample.set_cells())


# a cell that misses is left out of the written library and listed as
# left_out:CELL:CORNER; while it is listed its gate must still miss
@pytest.mark.gate
@pytest.mark.parametrize("corner_name, cell", gate_params())
def test_paths_gate(root, record_property, corner_name, cell):
    # both range ends of both edges of every pin, each gated in the state that sets it
    missing, missed, worst, gated = [], [], {}, {}
    _, family = cells.family_of(cell)
    for state in cells.states(cell):
        path = root / "build/runs" / corner_name / cell / state.name / "paths.json"
        if not path.is_file():
            missing.append(str(path.relative_to(root)))
            continue
        for record in json.loads(path.read_text())["paths"]:
            where = f"{cell}/{record['pin']} {record['edge']} {record['end']} {state.name}"
            assert record["comparisons"], f"{path}: {where} has no comparison"
            if not record["gated"]:
                assert record["end"] == "greatest", f"{where} is played ungated"
                continue
            assert record["written_state"] == state.name, \
                f"{where} is gated, but {record['written_state']} sets the value"
            gated.setdefault((record["pin"], record["edge"], record["end"]),
                             []).append(state.name)
            role = (family["pins"][record["pin"]], record["edge"], record["end"])
            for item in record["comparisons"]:
                named = dict(item, where=where)
                worst[role] = paths.worst([worst[role], named]) if role in worst else named
                if not item["pass"]:
                    missed.append(f"{where} {item['quantity']}: {item['error_ps']:+.2f} ps "
                                  f"({item['error_pct']:+.1f}%) against "
                                  f"{item['bound_ps']:.2f} ps")
    assert not missing, f"{len(missing)} paths.json missing, first {missing[0]}"

    for pin in cells.input_pins(family):
        for edge in ("rise", "fall"):
            for end in paths.ENDS:
                states = gated.get((pin, edge, end), [])
                assert len(states) == 1, f"{cell}/{pin} {edge} {end} is gated in {states}"
    lines = [f"{role:12s} {edge:4s} {end:8s} {item['quantity']:6s} {item['error_ps']:+.2f} ps "
             f"({item['error_pct']:+.1f}%) of {item['bound_ps']:.2f} ps, {item['where']}"
             for (role, edge, end), item in sorted(worst.items())]
    record_property("worst_per_pin_class", "\n".join(lines))
    print("\n".join(lines))
    assert not missed, f"gated paths at {corner_name} missed:\n" + "\n".join(missed) + \
        "\nworst per pin class:\n" + "\n".join(lines)


@pytest.mark.gate
@pytest.mark.parametrize("corner_name", corner_params())
def test_load_check_passed(root, corner_name):
    path = root / sample.out() / "proof" / f"sta_load_{corner_name}.json"
    assert path.is_file(), f"{path} missing; make proof writes it"
    report = json.loads(path.read_text())
    listed = sample.cells(corner_name)
    assert report["cells"] == listed
    for cell in listed:
        _, family = cells.family_of(cell)
        for pin in cells.input_pins(family):
            rows = [row for row in report["rows"] if (row["cell"], row["pin"]) == (cell, pin)]
            assert len(rows) == 10, f"{cell}/{pin}: {len(rows)} load values"
    assert report["pass"] and all(row["pass"] for row in report["rows"])


@pytest.mark.gate
@pytest.mark.parametrize("corner_name", corner_params())
def test_sta_paths_report_complete(root, corner_name):
    # the difference to ngspice gates nothing, but the report must be whole
    path = root / sample.out() / "proof" / f"sta_paths_{corner_name}.json"
    assert path.is_file(), f"{path} missing; make proof writes it"
    rows = json.loads(path.read_text())["paths"]
    found = {(row["cell"], row["pin"], row["edge"], row["delay"], row["end"]) for row in rows}
    for cell in sample.cells(corner_name):
        _, family = cells.family_of(cell)
        for pin in cells.input_pins(family):
            for edge in ("rise", "fall"):
                for delay, end in sta.DELAYS.items():
                    assert (cell, pin, edge, delay, end) in found, \
                        f"{cell}/{pin} {edge} {delay} not timed"
    for row in rows:
        assert math.isfinite(row["difference_pct"]) and row["sta"]["path_ps"] > 0
