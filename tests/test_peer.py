# ------------------------------------------------------------------------------
# test_peer.py        Peer reports on made-up inputs
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from atterm import peer, peer_lctime

CASES = Path(__file__).resolve().parent / "cases" / "peer"

CHARLIB_LIB = """library (peer) {
  capacitive_load_unit : "1pF";
  cell (CELLA) {
    area : 0;
    pin (A) {
      direction : input;
      capacitance : 0.000400;
      rise_capacitance : 0.000000;
      fall_capacitance : 0.000000;
    }
    pin (Y) {
      direction : output;
      capacitance : 0.000000;
    }
  }
}
"""


def _own(capacitance):
    return {"capacitance": capacitance, "rise_capacitance": capacitance,
            "fall_capacitance": capacitance - 0.01,
            "rise_capacitance_range": (capacitance - 0.2, capacitance),
            "fall_capacitance_range": (capacitance - 0.21, capacitance - 0.01)}


# ------------------------------------------------------------------------------
# Differences
# ------------------------------------------------------------------------------
def test_differences_in_both_signs():
    values = {("CELLA", "A"): {"charlib": None, "replay": 0.40, "replay_error": None},
              ("CELLA", "B"): {"charlib": 0.70, "replay": 0.60, "replay_error": None}}
    atterm = {"CELLA": {"A": _own(0.50), "B": _own(0.50)}}
    shipped = {"CELLA": {"A": {"capacitance": 0.32}, "B": {"capacitance": 0.80}}}
    stand_in = {("CELLA", "A"): 0.41, ("CELLA", "B"): 0.65}
    rows = {row["pin"]: row for row in peer.compare(values, atterm, shipped, stand_in)}

    low, high = rows["A"], rows["B"]
    assert low["source"] == "replayed deck" and high["source"] == "CharLib"
    assert low["to_atterm"][0] == pytest.approx(-0.10)
    assert low["to_atterm"][1] == pytest.approx(-20.0)
    assert low["to_shipped"][0] == pytest.approx(+0.08)
    assert low["to_shipped"][1] == pytest.approx(+25.0)
    assert low["to_stand_in"][0] == pytest.approx(-0.01)
    assert high["to_atterm"][0] == pytest.approx(+0.20)
    assert high["to_atterm"][1] == pytest.approx(+40.0)
    assert high["to_shipped"][0] == pytest.approx(-0.10)
    assert high["to_shipped"][1] == pytest.approx(-12.5)
    assert low["position"] == "inside" and high["position"] == "above"


def test_no_peer_value_gives_no_difference():
    values = {("CELLA", "A"): {"charlib": None, "replay": None, "replay_error": "no op"}}
    rows = peer.compare(values, {"CELLA": {"A": _own(0.5)}},
                        {"CELLA": {"A": {"capacitance": 0.4}}}, {})
    assert rows[0]["to_atterm"] == (None, None)
    assert rows[0]["position"] == "none"


