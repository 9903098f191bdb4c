# ------------------------------------------------------------------------------
# test_corners.py     Corner set-up and one value per corner by a second deck
# ------------------------------------------------------------------------------
import re

import pytest

from atterm import cells, pincap, shipped
from atterm.corners import CORNERS, CornerError, corner, model_card
from atterm.netlist import extract
from atterm.spice import run

CELL = "DFFHQNx2_ASAP7_75t_R"
STATE = "CLK0_D1_IQN0"

SECOND = """* second deck {corner}
.include "{model}"
.include "cell.sp"
.include "nodeset.inc"
.temp {temp}
.options {options}
VVSS VSS 0 0
VVDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 20p 0 {end}p {vdd})
VD D 0 {vdd}
CLQN QN 0 {load}f
X1 VSS VDD CLK D QN {cell}
.tran 0.25p {stop}p 0 0.25p
.meas tran charge integ par('-i(VCLK)') from={t10}p to={t90}p
.meas tran first integ par('-i(VCLK)') from={t10}p to={t50}p
.meas tran second integ par('-i(VCLK)') from={t50}p to={t90}p
.end
"""


@pytest.mark.parametrize("name", ["ff", "ss"])
def test_rising_clock_by_a_second_deck(name, tmp_path):
    # The same edge measured by ngspice's own .meas integrals between the
    # threshold times, which are known from the straight ramp, against the
    # Python integration of the product: C_free over the slew thresholds, and
    # the receiver pieces C1 and C2 split at the input threshold.
    setting = corner(name)
    vdd = setting["vdd"]
    state = cells.find_state(CELL, STATE)
    netlist = extract(CELL)
    load = shipped.least_output_load(CELL, name)
    voltages = cells.run_preamble(netlist, state, name, tmp_path, load)
    cells.write_start(tmp_path, netlist, state, voltages, vdd)
    header = shipped.header(CELL, name)
    watch = [node.lower() for node in cells.expected_levels(state, vdd)]
    curves, _ = pincap.measure_state(netlist, state, name, tmp_path, header, [40.0],
                                     load, vdd, setting["temp"], model_card(name), watch)
    curve = next(curve for curve in curves if curve["pin"] == "CLK")
    product = {key: curve[f"{key}_ff"][0] for key in ("c_free", "c1", "c2")}

    lower, upper, derate = pincap.thresholds(header, "rise")
    middle = float(header["input_threshold_pct_rise"]) / 100
    ramp = pincap.ramp_ps(40.0, lower, upper, derate)
    deck = SECOND.format(corner=name, model=model_card(name), temp=setting["temp"],
                         options=cells.method()["spice"]["options"], vdd=vdd,
                         end=20 + ramp, load=load, cell=CELL, stop=20 + ramp + 20,
                         t10=20 + lower * ramp, t50=20 + middle * ramp,
                         t90=20 + upper * ramp)
    output = run(deck, tmp_path, "second")
    swings = {"charge": upper - lower, "first": middle - lower, "second": upper - middle}
    found = {}
    for measure, swing in swings.items():
        match = re.search(rf"^{measure}\s*=\s*(\S+)", output, re.MULTILINE)
        assert match, f"no {measure} in the ngspice output"
        found[measure] = float(match.group(1)) / (swing * vdd) * 1e15
    assert found["charge"] == pytest.approx(product["c_free"], rel=0.01)
    assert found["first"] == pytest.approx(product["c1"], rel=0.01)
    assert found["second"] == pytest.approx(product["c2"], rel=0.01)
    # the pieces must differ by more than the tolerance, so that a swap is seen
    assert abs(product["c2"] - product["c1"]) > 0.05 * product["c2"]


def test_corner_table_against_shipped_headers():
    for name, setting in CORNERS.items():
        conditions = shipped.header("R", name)["operating_conditions"]
        assert conditions["voltage"] == pytest.approx(setting["vdd"])
        assert conditions["temperature"] == pytest.approx(setting["temp"])


def test_unknown_corner_fails():
    with pytest.raises(CornerError, match="tf"):
        corner("tf")
