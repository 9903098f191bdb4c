# ------------------------------------------------------------------------------
# test_pincap.py      Threshold charge over swing
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from atterm import shipped
from atterm.pincap import PinCapError, ramp_ps, threshold_charge

VDD = 0.7


def ramp(rising, capacitance, points=401):
    """Straight 100 ps ramp from 20 ps into a capacitance that may step at mid-rail."""
    time = np.linspace(0, 140e-12, points)
    share = np.clip((time - 20e-12) / 100e-12, 0, 1)
    volts = VDD * (share if rising else 1 - share)
    slope = np.gradient(volts, time)
    current = np.array([capacitance(v) for v in volts]) * slope
    return time, volts, current


def test_linear_capacitor_both_edges():
    for rising in (True, False):
        time, volts, current = ramp(rising, lambda v: 0.5e-15)
        assert threshold_charge(time, volts, current, VDD, 0.1, 0.9) == pytest.approx(0.5e-15, rel=1e-3)


def test_step_in_capacitance_by_hand():
    # 0.3 fF below mid-rail and 0.7 fF above: between 10% and 90% the charge
    # is 0.3f * 0.4 VDD + 0.7f * 0.4 VDD, over 0.8 VDD that is 0.5 fF
    step = lambda v: 0.3e-15 if v < VDD / 2 else 0.7e-15
    time, volts, current = ramp(True, step, points=4001)
    assert threshold_charge(time, volts, current, VDD, 0.1, 0.9) == pytest.approx(0.5e-15, rel=2e-3)
    # 20% to 80%: 0.3f * 0.3 VDD + 0.7f * 0.3 VDD over 0.6 VDD is again 0.5 fF,
    # while 10% to 60% weighs the low side: (0.3f * 0.4 + 0.7f * 0.1) / 0.5
    assert threshold_charge(time, volts, current, VDD, 0.1, 0.6) == pytest.approx(0.38e-15, rel=5e-3)


def test_falling_edge_uses_the_falling_order():
    step = lambda v: 0.3e-15 if v < VDD / 2 else 0.7e-15
    time, volts, current = ramp(False, step, points=4001)
    # from 90% down to 40%: 0.7f over 0.4 VDD and 0.3f over 0.1 VDD, over 0.5 VDD
    assert threshold_charge(time, volts, current, VDD, 0.4, 0.9) == pytest.approx(0.62e-15, rel=5e-3)


def test_ramp_time_from_library_slew():
    assert ramp_ps(40, 0.1, 0.9, 1.0) == pytest.approx(50)
    assert ramp_ps(40, 0.2, 0.8, 0.5) == pytest.approx(100 / 3)


def test_no_crossing_fails():
    time, volts, current = ramp(True, lambda v: 0.5e-15)
    with pytest.raises(PinCapError, match="never crosses"):
        threshold_charge(time, volts * 0.5, current, VDD, 0.1, 0.9)


def test_garbled_waveform_fails():
    time, volts, current = ramp(True, lambda v: 0.5e-15)
    current[200] = np.nan
    with pytest.raises(PinCapError, match="not a number"):
        threshold_charge(time, volts, current, VDD, 0.1, 0.9)
    with pytest.raises(PinCapError, match="fewer"):
        threshold_charge(time[:2], volts[:2], current[:2], VDD, 0.1, 0.9)


def test_free_load_is_the_cells_own_least_index():
    assert shipped.least_output_load("DFFHQNx2_ASAP7_75t_R", "tt") == pytest.approx(1.44)
    assert shipped.least_output_load("DHLx1_ASAP7_75t_SL", "tt") == pytest.approx(0.72)


def test_slews_are_the_cells_own_index():
    for cell in ("DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_SL"):
        assert shipped.input_slews(cell, "tt") == [5, 10, 20, 40, 80, 160, 320]


def test_garbled_shipped_library_names_the_line(tmp_path, monkeypatch):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (x) {\n  time_unit : \"1ps\";\n  cell (A) {\n    area : ;\n")
    with pytest.raises(shipped.ShippedError, match="line"):
        shipped.load(str(broken))


def test_dropped_netlist_line_fails(tmp_path):
    from atterm.spice import SpiceError, run
    deck = "* dropped line\nV1 a 0 1\nR1 a 0 1k\nC1 a 0\n.op\n.end\n"
    with pytest.raises(SpiceError, match="not a valid"):
        run(deck, tmp_path, "dropped")


def test_transient_past_its_point_count_fails(tmp_path):
    from atterm.spice import SpiceError, run
    deck = ("* point count\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n"
            ".control\nstop after 5\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="interrupted"):
        run(deck, tmp_path, "count")