# ------------------------------------------------------------------------------
# CharLib Liberty
# ------------------------------------------------------------------------------
def test_charlib_liberty_in_ff(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text(CHARLIB_LIB)
    assert peer.charlib_capacitances(path) == {("CELLA", "A"): pytest.approx(0.4)}


def test_unitless_charlib_liberty_fails(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text(CHARLIB_LIB.replace('"1pF"', '"1"'))
    with pytest.raises(peer.PeerError, match="not a capacitance unit"):
        peer.charlib_capacitances(path)


def test_missing_charlib_liberty_fails(tmp_path):
    status = {"exit": 0}
    with pytest.raises(peer.PeerError, match="CharLib Liberty missing"):
        peer.charlib_value(status, tmp_path, "pins/CELLA/A", "CELLA", "A")


def test_failed_run_has_no_value(tmp_path):
    assert peer.charlib_value({"exit": 1}, tmp_path, "pins/CELLA/A", "CELLA", "A") is None


def test_garbled_charlib_liberty_fails_with_the_line(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text(CHARLIB_LIB.replace("    pin (A) {", "    pin (A) ", 1))
    with pytest.raises(peer.PeerError, match=r"cannot parse: .*line \d+"):
        peer.charlib_capacitances(path)


# ------------------------------------------------------------------------------
# Netlist order and run logs
# ------------------------------------------------------------------------------
def test_cell_block_moved_first():
    text = ("* kit\n.subckt PM_CELLA%A vss 1 2\nR1 1 2 1\n.ends\n"
            ".subckt CELLA VSS VDD A Y\nx1 VSS A N1 PM_CELLA%A\n.ends\n")
    lines = peer.cell_first(text, "CELLA").splitlines()
    assert lines[0] == ".subckt CELLA VSS VDD A Y"
    assert lines[2] == ".ends"
    assert sorted(lines) == sorted(text.splitlines())


def test_exception_line_and_its_text():
    stderr = ("Traceback (most recent call last):\n  File \"x.py\", line 1\n"
              "NameError: ngspice returned:\nError: circuit not parsed.\n")
    assert peer.exception(stderr) == ("NameError: ngspice returned:",
                                      ["Error: circuit not parsed."])


# ------------------------------------------------------------------------------
# Peer Liberty values
# ------------------------------------------------------------------------------
def _charlib_result(tmp_path, case, cell="CELLA", pin="A"):
    results = tmp_path / "runs" / "pins" / cell / pin / "results"
    results.mkdir(parents=True)
    shutil.copy(CASES / case, results / f"{cell}_{pin}.lib")
    return f"pins/{cell}/{pin}"


def test_both_pins_read_in_ff():
    values = peer.charlib_capacitances(CASES / "charlib.lib")
    assert values == {("CELLA", "A"): pytest.approx(0.4), ("CELLA", "B"): pytest.approx(0.7)}


def test_pin_missing_from_peer_liberty_fails(tmp_path):
    name = _charlib_result(tmp_path, "charlib.lib", pin="C")
    with pytest.raises(peer.PeerError, match="no input pin C of CELLA"):
        peer.charlib_value({"exit": 0}, tmp_path, name, "CELLA", "C")


def test_garbled_capacitance_fails():
    with pytest.raises(peer.PeerError, match=r"pin B: capacitance 0\.000\.700 is not a number"):
        peer.charlib_capacitances(CASES / "charlib_garbled_value.lib")


def test_capacitance_of_nan_fails(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text((CASES / "charlib.lib").read_text().replace("0.000400", "nan"))
    with pytest.raises(peer.PeerError, match="CELLA pin A: capacitance nan is not a number"):
        peer.charlib_capacitances(path)


def test_pin_written_twice_fails(tmp_path):
    path = tmp_path / "peer.lib"
    path.write_text((CASES / "charlib.lib").read_text().replace("pin (B)", "pin (A)"))
    with pytest.raises(peer.PeerError, match="CELLA pin A is written twice"):
        peer.charlib_capacitances(path)


def test_unit_as_a_pair_is_read():
    values = peer.peer_capacitances(CASES / "atterm.lib", "peer Liberty")
    assert values == {("CELLA", "A"): pytest.approx(0.5), ("CELLA", "B"): pytest.approx(0.8)}


# ------------------------------------------------------------------------------
# CharLib against its replayed deck
# ------------------------------------------------------------------------------
def _gap_row(pin, charlib, replay):
    return {"cell": "CELLA", "pin": pin, "charlib": charlib, "replay": replay}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_gap_in_either_order(order):
    rows = [_gap_row("A", 0.4002, 0.4000), _gap_row("B", 0.6996, 0.7000),
            _gap_row("C", None, 0.9000), _gap_row("D", 0.9000, None)][::order]
    assert peer.largest_gap(rows)["pin"] == "B"


@pytest.mark.parametrize("values", [[0.2, None, -0.1], [-0.1, None, 0.2]])
def test_span_in_either_order(values):
    assert peer._span(values) == "-0.1 to +0.2"


def test_no_gap_without_both_values():
    assert peer.largest_gap([_gap_row("C", None, 0.9), _gap_row("D", 0.9, None)]) is None


def _summary(rows):
    runs = {f"pins/{row['cell']}/{row['pin']}": {"exit": 0, "error": ""} for row in rows}
    return {"versions": {"charlib": "1.0.0", "PySpice": "1.4.2"}, "corner": "tt",
            "date": "2026-12-20", "runs": runs}


@pytest.mark.parametrize("gap, word", [(0.00049, "within"), (0.00051, "beyond")])
def test_gap_against_the_written_rounding(gap, word):
    row = {**_gap_row("A", 0.4 + gap, 0.4), "peer": None}
    text = " ".join(peer._summary_text(_summary([row]), [row]))
    assert f"{word} the rounding" in text


# ------------------------------------------------------------------------------
# Run time
# ------------------------------------------------------------------------------
def test_totals_only_over_cells_with_every_value(monkeypatch):
    own = {"CELLA": {"states": 2, "capacitances": 40, "cpu_s": 24.0, "dates": {"2026-12-20"}},
           "CELLB": {"states": 4, "capacitances": 80, "cpu_s": 80.0, "dates": {"2026-12-20"}}}
    monkeypatch.setattr(peer, "atterm_timing", lambda runs, corner, cell: own[cell])
    rows = [{**_gap_row("A", 0.4, 0.4), "cell": "CELLA"},
            {**_gap_row("B", 0.5, 0.5), "cell": "CELLA"},
            {**_gap_row("A", None, 0.6), "cell": "CELLB"}]
    runs = {f"pins/{row['cell']}/{row['pin']}": {"cpu_s": 4.0, "replay": {"cpu_s": 1.0}}
            for row in rows}
    lines = peer._timing_table({"runs": runs}, rows, "build/runs", "tt", ["CELLA", "CELLB"])
    table = {}
    for line in lines:
        if line.startswith("| CELL") or line.startswith("| all"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            table[cells[0]] = cells[1:]

    # 8 s of CharLib over 2 values, 24 s of atterm over 40 capacitances and 2 pins
    assert table["CELLA"] == ["2", "2", "4.000", "1.000", "2", "40", "0.600", "12.0",
                              "0.15", "3.00"]
    assert table["CELLB"][2] == "none" and table["CELLB"][-2:] == ["none", "none"]
    assert table["all with every value"] == table["CELLA"]


# ------------------------------------------------------------------------------
# lctime install and report
# ------------------------------------------------------------------------------
def test_refused_install_is_read():
    outcome = peer_lctime.install_outcome(CASES / "lctime_refused.txt")
    assert outcome["command"].endswith("pip install --disable-pip-version-check -vvv lctime")
    assert outcome["exit"] == 1
    assert outcome["refused"] == "403 (Forbidden)"
    assert outcome["errors"] == [
        "ERROR: Could not find a version that satisfies the requirement lctime "
        "(from versions: none)",
        "ERROR: No matching distribution found for lctime"]


def test_missing_install_log_fails(tmp_path):
    with pytest.raises(peer.PeerError, match="lctime install log missing"):
        peer_lctime.install_outcome(tmp_path / "install.log")


def test_install_log_cut_short_fails():
    with pytest.raises(peer.PeerError, match="not an install log"):
        peer_lctime.install_outcome(CASES / "lctime_cut_short.txt")


def test_failed_install_without_an_error_line_fails(tmp_path):
    path = tmp_path / "install.log"
    path.write_text("command: pip install lctime\nexit: 2\n")
    with pytest.raises(peer.PeerError, match="exit 2 and no ERROR line"):
        peer_lctime.install_outcome(path)


def test_installed_lctime_without_a_run_fails(tmp_path):
    outcome = peer_lctime.install_outcome(CASES / "lctime_installed.txt")
    with pytest.raises(peer.PeerError, match="no run of it is written yet"):
        peer_lctime.check_not_installed(outcome)


def _shipped(cell, corner):
    return {"A": {"capacitance": 0.45, "rise_capacitance_range": (0.35, 0.45),
                  "fall_capacitance_range": (0.34, 0.44)},
            "B": {"capacitance": 0.75}}


def _timing(runs, corner, cell):
    return {"states": 2, "capacitances": 36, "cpu_s": 12.5, "dates": {"2026-12-20"}}


def test_lctime_report_lists_every_pin(tmp_path, monkeypatch):
    monkeypatch.setattr(peer_lctime, "atterm_timing", _timing)
    out = tmp_path / "peer_lctime.md"
    rows = peer_lctime.report(["CELLA"], "tt", CASES / "lctime_refused.txt",
                              CASES / "atterm.lib", "build/runs", out, ship=_shipped)
    text = out.read_text()
    assert [row["pin"] for row in rows] == ["A", "B"]
    assert text.splitlines()[0].startswith("Generated by `make peer`")
    assert "| CELLA | A | not run | 0.5000 | 0.3000 to 0.5000 | 0.2900 to 0.4900 | 0.4500 " in text
    assert "| CELLA | B | not run | 0.8000 |" in text
    assert "answered 403 (Forbidden)" in text
    assert "12.5 core-seconds for 36 free-case capacitances" in text


def test_lctime_report_with_a_pin_missing_from_atterm_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(peer_lctime, "atterm_timing", _timing)

    def shipped_with_c(cell, corner):
        return {**_shipped(cell, corner), "C": {"capacitance": 0.5}}

    with pytest.raises(peer.PeerError, match="CELLA pin C not in"):
        peer_lctime.report(["CELLA"], "tt", CASES / "lctime_refused.txt", CASES / "atterm.lib",
                           "build/runs", tmp_path / "out.md", ship=shipped_with_c)
