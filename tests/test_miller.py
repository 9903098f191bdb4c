# ------------------------------------------------------------------------------
# test_miller.py      Miller part against a second simulation
# ------------------------------------------------------------------------------
import shutil

import pytest

from atterm import cells, pincap, sample, shipped
from atterm.corners import corner, model_card
from atterm.netlist import extract

CELL = "ICGx3_ASAP7_75t_R"
STATE = "ENA1_SE0_CLK0_IQ1"
LARGE_FF = 500.0


def state_copy(root, tmp_path, corner_name, cell, state_name, folder_name):
    """The start files of a built state in a folder of the test's own, and the
    state's preamble voltages."""
    source = root / "build" / "runs" / corner_name / cell / state_name
    assert (source / "result.json").is_file(), f"{source} missing, run make lib"
    folder = tmp_path / folder_name
    folder.mkdir()
    for name in ("cell.sp", "nodeset.inc", "ic.inc"):
        shutil.copy(source / name, folder / name)
    return folder, cells.state_voltages(source)


def test_held_source_against_a_large_load(root, tmp_path):
    # GCLK follows the rising CLK through the gate, so the free output moves with
    # the pin and the Miller part C_free - C_held is negative. A 500 fF load holds
    # GCLK nearly as well as a source, which gives the held value a second way.
    state = cells.find_state(CELL, STATE)
    assert cells.output_switches(state, "CLK")
    vdd = corner("tt")["vdd"]
    load = shipped.least_output_load(CELL, "tt")
    folder, voltages = state_copy(root, tmp_path, "tt", CELL, STATE, "state")
    netlist = extract(CELL, path=folder / "cell.sp")
    header = shipped.header(CELL, "tt")
    watch = [node.lower() for node in cells.expected_levels(state, vdd)]

    def clock(load_ff):
        curves, _ = pincap.measure_state(
            netlist, state, "tt", folder, header, [40.0], load_ff, vdd,
            corner("tt")["temp"], model_card("tt"), watch,
            output_levels={"GCLK": voltages["gclk"]})
        return next(curve for curve in curves if curve["pin"] == "CLK")

    free = clock(load)
    large = clock(LARGE_FF)
    miller = free["c_free_ff"][0] - free["c_held_ff"][0]
    second = free["c_free_ff"][0] - large["c_free_ff"][0]
    assert miller < -1e-3
    assert second == pytest.approx(miller, rel=0.1)


# ------------------------------------------------------------------------------
# Quiet edges whose Miller part passes the sign resolution
# ------------------------------------------------------------------------------
# Each listed quiet edge is measured again with four times finer steps, and
# with the held output driven by the free run's own output waveform. A part
# that moves by more than the sign resolution with the steps is numerical.
# One that stays within RESOLVED is not, and where the played waveform moves
# the charge away from the free value, the output's excursion does not explain
# it either.
QUIET = [("tt", "DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN1", "D", "QN", "physical"),
         ("tt", "SDFHx2_ASAP7_75t_L", "CLK1_SE0_D1_SI0_IQN0", "SE", "QN", "physical"),
         ("ff", "DFFHQNx2_ASAP7_75t_R", "CLK0_D0_IQN0", "D", "QN", "physical"),
         ("ff", "SDFHx2_ASAP7_75t_L", "CLK1_SE0_D1_SI1_IQN0", "SE", "QN", "physical"),
         ("ff", "ICGx3_ASAP7_75t_R", "ENA0_SE0_CLK0_IQ0", "CLK", "GCLK", "numerical")]
# CI builds the states of its own set alone; the rows of the other two name
# the run that measured them
QUIET = [row for row in QUIET if row[1] in sample.set_cells().get(row[0], ())]
RESOLUTION_FF = 1e-4
RESOLVED_FF = 2e-5


def quiet_edge(root, tmp_path, monkeypatch, corner_name, cell, state_name, pin, factor=1,
               played=None):
    """C_free and C_held of the pin at 40 ps, with the steps divided by factor
    and the held output played as a PWL source where given."""
    import copy
    import json

    source = root / "build" / "runs" / corner_name / cell / state_name
    assert (source / "result.json").is_file(), f"{source} missing, run make lib"
    result = json.loads((source / "result.json").read_text())
    folder, _ = state_copy(root, tmp_path, corner_name, cell, state_name,
                           f"x{factor}{'p' if played else ''}")
    table = copy.deepcopy(cells.method())
    table["pincap"]["steps_per_ramp"] *= factor
    table["pincap"]["max_step_ps"] /= factor
    state = cells.find_state(cell, state_name)
    setting = corner(corner_name)
    played = played or {}
    original = pincap.render

    def render(name, holds=(), **values):
        return original(name, holds=[dict(hold, volts=played.get(hold["port"], hold["volts"]))
                                     for hold in holds], **values)

    with monkeypatch.context() as patch:
        patch.setattr(pincap, "method", lambda: table)
        patch.setattr(pincap, "render", render)
        curves, _ = pincap.measure_state(
            extract(cell, path=folder / "cell.sp"), state, corner_name, folder,
            shipped.header(cell, corner_name), [40.0], result["load_ff"], setting["vdd"],
            setting["temp"], model_card(corner_name),
            [node.lower() for node in cells.expected_levels(state, setting["vdd"])],
            result["output_levels_v"])
    curve = next(curve for curve in curves if curve["pin"] == pin)
    return curve["c_free_ff"][0], curve["c_held_ff"][0], folder


@pytest.mark.parametrize("corner_name, cell, state_name, pin, output, cause", QUIET,
                         ids=[f"{row[0]}-{row[1]}-{row[3]}" for row in QUIET])
def test_quiet_edge_residue_cause(root, tmp_path, monkeypatch, corner_name, cell, state_name,
                                  pin, output, cause):
    from atterm.spice import read_raw

    import json

    folder = root / "build" / "runs" / corner_name / cell / state_name
    assert (folder / "result.json").is_file(), f"{folder} missing, run make lib"
    curve = next(curve for curve in json.loads((folder / "result.json").read_text())["pincap"]
                 if curve["pin"] == pin)
    free = curve["c_free_ff"][curve["slews_ps"].index(40.0)]
    held = curve["c_held_ff"][curve["held_slews_ps"].index(40.0)]
    part = free - held
    assert abs(part) > RESOLUTION_FF, f"{part * 1e3:+.3f} aF is inside the resolution"
    finer_free, finer_held, _ = quiet_edge(root, tmp_path, monkeypatch, corner_name, cell,
                                           state_name, pin, factor=4)
    moved = abs((finer_free - finer_held) - part)
    if cause == "numerical":
        assert moved > RESOLUTION_FF, f"moved by {moved * 1e3:.3f} aF with the steps"
        return
    assert moved <= RESOLVED_FF, f"moved by {moved * 1e3:.3f} aF with the steps"
    # the build keeps no waveform, so the free run is made again at the
    # method's own steps for its output
    _, _, again = quiet_edge(root, tmp_path, monkeypatch, corner_name, cell, state_name, pin)
    wave = read_raw(again / pincap.raw_name(pincap.FREE, pin, "rise", 40.0))[0]
    points = " ".join(f"{time:.6e} {volts:.9e}" for time, volts in
                      zip(wave["time"], wave[f"v({output.lower()})"]))
    _, played, _ = quiet_edge(root, tmp_path, monkeypatch, corner_name, cell, state_name,
                              pin, played={output: f"PWL({points})"})
    assert abs(played - free) > abs(held - free), \
        f"played {played:.6f} fF lies nearer the free {free:.6f} fF than held {held:.6f} fF"
