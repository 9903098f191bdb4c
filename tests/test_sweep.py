# ------------------------------------------------------------------------------
# test_sweep.py       Matrix across frequency and the pole behind an element
# ------------------------------------------------------------------------------
import json
import math
import re

import numpy as np
import pytest

from atterm import matrix, sweep
from atterm.corners import corner
from atterm.matrix import Device
from atterm.netlist import NetlistError
from atterm.sweep import SweepError

R_OHM, C_F = 100e3, 10e-15
POLE_HZ = 1 / (2 * math.pi * R_OHM * C_F)          # 159.2 MHz


def pole_device():
    text = (f".subckt RCPOLE a b\nR1 a n {R_OHM:g}\nC1 n b {C_F:g}\n"
            f"C2 a b 1f\n.ends\n")
    return Device(name="RCPOLE", text=text, ports=["a", "b"], levels={"a": 0.0, "b": 0.0})


def test_rc_pole_by_hand(tmp_path):
    # C(a,b) = -1 fF - 10 fF / (1 + (w R C)^2), whose midpoint lies at w R C = 1.
    # With b driven, node n follows it as w R C / sqrt(1 + (w R C)^2), halfway
    # between its ends at w R C = 1 / sqrt 3
    own = {"start_hz": 1e6, "stop_hz": 1e10, "points_per_decade": 20}
    frequency, c, nodes = sweep.run_sweep(pole_device(), tmp_path, own)
    assert sorted(path.name for path in tmp_path.glob("*.raw")) == \
        sorted(sweep.raw_files(pole_device(), own))
    closed = -1.0 - 10.0 / (1 + (frequency / POLE_HZ) ** 2)
    assert c[:, 0, 1] == pytest.approx(closed, rel=1e-3)
    assert c[:, 1, 0] == pytest.approx(closed, rel=1e-3)
    found = sweep.element_pole(frequency, c, nodes, ["a", "b"], "a", "b")
    assert found["corner_hz"] == pytest.approx(POLE_HZ, rel=0.01)
    assert found["pole"]["node"] == "x1.n"
    assert found["pole"]["corner_hz"] == pytest.approx(POLE_HZ / math.sqrt(3), rel=0.01)
    # a factor of 2 in R or C moves the corner by far more than the tolerance
    assert abs(found["corner_hz"] / (POLE_HZ / 2) - 1) > 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_node_that_moves_furthest_is_named(order):
    frequency = np.logspace(6, 10, 9)
    falling = 1 / np.sqrt(1 + (frequency / 1e8) ** 2)
    names = ["x1.small", "x1.large"][::order]
    drops = [0.5 * falling + 0.5, falling][::order]
    found = sweep.pole_node(frequency, dict(zip(names, drops)), "test")
    assert found["node"] == "x1.large"
    assert found["change"] == pytest.approx(falling[0] - falling[-1])


def test_midpoint_just_inside_the_last_interval():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    assert sweep.midpoint_frequency(frequency, [4.0, 4.0, 3.999, 0.0], "t") == \
        pytest.approx(10 ** (8 + 1.999 / 3.999), rel=1e-9)


@pytest.mark.parametrize("values, message", [
    ([1.0, 1.0, 1.0], "no crossing"),
    ([1.0, float("nan"), 0.0], "not a number"),
    ([1.0, 0.0], "2 values on 3 frequencies"),
])
def test_flat_or_garbled_curve_fails(values, message):
    with pytest.raises(SweepError, match=message):
        sweep.midpoint_frequency([1e6, 1e8, 1e10], values, "C(a,b)")


def test_no_falling_node_or_unknown_port_fails():
    frequency = np.logspace(6, 10, 5)
    with pytest.raises(SweepError, match="no node moves"):
        sweep.pole_node(frequency, {"x1.flat": np.ones(5)}, "C(a,b)")
    with pytest.raises(SweepError, match=r"C\(a,z\): ports are a, b"):
        sweep.element_pole(frequency, np.zeros((5, 2, 2)), [{}, {}], ["a", "b"], "a", "z")


def test_state_without_its_matrix_fails(tmp_path):
    with pytest.raises(SweepError, match="matrix.json missing"):
        sweep.run_state("DFFHQNx2_ASAP7_75t_R", "tt", "CLK0_D0_IQN0", tmp_path,
                        tmp_path / "out.json")
    (tmp_path / "matrix.json").write_text("{not json")
    with pytest.raises(SweepError, match="garbled"):
        sweep.run_state("DFFHQNx2_ASAP7_75t_R", "tt", "CLK0_D0_IQN0", tmp_path,
                        tmp_path / "out.json")


