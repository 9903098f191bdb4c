# ------------------------------------------------------------------------------
# test_playback.py    Matrix playback against networks and cells
# ------------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from atterm import cells, cli, playback, sample
from atterm.playback import Drive, PlaybackError

CASES = Path(__file__).resolve().parent / "cases"
SAMPLE_CELLS = sample.cells("tt")

# bounds of two netlists that hold the same capacitors
NUMERICAL = {"stage_pct": 1e-4, "stage_ps": 1e-4,
             "neighbour_peak_pct": 1e-4, "neighbour_peak_share": 1e-5}


@pytest.fixture(scope="module")
def settings():
    return playback.constants()


@pytest.fixture(scope="module")
def bounds():
    return playback.limits()


def case(name):
    record = json.loads((CASES / f"{name}.json").read_text())
    return record, np.array(record["capacitance_ff"])


def linear_drive(folder, name, ports, levels, inputs, matrix=None, elements=None):
    elements = elements or playback.linear_elements(ports, matrix)
    device = Path(folder) / f"{name}_subckt.sp"
    playback.write_linear(device, name, ports, elements, "test_playback.py")
    return Drive(title=name, subckt=name, device=device, ports=ports,
                 levels=levels, inputs=inputs)


def network_drive(name, record, inputs):
    return Drive(title=name, subckt=name, device=CASES / f"{name}.sp",
                 ports=record["ports"], levels=record["levels_v"], inputs=inputs)


def diagonal_f(matrix, ports, inputs):
    return [matrix[ports.index(port), ports.index(port)] * 1e-15 for port in inputs]


def played(drive, folder, name, capacitance_f, settings):
    waves = playback.play(drive, folder, name, capacitance_f, settings)
    return playback.measures(waves, drive.inputs, settings)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
def test_single_pole_by_hand(tmp_path, settings):
    # a driven through R_d with b held at 0 V sees C alone, so the 50% time is
    # ln 2 R_d C and the 10 to 90% time ln 9 R_d C; 1% catches a factor of 2
    record, matrix = case("two_lead")
    farads = matrix[0, 0] * 1e-15
    drives = [linear_drive(tmp_path, "two_lead_linear", record["ports"],
                           record["levels_v"], ["a"], matrix),
              network_drive("two_lead", record, ["a"])]
    names = []
    for drive in drives:
        found = played(drive, tmp_path, drive.subckt, [farads], settings)
        assert sorted(kohm for kohm, _ in found) == [20, 100, 500]
        names += [playback.raw_name(drive.subckt, kohm, port) for kohm, port in found]
        for (kohm, port), measure in found.items():
            tau = kohm * 1e3 * farads
            assert measure["t50_s"] == pytest.approx(math.log(2) * tau, rel=0.01)
            assert measure["slew_s"] == pytest.approx(math.log(9) * tau, rel=0.01)
    assert sorted(path.name for path in tmp_path.glob("*.raw")) == sorted(names)


# ------------------------------------------------------------------------------
# Network identity
# ------------------------------------------------------------------------------
def skewed(matrix, first, second, amount):
    """The matrix with a non-reciprocal part whose rows sum to zero, so that
    its linear netlist is the network's own only when read by rows."""
    result = np.array(matrix, dtype=float)
    result[first, second] += amount
    result[second, first] -= amount
    result[first, first] -= amount
    result[second, second] += amount
    return result


@pytest.fixture(scope="module")
def identity(tmp_path_factory, settings):
    folder = tmp_path_factory.mktemp("identity")
    record, matrix = case("three_conductors")
    ports, levels = record["ports"], record["levels_v"]
    capacitance_f = diagonal_f(matrix, ports, ports)
    measured = skewed(matrix, 0, 1, 0.5)
    assert not np.allclose(measured, measured.T)
    reference = played(network_drive("three_conductors", record, ports), folder,
                       "network", capacitance_f, settings)

    def compare(name, matrix=None, elements=None):
        drive = linear_drive(folder, name, ports, levels, ports, matrix, elements)
        found = played(drive, folder, name, capacitance_f, settings)
        return playback.compare(found, reference, settings["delta_v"], NUMERICAL)
    return compare, measured, ports


