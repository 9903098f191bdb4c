# ------------------------------------------------------------------------------
# test_miller.py      Miller part against a second simulation
# ------------------------------------------------------------------------------
import pytest

from atterm import cells, pincap, shipped
from atterm.corners import corner, model_card
from atterm.netlist import extract

CELL = "ICGx3_ASAP7_75t_R"
STATE = "ENA1_SE0_CLK0_IQ1"
LARGE_FF = 500.0


def test_held_source_against_a_large_load(tmp_path):
    # GCLK follows the rising CLK through the gate, so the free output moves with
    # the pin and the Miller part C_free - C_held is negative. A 500 fF load holds
    # GCLK nearly as well as a source, which gives the held value a second way.
    state = cells.find_state(CELL, STATE)
    assert cells.output_switches(state, "CLK")
    netlist = extract(CELL)
    vdd = corner("tt")["vdd"]
    load = shipped.least_output_load(CELL, "tt")
    voltages = cells.run_preamble(netlist, state, "tt", tmp_path, load)
    cells.write_start(tmp_path, netlist, state, voltages, vdd)
    header = shipped.header(CELL, "tt")
    watch = [node.lower() for node in cells.expected_levels(state, vdd)]

    def clock(load_ff):
        curves, _ = pincap.measure_state(
            netlist, state, "tt", tmp_path, header, [40.0], load_ff, vdd,
            corner("tt")["temp"], model_card("tt"), watch,
            output_levels={"GCLK": voltages["gclk"]})
        return next(curve for curve in curves if curve["pin"] == "CLK")

    free = clock(load)
    large = clock(LARGE_FF)
    miller = free["c_free_ff"][0] - free["c_held_ff"][0]
    second = free["c_free_ff"][0] - large["c_free_ff"][0]
    assert miller < -1e-3
    assert second == pytest.approx(miller, rel=0.1)