FLOP, FLOP_STATE = "DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN0"
INDEX = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]


def write_result(folder, change=None):
    """A state result that the Liberty writer takes, with its output levels."""
    state = sweep.cells.find_state(FLOP, FLOP_STATE)
    setting = corner("tt")
    curves = [{"pin": pin, "edge": "rise" if level == 0 else "fall", "slews_ps": INDEX,
               "c_free_ff": [0.5] * len(INDEX), "c1_ff": [0.4] * len(INDEX),
               "c2_ff": [0.6] * len(INDEX)} for pin, level in state.levels.items()]
    data = {"cell": FLOP, "corner": "tt", "state": FLOP_STATE, "levels": state.levels,
            "variables": state.variables, "outputs": state.outputs,
            "vdd": setting["vdd"], "temp": setting["temp"], "load_ff": 1.44,
            "slews_ps": INDEX, "pincap": curves,
            "output_levels_v": {pin: value * setting["vdd"]
                                for pin, value in state.outputs.items()}}
    if change is not None:
        change(data)
    (folder / "result.json").write_text(json.dumps(data))


def sweep_state(folder):
    sweep.run_state(FLOP, "tt", FLOP_STATE, folder, folder / "out.json")


def hold_scan_state(folder):
    sweep.run_hold_scan(FLOP, "tt", FLOP_STATE, folder, ("VDD", "D"), folder / "out.json")


@pytest.mark.parametrize("stage", [sweep_state, hold_scan_state])
def test_state_result_missing_or_garbled_is_named(tmp_path, stage):
    check = {"matrix": {"checks": {"frequency": {"worst": {"row": "VDD", "col": "D"}}}}}
    (tmp_path / "matrix.json").write_text(json.dumps(check))
    path = tmp_path / "result.json"
    with pytest.raises(SweepError, match=re.escape(f"state result missing: {path}")):
        stage(tmp_path)
    path.write_text('{"cell": ')
    with pytest.raises(SweepError, match=re.escape(f"{path}: garbled state result")):
        stage(tmp_path)
    write_result(tmp_path, change=lambda data: data.update(state="CLK0_D0_IQN1"))
    with pytest.raises(SweepError, match=re.escape(f"{path}: state is 'CLK0_D0_IQN1'")):
        stage(tmp_path)
    for levels in (None, {}, {"QN": "0.7"}, {"QN": float("nan")}):
        write_result(tmp_path, change=lambda data: data.update(output_levels_v=levels))
        with pytest.raises(SweepError, match=re.escape(f"{path}: output_levels_v")):
            stage(tmp_path)
    # a result that reads leaves the stage to need the state's own netlist
    write_result(tmp_path)
    assert sweep.output_voltages(tmp_path, FLOP, "tt", FLOP_STATE) == {"qn": 0.0}
    with pytest.raises(NetlistError, match="cell.sp"):
        stage(tmp_path)


def write_matrix(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "matrix.json").write_text(text)


def test_missed_states_list_misses_and_unsolved_states(tmp_path):
    cell = "DHLx1_ASAP7_75t_SL"
    names = [state.name for state in sweep.cells.states(cell)]
    check = {"matrix": {"checks": {"frequency": {"passed": False}}}}
    write_matrix(tmp_path / "tt" / cell / names[0], json.dumps(check))
    check["matrix"]["checks"]["frequency"]["passed"] = True
    write_matrix(tmp_path / "tt" / cell / names[1], json.dumps(check))
    write_matrix(tmp_path / "ss" / cell / names[0], json.dumps({"error": "MatrixError: x"}))
    missed, unsolved = sweep.missed_states(tmp_path, ["tt", "ss"], [cell])
    assert missed == [("tt", cell, names[0])]
    assert unsolved == [("ss", cell, names[0], "MatrixError: x")]
    write_matrix(tmp_path / "ss" / cell / names[1], '{"matrix": {}}')
    with pytest.raises(SweepError, match=f"{names[1]}/matrix.json: garbled"):
        sweep.missed_states(tmp_path, ["tt", "ss"], [cell])


# ------------------------------------------------------------------------------
# Nodes held at their DC voltage
# ------------------------------------------------------------------------------
HELD_TEXT = ".subckt TWO a b\nR1 a mid 1k\nC1 mid b 1f\n.ends TWO\n"