def test_linear_netlist_is_the_network(identity):
    compare, measured, _ = identity
    records = compare("assembled", matrix=measured)
    assert len(records) == 3 * 3 * 4
    missed = [playback.label(item) for item in records if not item["passed"]]
    assert not missed, missed


def test_halved_capacitor_fails_the_identity(identity):
    compare, measured, ports = identity
    elements = playback.linear_elements(ports, measured)
    halved = [(name, first, second, value / 2 if name == "C_a_b" else value)
              for name, first, second, value in elements]
    assert halved != elements
    records = compare("halved", elements=halved)
    assert any(not item["passed"] for item in records)


def test_transposed_matrix_fails_the_identity(identity):
    compare, measured, _ = identity
    records = compare("transposed", matrix=measured.T)
    assert any(not item["passed"] for item in records)


def test_negative_capacitor_between_held_ports(tmp_path, settings):
    # a positive C(r,o) gives a negative capacitor between two held ports,
    # which must leave the waveform of the driven input alone
    ports = ["a", "r", "o"]
    levels = {"a": 0.0, "r": 0.7, "o": 0.0}
    plain = np.array([[1.0, -0.6, -0.4], [-0.6, 2.0, -1.4], [-0.4, -1.4, 1.8]])
    coupled = plain.copy()
    coupled[1, 2] = coupled[2, 1] = 0.05
    coupled[1, 1] -= 1.45
    coupled[2, 2] -= 1.45
    elements = playback.linear_elements(ports, coupled)
    assert dict((name, value) for name, _, _, value in elements)["C_r_o"] == pytest.approx(-0.05)

    found = {}
    for name, matrix in (("plain", plain), ("coupled", coupled)):
        drive = linear_drive(tmp_path, name, ports, levels, ["a"], matrix)
        found[name] = played(drive, tmp_path, name, [1e-15], settings)
    records = playback.compare(found["coupled"], found["plain"], settings["delta_v"],
                               NUMERICAL)
    assert all(item["passed"] for item in records)


# ------------------------------------------------------------------------------
# Linear netlist
# ------------------------------------------------------------------------------
def test_elements_by_pair_and_row():
    ports = ["a", "b", "c"]
    matrix = np.array([[3.0, -1.0, -0.2], [-1.4, 2.5, -0.5], [-0.3, -0.5, 3.75]])
    values = {name: value for name, _, _, value in playback.linear_elements(ports, matrix)}
    assert values["C_a_b"] == pytest.approx(1.2)
    assert values["C_a_c"] == pytest.approx(0.25)
    assert values["C_b_c"] == pytest.approx(0.5)
    assert values["C_a_0"] == pytest.approx(1.8)
    assert values["C_b_0"] == pytest.approx(0.6)
    assert values["C_c_0"] == pytest.approx(2.95)
    assert len(values) == 6


def test_written_netlist(tmp_path):
    record, matrix = case("two_lead")
    path = tmp_path / "linear.sp"
    playback.write_linear(path, "two", record["ports"],
                          playback.linear_elements(record["ports"], matrix), "two_lead.json")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* generated by atterm.playback from two_lead.json")
    assert lines[1] == ".subckt two a b"
    assert "C_a_b a b 1f" in lines
    assert lines[-1] == ".ends two"


# ------------------------------------------------------------------------------
# Comparisons at their bounds
# ------------------------------------------------------------------------------
def test_stage_relative_bound(bounds):
    reference = 100e-12
    bound = bounds["stage_pct"] / 100 * reference
    assert bound > bounds["stage_ps"] * 1e-12
    for sign in (1, -1):
        inside = playback.stage_comparison("t50", reference + sign * 0.999 * bound,
                                           reference, bounds)
        past = playback.stage_comparison("t50", reference + sign * 1.001 * bound,
                                         reference, bounds)
        assert inside["passed"] and not past["passed"]
        assert past["bound"] == pytest.approx(bound * 1e12)


