# ------------------------------------------------------------------------------
# test_pincap.py      Threshold charge over swing
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from atterm import cells, liberty, pincap, shipped
from atterm.pincap import PinCapError, ramp_ps, split_charge, threshold_charge
from atterm.spice import SpiceError, run

VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"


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


def test_index_gains_the_added_points():
    cell = "DFFHQNx2_ASAP7_75t_R"
    assert pincap.index_slews(cell, "tt", [113.1, 56.6]) == \
        [5, 10, 20, 40, 56.6, 80, 113.1, 160, 320]
    assert pincap.index_slews(cell, "tt", []) == [5, 10, 20, 40, 80, 160, 320]
    assert pincap.index_slews(cell, "tt", [319.9, 5.1]) == \
        [5, 5.1, 10, 20, 40, 80, 160, 319.9, 320]


@pytest.mark.parametrize("added, message", [
    ([5.0], "already in the index"), ([320.0], "already in the index"),
    ([4.99], "outside the index"), ([320.1], "outside the index"),
    ([56.6, 56.6], "twice"),
])
def test_added_point_refused(added, message):
    with pytest.raises(PinCapError, match=message):
        pincap.index_slews("DFFHQNx2_ASAP7_75t_R", "tt", added)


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


# ------------------------------------------------------------------------------
# Split at the input threshold
# ------------------------------------------------------------------------------
def test_split_linear_capacitor_both_edges():
    for rising in (True, False):
        time, volts, current = ramp(rising, lambda v: 0.5e-15)
        found = split_charge(time, volts, current, VDD, 0.1, 0.9, 0.5)
        assert found == pytest.approx((0.5e-15, 0.5e-15, 0.5e-15), rel=1e-3)


def test_split_step_at_mid_rail_by_hand():
    # 0.3 fF below mid-rail and 0.7 fF above; a falling C1 runs from 90% down
    # to 50%, so it sees the upper value
    step = lambda v: 0.3e-15 if v < VDD / 2 else 0.7e-15
    expected = {True: (0.5e-15, 0.3e-15, 0.7e-15), False: (0.5e-15, 0.7e-15, 0.3e-15)}
    for rising, pieces in expected.items():
        time, volts, current = ramp(rising, step, points=4001)
        found = split_charge(time, volts, current, VDD, 0.1, 0.9, 0.5)
        assert found == pytest.approx(pieces, rel=2e-3)


def test_split_step_below_the_input_threshold_by_hand():
    # step at 30% with slew thresholds at 20% and 90%: the lower piece holds
    # 0.3 fF over 0.1 VDD and 0.7 fF over 0.2 VDD, so (0.03 + 0.14) / 0.3 fF,
    # the upper piece 0.7 fF, the whole (0.03 + 0.42) / 0.7 fF
    step = lambda v: 0.3e-15 if v < 0.3 * VDD else 0.7e-15
    lower, upper = 0.17e-15 / 0.3, 0.7e-15
    whole = 0.45e-15 / 0.7
    expected = {True: (whole, lower, upper), False: (whole, upper, lower)}
    for rising, pieces in expected.items():
        time, volts, current = ramp(rising, step, points=4001)
        found = split_charge(time, volts, current, VDD, 0.2, 0.9, 0.5)
        assert found == pytest.approx(pieces, rel=2e-3)


@pytest.mark.parametrize("middle", [0.05, 0.1, 0.9, 0.95])
def test_input_threshold_outside_the_slew_thresholds_fails(middle):
    time, volts, current = ramp(True, lambda v: 0.5e-15)
    with pytest.raises(PinCapError, match="outside the slew thresholds"):
        split_charge(time, volts, current, VDD, 0.1, 0.9, middle)


@pytest.mark.parametrize("middle", [0.1001, 0.8999])
def test_input_threshold_just_inside_passes(middle):
    time, volts, current = ramp(False, lambda v: 0.5e-15)
    found = split_charge(time, volts, current, VDD, 0.1, 0.9, middle)
    assert found == pytest.approx((0.5e-15,) * 3, rel=1e-3)


# A pin that reaches the far slew threshold has passed the input threshold on
# the way, so the input threshold goes missing only where the pin stalls short
# of it. A pin that stalls past it fails on the far slew threshold.
@pytest.mark.parametrize("rising, final, missing", [
    (True,  0.30, 0.35),
    (False, 0.40, 0.35),
    (True,  0.50, 0.63),
    (False, 0.20, 0.07),
])
def test_pin_that_stalls_fails(rising, final, missing):
    time, volts, current = ramp(rising, lambda v: 0.5e-15)
    start = 0.0 if rising else VDD
    stalled = start + (volts - start) * abs(final - start) / VDD
    with pytest.raises(PinCapError, match=f"never crosses {missing:g} V"):
        split_charge(time, stalled, current, VDD, 0.1, 0.9, 0.5)