def _two():
    return Device(name="TWO", text=HELD_TEXT, ports=["a", "b"], levels={"a": 0.0, "b": 0.0})


def test_held_node_source_sits_inside_the_subcircuit():
    held = sweep.held_device(_two(), {"mid": 0.25})
    lines = held.text.splitlines()
    assert lines[-2] == "Vatterm_hold_0 mid 0 DC 0.25"
    assert lines[-1] == ".ends TWO"
    assert held.complete is False and held.ports == ["a", "b"]


def test_holding_a_node_that_is_not_there_fails():
    with pytest.raises(SweepError, match="no node nowhere"):
        sweep.held_device(_two(), {"nowhere": 0.1})
    with pytest.raises(SweepError, match="no .ends"):
        sweep.held_device(Device(name="X", text="R1 a b 1k\n", ports=["a", "b"],
                                 levels={"a": 0, "b": 0}), {"a": 0.0})


def test_holding_the_rc_midpoint_removes_its_frequency_dependence(tmp_path):
    # with mid held, the 1 kOhm and 1 fF no longer form a pole between the ports
    base, holds = sweep.hold_scan(_two(), tmp_path, ["mid"], {"mid": 0.0}, ("a", "b"))
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        sorted(sweep.hold_folders(["mid"]))
    for name in sweep.hold_folders(["mid"]):
        assert sorted(path.name for path in (tmp_path / name).glob("*.raw")) == \
            sorted(matrix.form_raw_files(_two(), "ac"))
    assert base["frequency_ff"] > 0
    assert holds["mid"]["frequency_ff"] < 1e-6 * base["frequency_ff"] + 1e-12


@pytest.mark.parametrize("order", [("n1", "n2"), ("n2", "n1")])
def test_holds_ranked_by_the_drop_they_give(order):
    base = {"value_ff": -1.0, "asymmetry_ff": 0.10, "frequency_ff": 0.05}
    values = {"n1": {"value_ff": -0.9, "asymmetry_ff": 0.03, "frequency_ff": 0.04},
              "n2": {"value_ff": -1.1, "asymmetry_ff": 0.08, "frequency_ff": 0.01}}
    holds = {name: values[name] for name in order}
    assert sweep.rank_holds(base, holds, "asymmetry_ff") == ["n1", "n2"]
    assert sweep.rank_holds(base, holds, "frequency_ff") == ["n2", "n1"]
    with pytest.raises(SweepError, match="no measure"):
        sweep.rank_holds(base, holds, "charge_ff")


@pytest.mark.parametrize("kept, ranked", [(-0.51, ["port_net", "n1"]), (-0.49, ["n1"])])
def test_hold_that_takes_the_element_with_it_is_left_out(kept, ranked):
    # just above and just below half of the element left after the hold
    base = {"value_ff": -1.0, "asymmetry_ff": 0.10, "frequency_ff": 0.05}
    holds = {"port_net": {"value_ff": kept, "asymmetry_ff": 0.0, "frequency_ff": 0.0},
             "n1": {"value_ff": -1.0, "asymmetry_ff": 0.05, "frequency_ff": 0.02}}
    assert sweep.rank_holds(base, holds, "asymmetry_ff") == ranked


def test_element_spread_by_hand():
    low = [[1.0, -0.30], [-0.20, 2.0]]
    high = [[1.0, -0.25], [-0.20, 2.0]]
    assert sweep.element_spread(low, high, ["a", "b"], "a", "b") == pytest.approx(
        {"value_ff": -0.30, "asymmetry_ff": 0.10, "frequency_ff": 0.05})
    with pytest.raises(SweepError, match="ports are"):
        sweep.element_spread(low, high, ["a", "b"], "a", "c")


def test_nodeset_volts_read_and_refused(tmp_path):
    path = tmp_path / "nodeset.inc"
    path.write_text(".nodeset v(x1.n_m2_d)=0.293\n.nodeset v(x1.N_5)=0.7\n")
    assert sweep.nodeset_volts(path) == {"n_m2_d": 0.293, "n_5": 0.7}
    path.write_text(".nodeset v(x1.n_m2_d)=0.2x9\n")
    with pytest.raises(SweepError, match="garbled"):
        sweep.nodeset_volts(path)
    path.write_text("* nothing\n")
    with pytest.raises(SweepError, match="no nodeset lines"):
        sweep.nodeset_volts(path)