def test_stage_absolute_bound(bounds):
    reference = 10e-12
    bound = bounds["stage_ps"] * 1e-12
    assert bound > bounds["stage_pct"] / 100 * reference
    for sign in (1, -1):
        inside = playback.stage_comparison("slew", reference + sign * 0.999 * bound,
                                           reference, bounds)
        past = playback.stage_comparison("slew", reference + sign * 1.001 * bound,
                                         reference, bounds)
        assert inside["passed"] and not past["passed"]


def test_peak_relative_bound(bounds):
    delta = 0.01
    for reference in (12e-3, -12e-3):
        bound = bounds["neighbour_peak_pct"] / 100 * abs(reference)
        assert bound > bounds["neighbour_peak_share"] * delta
        for sign in (1, -1):
            inside = playback.peak_comparison(reference + sign * 0.999 * bound,
                                              reference, delta, bounds)
            past = playback.peak_comparison(reference + sign * 1.001 * bound,
                                            reference, delta, bounds)
            assert inside["passed"] and not past["passed"]


def test_peak_absolute_bound(bounds):
    delta = 0.01
    bound = bounds["neighbour_peak_share"] * delta
    for reference in (0.0, 2e-4, -2e-4):
        assert bound > bounds["neighbour_peak_pct"] / 100 * abs(reference)
        inside = playback.peak_comparison(reference - 0.999 * bound, reference, delta, bounds)
        past = playback.peak_comparison(reference + 1.001 * bound, reference, delta, bounds)
        assert inside["passed"] and not past["passed"]


def test_worst_in_both_orders(bounds):
    small = playback.stage_comparison("t50", 101e-12, 100e-12, bounds, driven="D",
                                      port="D", rd_kohm=20)
    large = playback.stage_comparison("t50", 96e-12, 100e-12, bounds, driven="CLK",
                                      port="CLK", rd_kohm=500)
    peak = playback.peak_comparison(1e-4, 0.0, 0.01, bounds, driven="D", port="CLK",
                                    rd_kohm=20)
    for records in ([small, large, peak], [peak, large, small]):
        found = playback.worst(records)
        assert found["t50"] is large
        assert found["peak"] is peak


def test_sign_of_peak():
    assert playback.peak(np.array([0.1, 0.1005, 0.0990, 0.1002])) == pytest.approx(-0.001)
    assert playback.peak(np.array([0.1, 0.0995, 0.1010, 0.1002])) == pytest.approx(0.001)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
CELL = "DFFHQNx2_ASAP7_75t_R"
STATE = "CLK0_D0_IQN0"


def matrix_record(charge=None):
    ports = ["VSS", "VDD", "CLK", "D", "QN"]
    charge = charge if charge is not None else (np.eye(5) * 0.4).tolist()
    return {"cell": CELL, "corner": "tt", "state": STATE,
            "matrix": {"ports": ports,
                       "levels_v": {"VSS": 0.0, "VDD": 0.7, "CLK": 0.0, "D": 0.0, "QN": 0.0},
                       "charge_ff": charge}}


def test_missing_matrix_fails(tmp_path):
    with pytest.raises(PlaybackError, match="matrix.json missing"):
        playback.run_state(CELL, "tt", STATE, tmp_path)


def test_missing_matrix_exits_non_zero(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["playback", CELL, STATE, "--folder", str(tmp_path)])
    assert stop.value.code != 0
    assert "matrix.json missing" in capsys.readouterr().err


def test_nan_in_matrix_fails(tmp_path):
    charge = (np.eye(5) * 0.4).tolist()
    charge[2][3] = float("nan")
    (tmp_path / "matrix.json").write_text(json.dumps(matrix_record(charge)))
    with pytest.raises(PlaybackError, match="NaN"):
        playback.run_state(CELL, "tt", STATE, tmp_path)