def test_split_of_a_garbled_waveform_fails():
    time, volts, current = ramp(True, lambda v: 0.5e-15)
    with pytest.raises(PinCapError, match="differ in length"):
        split_charge(time, volts[:-1], current, VDD, 0.1, 0.9, 0.5)
    with pytest.raises(PinCapError, match="differ in length"):
        split_charge(time, volts, current[1:], VDD, 0.1, 0.9, 0.5)
    for column in (volts, current):
        for value in (np.nan, np.inf):
            damaged = column.copy()
            damaged[200] = value
            pair = (damaged, current) if column is volts else (volts, damaged)
            with pytest.raises(PinCapError, match="not a number"):
                split_charge(time, *pair, VDD, 0.1, 0.9, 0.5)
    with pytest.raises(PinCapError, match="fewer than three"):
        split_charge(time[:2], volts[:2], current[:2], VDD, 0.1, 0.9, 0.5)


# ------------------------------------------------------------------------------
# Raw files of the measurement
# ------------------------------------------------------------------------------
RAW_DECK = """* raw files for the measurement tests
.param top=0.7
VA a 0 PWL(0 0 20p 0 120p 'top')
C1 a 0 0.5f
.control
tran 0.5p 160p
write full.raw v(a) i(va)
write no_current.raw v(a)
alterparam top=0.3
reset
tran 0.5p 160p
write stalled.raw v(a) i(va)
.endc
.end
"""

HEADER = json.loads((CASES / "pin_linear.json").read_text())["header"]


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run(RAW_DECK, folder, "raw_files")
    return folder


def measure_raw(folder, name, watch=()):
    point = {"port": "A", "edge": "rise", "slew": 80, "raw": name}
    return pincap._measure([point], folder, HEADER, VDD, list(watch))


def test_raw_files_of_the_curves_are_the_deck_names():
    curves = [{"pin": "CLK", "edge": "rise", "slews_ps": [5.0, 113.1], "held_slews_ps": [40.0]},
              {"pin": "D", "edge": "fall", "slews_ps": [5.0]}]
    assert pincap.raw_files(curves) == ["pc_CLK_rise_5.raw", "pc_CLK_rise_113.1.raw",
                                        "ph_CLK_rise_40.raw", "pc_D_fall_5.raw"]
    state = SimpleNamespace(levels={"CLK": 0, "D": 1})
    constants = cells.method()["pincap"]
    points = pincap._points(state, HEADER, None, {"CLK": [5.0, 113.1], "D": [5.0]},
                            constants, pincap.FREE)
    points += pincap._points(state, HEADER, None, {"CLK": [40.0]}, constants, pincap.HELD)
    assert sorted(point["raw"] for point in points) == sorted(pincap.raw_files(curves))


def test_measure_reads_a_raw_file(raw_files):
    [(_, found, initial)] = measure_raw(raw_files, "full.raw", ["a"])
    assert found == pytest.approx((0.5, 0.5, 0.5), rel=1e-4)
    assert initial == {"a": 0.0}


def test_measure_without_a_watched_node_fails(raw_files):
    path = raw_files / "full.raw"
    with pytest.raises(PinCapError, match=re.escape(f"{path}: no v(b)")):
        measure_raw(raw_files, "full.raw", ["b"])


def test_measure_of_a_missing_raw_file_fails(raw_files):
    path = raw_files / "nowhere.raw"
    with pytest.raises(SpiceError, match=re.escape(f"{path} was not written")):
        measure_raw(raw_files, "nowhere.raw")


def test_measure_without_the_pin_current_fails(raw_files):
    path = raw_files / "no_current.raw"
    with pytest.raises(PinCapError, match=re.escape(f"{path}: no i(va)")):
        measure_raw(raw_files, "no_current.raw")


def test_measure_of_a_stalled_pin_names_the_file(raw_files):
    path = raw_files / "stalled.raw"
    with pytest.raises(PinCapError, match=re.escape(f"{path}: pin never crosses 0.35 V")):
        measure_raw(raw_files, "stalled.raw")


