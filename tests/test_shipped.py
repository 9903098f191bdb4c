# ------------------------------------------------------------------------------
# test_shipped.py     The shipped capacitance convention
# ------------------------------------------------------------------------------
import pytest

from atterm import shipped

SAMPLE = ["DFFHQNx2_ASAP7_75t_R", "SDFHx2_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL",
          "DLLx2_ASAP7_75t_R", "ICGx3_ASAP7_75t_R", "DFFASRHQNx1_ASAP7_75t_SL"]
GOOD = {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.45,
        "rise_capacitance_range": (0.35, 0.5), "fall_capacitance_range": (0.3, 0.45)}


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
@pytest.mark.parametrize("cell", SAMPLE)
def test_shipped_cells_keep_the_convention(cell, corner):
    assert shipped.convention_breaks(shipped.pin_capacitances(cell, corner)) == []


def test_clean_pin_passes():
    assert shipped.convention_breaks({"CLK": GOOD}) == []


@pytest.mark.parametrize("rise, fall", [(0.5, 0.45), (0.45, 0.5)])
def test_capacitance_must_be_the_larger_edge(rise, fall):
    entry = dict(GOOD, rise_capacitance=rise, fall_capacitance=fall,
                 rise_capacitance_range=(0.3, rise), fall_capacitance_range=(0.3, fall))
    assert shipped.convention_breaks({"D": entry}) == []
    entry["capacitance"] = min(rise, fall)
    assert "not the larger" in shipped.convention_breaks({"D": entry})[0]


def test_just_past_the_tolerance():
    inside = dict(GOOD, capacitance=0.5 * (1 + 0.9e-6))
    outside = dict(GOOD, capacitance=0.5 * (1 + 1.1e-6))
    assert shipped.convention_breaks({"D": inside}) == []
    assert shipped.convention_breaks({"D": outside})


def test_scalar_below_its_range_and_backwards_range():
    assert "greatest of its range" in shipped.convention_breaks(
        {"D": dict(GOOD, rise_capacitance_range=(0.35, 0.52))})[0]
    assert "backwards" in shipped.convention_breaks(
        {"D": dict(GOOD, fall_capacitance_range=(0.45, 0.3))})[0]


def test_missing_attribute_is_a_break():
    entry = dict(GOOD)
    del entry["fall_capacitance_range"]
    assert "no fall_capacitance_range" in shipped.convention_breaks({"SE": entry})[0]