def test_garbled_matrix_fails(tmp_path):
    (tmp_path / "matrix.json").write_text('{"matrix": {"ports": ["VSS", ')
    with pytest.raises(PlaybackError):
        playback.run_state(CELL, "tt", STATE, tmp_path)


@pytest.mark.parametrize("change", ["short_row", "level", "state"])
def test_inconsistent_matrix_fails(tmp_path, change):
    record = matrix_record()
    if change == "short_row":
        record["matrix"]["charge_ff"][1] = [0.0, 0.4]
    elif change == "level":
        del record["matrix"]["levels_v"]["CLK"]
    else:
        record["state"] = "CLK1_D1_IQN1"
    (tmp_path / "matrix.json").write_text(json.dumps(record))
    with pytest.raises(PlaybackError):
        playback.run_state(CELL, "tt", STATE, tmp_path)


def test_missing_transistor_netlist_fails(tmp_path):
    (tmp_path / "matrix.json").write_text(json.dumps(matrix_record()))
    with pytest.raises(PlaybackError, match="cell.sp missing"):
        playback.run_state(CELL, "tt", STATE, tmp_path)


def test_no_crossing_fails():
    time = np.linspace(0, 100e-12, 101)
    stalled = 0.008 * (1 - np.exp(-time / 10e-12))
    with pytest.raises(PlaybackError, match="never crosses"):
        playback.stage(time, stalled, 0.0, 0.01)
    with pytest.raises(PlaybackError):
        playback.stage(time, np.zeros_like(time), 0.0, 0.01)


def test_empty_or_unwritten_measure_fails(tmp_path, settings):
    with pytest.raises(PlaybackError, match="not written"):
        playback.waveforms(tmp_path / "none.raw", ["a"])
    with pytest.raises(PlaybackError):
        playback.stage(np.array([0.0, 1e-12]), np.array([0.0, 0.01]), 0.0, 0.01)
    with pytest.raises(PlaybackError):
        playback.stage_comparison("t50", float("nan"), 1e-12, NUMERICAL)

    record, matrix = case("two_lead")
    drive = linear_drive(tmp_path, "two", record["ports"], record["levels_v"], ["a"], matrix)
    playback.play(drive, tmp_path, "two", [1e-15], settings)
    with pytest.raises(PlaybackError, match="no vector"):
        playback.waveforms(tmp_path / "two_20k_a.raw", ["a", "nowhere"])


def test_limits_need_the_playback_table(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[matrix]\nac_symmetry_pct = 2.0\n")
    with pytest.raises(PlaybackError, match="no \\[playback\\]"):
        playback.limits(path)
    path.write_text("[playback]\nstage_pct = 5.0\nstage_ps = 0\n"
                    "neighbour_peak_pct = 5.0\nneighbour_peak_share = 0.05\n")
    with pytest.raises(PlaybackError, match="stage_ps"):
        playback.limits(path)


# ------------------------------------------------------------------------------
# Gate on the CI sample states
# ------------------------------------------------------------------------------
def sample_states(cell):
    names = [state.name for state in cells.states(cell)]
    return [names[0], names[-1]]


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.miss(f"playback:{cell}"))
                                  for cell in SAMPLE_CELLS])
def test_sample_playback(root, cell):
    missed = []
    for name in sample_states(cell):
        path = root / "build" / "runs" / "tt" / cell / name / "playback.json"
        assert path.is_file(), f"{path} missing, run make proof"
        result = json.loads(path.read_text())
        assert result["comparisons"], f"{path}: no comparison"
        for item in result["comparisons"]:
            if not item["passed"]:
                missed.append(f"{name} {playback.label(item)}: {item['linear']:.4g} "
                              f"against {item['transistor']:.4g} {item['unit']}, "
                              f"error {item['error']:.4g}, bound {item['bound']:.4g}")
    assert not missed, "\n".join(missed)