def test_measure_of_a_value_that_is_not_a_number_names_the_file(raw_files):
    # the binary block is rows of time, v(a), i(va) in doubles
    data = bytearray((raw_files / "full.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    where = start + (40 * 3 + 1) * 8
    data[where:where + 8] = np.float64(np.nan).tobytes()
    path = raw_files / "not_a_number.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(PinCapError, match=re.escape(f"{path}: waveform holds a value")):
        measure_raw(raw_files, path.name)


@pytest.mark.parametrize("cut, error, message", [
    (96, SpiceError, "raw file cut short"),
    (100, PinCapError, "garbled raw file"),
])
def test_measure_of_a_cut_raw_file_names_the_file(raw_files, cut, error, message):
    # a cut of whole doubles leaves rows missing, any other cut a broken double
    data = (raw_files / "full.raw").read_bytes()
    path = raw_files / f"cut_{cut}.raw"
    path.write_bytes(data[:len(data) - cut])
    with pytest.raises(error, match=re.escape(f"{path}: {message}")):
        measure_raw(raw_files, path.name)


@pytest.mark.parametrize("text", ["not a raw file\n",
                                  "Title: x\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nBinary:\n"])
def test_measure_of_a_garbled_header_names_the_file(raw_files, text):
    path = raw_files / "garbled.raw"
    path.write_text(text)
    with pytest.raises(SpiceError, match=re.escape(f"{path}: garbled raw file header")):
        measure_raw(raw_files, path.name)


# ------------------------------------------------------------------------------
# Pin cases through the measurement deck
# ------------------------------------------------------------------------------
def measure_case(name, folder):
    """Both edges of a pin case, run in the pin capacitance deck and read by
    _measure: {edge: {"c_free_ff", "c1_ff", "c2_ff"}} over the case's slews."""
    record = json.loads((CASES / f"{name}.json").read_text())
    pin, vdd, header, slews = (record[key] for key in ("pin", "vdd", "header", "slews_ps"))
    constants = cells.method()
    found = {}
    for level, edge in ((0, "rise"), (1, "fall")):
        where = folder / edge
        where.mkdir(parents=True)
        (where / "cell.sp").write_text((CASES / f"{name}.sp").read_text())
        for empty in ("model.inc", "nodeset.inc", "ic.inc"):
            (where / empty).write_text("")
        state = SimpleNamespace(levels={pin: level})
        points = pincap._points(state, header, slews, {pin: slews}, constants["pincap"], "pc")
        pins = [{"port": pin, "before": f"{level * vdd:g}", "after": f"{(1 - level) * vdd:g}"}]
        deck = cells.render("pincap.sp", cell=name, state=edge, corner="case",
                            model="model.inc", temp=25, pins=pins, ground="VSS",
                            supply="VDD", vdd=f"{vdd:g}", ports=record["ports"], watch=[],
                            options=constants["spice"]["options"], loads=[], holds=[],
                            points=points)
        run(deck, where, "pincap")
        measured = pincap._measure(points, where, header, vdd, [])
        assert [point["slew"] for point, _, _ in measured] == slews
        assert all(point["edge"] == edge for point, _, _ in measured)
        found[edge] = {key: [values[k] for _, values, _ in measured]
                       for k, key in enumerate(("c_free_ff", "c1_ff", "c2_ff"))}
    return record, found


@pytest.fixture(scope="module")
def pin_case(tmp_path_factory):
    base = tmp_path_factory.mktemp("pin_cases")
    measured = {}

    def get(name):
        if name not in measured:
            measured[name] = measure_case(name, base / name)
        return measured[name]
    return get


def test_split_capacitor_only_case(pin_case):
    record, found = pin_case("pin_linear")
    for edge in ("rise", "fall"):
        for key in ("c_free", "c1", "c2"):
            want = record["expected_ff"][edge][key]
            assert found[edge][f"{key}_ff"] == pytest.approx([want] * 7, rel=1e-4), (edge, key)


# At the short slews the trapezoid sum over 40 steps of the ramp reads the
# piece below the threshold 0.26% high and the piece above it 0.12% low,
# because the step's current is convex below the threshold and concave above
# it. Exchanged halves or edges are off by more than half.
PIECE_SHARE = 5e-3
WHOLE_SHARE = 1e-4


def test_receiver_split_voltage_dependent(pin_case, tmp_path):
    record, found = pin_case("pin_voltage_dependent")
    pin, slews, expected = record["pin"], record["slews_ps"], record["expected_ff"]

    # measured against the closed form
    for edge in ("rise", "fall"):
        for key, share in (("c_free", WHOLE_SHARE), ("c1", PIECE_SHARE), ("c2", PIECE_SHARE)):
            want = expected[edge][key]
            assert found[edge][f"{key}_ff"] == pytest.approx([want] * len(slews), rel=share), \
                (edge, key)
    assert expected["rise"]["c2"] - expected["rise"]["c1"] > 0.3

    # through the Liberty writer and back
    results = [{"state": f"{pin}{level}",
                "pincap": [dict(found[edge], pin=pin, edge=edge, slews_ps=slews)]}
               for level, edge in ((0, "rise"), (1, "fall"))]
    tables = liberty.receiver_tables(results, [pin])
    lines = liberty.group("library", "pin_case", liberty.group(
        "cell", record["name"], liberty.group(
            "pin", pin, liberty.receiver_lines(tables[pin], liberty.EDGES))))
    path = tmp_path / "pin_case.lib"
    path.write_text("\n".join(lines) + "\n")
    written = shipped.read_liberty(path).get_groups("cell", record["name"])[0]
    receiver = written.get_groups("pin", pin)[0].get_groups("receiver_capacitance")
    assert len(receiver) == 1
    for edge in ("rise", "fall"):
        for piece, key in ((1, "c1"), (2, "c2")):
            table = receiver[0].get_groups(f"receiver_capacitance{piece}_{edge}")
            assert len(table) == 1, (piece, edge)
            values = list(table[0].get_array("values").ravel())
            want = expected[edge][key]
            assert values == pytest.approx([want] * len(slews), rel=PIECE_SHARE), \
                f"receiver_capacitance{piece}_{edge}"
